source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable top_code 63
    variable mid_code 32
    variable fit_codes {16 48}
    variable test_current_ua 30

    variable search_vdd 1.8
    variable search_temp 27
    variable ends {{1.7 0} {1.7 85} {1.9 0} {1.9 85}}

    # times in ns. a point spans six periods because hold_reading with 4 cycles
    # reads the hold phase opened by the fifth falling edge after a mid-hold
    # change, and that phase ends 262.65 ns after the change
    variable period 50
    variable hold_middle 37.5
    variable point_periods 6
    variable settle_periods 3
    variable edge 1
    variable cycles 4

    # track readings from 5 to 0.5 ns before the sampling edge, long enough
    # to average out the step-to-step ringing of trapezoidal integration
    variable track_window {5e-9 0.5e-9}

    variable trim_log {}

    # devices whose currents set Is and Ie, read by name in the schematic cells
    variable tail_device xbias.xmn1.msky130_fd_pr__nfet_01v8
    variable converter_device xsignal.xmc.msky130_fd_pr__nfet_01v8_lvt
}

# codes and schedule

proc bench::bits {code} {
    variable top_code
    if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] > $top_code} {
        error "code \"$code\" is not a whole number from 0 to $top_code"
    }
    set code [scan $code %d]
    set result {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc bench::wave_names {} {
    set names isignal
    foreach trim {gain offset} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend names $trim$bit
        }
    }
    return $names
}

# a point is {gain_code offset_code iin_ua}
proc bench::levels {point} {
    if {[llength $point] != 3} {
        error "reading point \"$point\" is not a gain code, an offset code and a current"
    }
    lassign $point gain offset current
    if {![measure::finite $current]} {
        error "input current \"$current\" is not a number"
    }
    return [list [scan $current %g] {*}[bits $gain] {*}[bits $offset]]
}

proc bench::schedule {points} {
    variable period
    variable hold_middle
    variable point_periods
    variable settle_periods
    variable edge

    if {[llength $points] == 0} {
        error "no reading points"
    }

    set changes {}
    set previous {}
    set waves [dict create]
    foreach name [wave_names] {
        dict set waves $name {}
    }
    set index 0
    foreach point $points {
        set levels [levels $point]
        set t [expr {$hold_middle + $period * ($settle_periods + $index * $point_periods)}]
        lappend changes $t
        foreach name [wave_names] level $levels old $previous {
            if {$index == 0} {
                dict lappend waves $name 0 $level
            } elseif {$level != $old} {
                dict lappend waves $name $t $old [expr {$t + $edge}] $level
            }
        }
        set previous $levels
        incr index
    }

    set stop [expr {[lindex $changes end] + $period * $point_periods}]
    return [dict create changes_ns $changes stop_ns $stop waves $waves]
}

proc bench::pwl {breakpoints unit} {
    set fields {}
    foreach {t level} $breakpoints {
        set time [expr {$t == 0 ? "0" : "[format %.10g $t]n"}]
        switch -- $unit {
            bit {set value [expr {$level ? "{vdd}" : "0"}]}
            current {set value [expr {$level == 0 ? "0" : "[format %.10g $level]u"}]}
            default {error "unknown unit \"$unit\""}
        }
        lappend fields $time $value
    }
    return "pwl([join $fields])"
}

proc bench::sources {waves} {
    set lines [list "isignal 0 signal [pwl [dict get $waves isignal] current]"]
    foreach name [lrange [wave_names] 1 end] {
        lappend lines "v$name $name 0 [pwl [dict get $waves $name] bit]"
    }
    return $lines
}

# decks

# a line continued after a dropped line would join the line before it
proc bench::filter_header {text} {
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\+} $line]} {
            if {$dropped} {
                error "header: a continuation follows the dropped line \"[string trim $line]\""
            }
        } elseif {[regexp -nocase {^\s*\.temp\M} $line]} {
            set dropped 1
            continue
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            if {![regexp -nocase {^\s*\.param\s+vdd\s*=\s*[^\s=]+\s*$} $line]} {
                error "header: \"[string trim $line]\" sets more than vdd"
            }
            set dropped 1
            continue
        } else {
            set dropped 0
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc bench::deck {title header netlist vdd temp plan data} {
    variable root
    foreach path [list $netlist $data $root] {
        if {[regexp {\s} $path]} {
            error "path \"$path\" contains white space"
        }
    }

    set lines [list $title $header]
    lappend lines ".include $netlist"
    lappend lines ".include [file join $root spice khold.spice]"
    lappend lines ".include [file join $root benches fixture.spice]"
    # gear, because trapezoidal integration rings step to step in track and
    # moves a dc reading by tenths of a percent
    lappend lines "" ".param vdd=$vdd" ".temp $temp" ".option method=gear" ""
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)"
    lappend lines "rclock clock_source clk 200" ""
    set sources [sources [dict get $plan waves]]
    lappend lines [lindex $sources 0]
    lappend lines "vsignal signal iin 0" "xinput iin 0 input_port" ""
    lappend lines "xref iref 0 iref_port"
    lappend lines "xdut vdd 0 iin iout_pin clk iref [lrange [wave_names] 1 end] khold"
    lappend lines "viout iout_pin iout 0" "xload iout vdd 0 output_load" ""
    lappend lines {*}[lrange $sources 1 end] ""
    lappend lines ".save v(clk) i(viout)" ".control"
    lappend lines "tran 0.05n [format %.10g [dict get $plan stop_ns]]n 0 0.5n"
    lappend lines "let iout = i(viout)" "let clk = v(clk)"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "wrdata $data clk iout" ".endc" ".end"
    return "[join $lines \n]\n"
}

# tail sink and converter device currents at zero input, mid codes, clock held in track
proc bench::ratio_deck {title header netlist} {
    variable root
    variable mid_code
    variable search_vdd
    variable search_temp
    variable tail_device
    variable converter_device

    set lines [list $title $header]
    lappend lines ".include $netlist"
    lappend lines ".include [file join $root spice khold.spice]"
    lappend lines ".include [file join $root benches fixture.spice]"
    lappend lines "" ".param vdd=$search_vdd" ".temp $search_temp" ""
    lappend lines "vsupply vdd 0 {vdd}" "vclock clk 0 {vdd}"
    lappend lines "xinput iin 0 input_port" "xref iref 0 iref_port"
    set bits {}
    foreach bit [concat [bits $mid_code] [bits $mid_code]] {
        lappend bits [expr {$bit ? "vdd" : "0"}]
    }
    lappend lines "xdut vdd 0 iin iout_pin clk iref $bits khold"
    lappend lines "viout iout_pin iout 0" "xload iout vdd 0 output_load" ""
    lappend lines ".control" "op"
    lappend lines "let is_ie_ratio = @m.xdut.xopen.$tail_device\[id\] / @m.xdut.xopen.$converter_device\[id\]"
    lappend lines "print is_ie_ratio" ".endc" ".end"
    return "[join $lines \n]\n"
}

# a value printed as "name = number" in an ngspice log
proc bench::logged_value {path name} {
    set found {}
    foreach line [split [files::read_text $path] \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[file tail $path]: [llength $found] values of $name, expected one"
    }
    set value [lindex $found 0]
    if {![measure::finite $value]} {
        error "[file tail $path]: $name \"$value\" is not a number"
    }
    return [scan $value %g]
}

# simulation

# ngspice can report a failure with exit status 0, so its output is read too
proc bench::simulate {name text} {
    set deck [file join [pwd] $name.sp]
    set log [file join [pwd] $name.log]
    set console [file join [pwd] $name.out]
    file delete -force $log $console
    files::write_text $deck $text

    if {[catch {exec ngspice -b -o $log $deck >& $console} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $name.sp"
        }
        error "ngspice could not be run on $name.sp: $message"
    }

    foreach path [list $log $console] {
        if {![file isfile $path]} {
            continue
        }
        foreach line [split [files::read_text $path] \n] {
            if {[regexp {^\s*Error} $line] || [string match "*Timestep too small*" $line]
                    || [string match "*simulation(s) aborted*" $line]} {
                error "ngspice on $name.sp: [string trim $line]"
            }
        }
    }
}

# phase hold reads late in the hold phase, track at the end of the track
# phase just before it
proc bench::readings {path changes {phase hold}} {
    variable cycles
    variable track_window
    switch -- $phase {
        hold {set window {}}
        track {set window $track_window}
        default {error "unknown phase \"$phase\""}
    }
    set record [measure::read_columns $path {time clk iout}]
    set times [dict get $record time]
    set clk [dict get $record clk]
    set iout [dict get $record iout]
    set result {}
    foreach t $changes {
        if {[catch {measure::${phase}_reading $times $clk $iout [expr {1e-9 * $t}] $cycles {*}$window} value]} {
            error "[file tail $path]: no $phase reading for the change at $t ns: $value"
        }
        lappend result [expr {1e6 * $value}]
    }
    return $result
}

# hold readings, then track readings
proc bench::run {name title header netlist vdd temp points} {
    set plan [schedule $points]
    set data [file join [pwd] $name.dat]
    file delete -force $data
    simulate $name [deck $title $header $netlist $vdd $temp $plan $data]
    set changes [dict get $plan changes_ns]
    return [list [readings $data $changes hold] [readings $data $changes track]]
}

# trim procedure

proc bench::trim_command {args} {
    variable root
    variable trim_log
    set script [file join $root trim trim.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$trim_log ne ""} {
        set channel [open $trim_log a]
        puts $channel "trim.tcl $args\n$output"
        close $channel
    }
    if {$status} {
        error "trim.tcl [lindex $args 0]: [string map {\n { }} $output]"
    }
    return $output
}

proc bench::gain_step {readings} {
    set output [trim_command gain $readings]
    if {![regexp -line {^gain_code = (\S+)$} $output -> code]} {
        error "trim.tcl gain printed no gain code"
    }
    bits $code
    return [scan $code %d]
}

proc bench::final_step {readings codes} {
    file delete -force $codes
    trim_command final $readings $codes
    set pairs [measure::read_pairs $codes]
    set result {}
    foreach name {gain_code offset_code} {
        if {![dict exists $pairs $name]} {
            error "$codes: no $name"
        }
        set code [dict get $pairs $name]
        if {[catch {bits $code} message]} {
            error "$codes: $message"
        }
        lappend result [scan $code %d]
    }
    return $result
}

# rows are {gain_code offset_code iin_ua iout_ua}
proc bench::readings_text {rows} {
    set text "gain_code,offset_code,iin_ua,iout_ua\n"
    foreach row $rows {
        lassign $row gain offset current iout
        append text "$gain,$offset,$current,[format %.6f $iout]\n"
    }
    return $text
}

# figures

proc bench::pair_figures {plus minus} {
    variable test_current_ua
    foreach value [list $plus $minus] {
        if {![measure::finite $value]} {
            error "reading \"$value\" is not a number"
        }
    }
    set gain [expr {($plus - $minus) / (2.0 * $test_current_ua)}]
    return [list [expr {100.0 * ($gain - 1.0)}] [expr {0.5 * ($plus + $minus)}]]
}

# readings are {hold_plus hold_minus track_plus track_minus} at mid codes
proc bench::mode_gains {readings} {
    variable test_current_ua
    if {[llength $readings] != 4} {
        error "mode readings \"$readings\" are not four currents"
    }
    foreach value $readings {
        if {![measure::finite $value]} {
            error "reading \"$value\" is not a number"
        }
    }
    lassign $readings hold_plus hold_minus track_plus track_minus
    set track [expr {($track_plus - $track_minus) / (2.0 * $test_current_ua)}]
    if {$track <= 0} {
        error "mode readings \"$readings\" give no positive gain"
    }
    return [list [expr {$track * [measure::mode_ratio {*}$readings]}] $track]
}

proc bench::hold_over_track_pct {readings} {
    lassign [mode_gains $readings] hold track
    return [expr {100.0 * ($hold / $track - 1.0)}]
}

# track gain and hold / track at an end, each as a change from the nominal point
proc bench::split_figures {nominal readings} {
    lassign [mode_gains $nominal] hold0 track0
    lassign [mode_gains $readings] hold track
    return [list \
        [expr {100.0 * ($track / $track0 - 1.0)}] \
        [expr {100.0 * (($hold / $track) / ($hold0 / $track0) - 1.0)}]]
}

proc bench::end_name {vdd temp} {
    return "[string map {. v} $vdd]_${temp}c"
}

# each end is {name gain_err_pct offset_ua}
proc bench::summary {ends} {
    if {[llength $ends] == 0} {
        error "no supply and temperature ends"
    }
    set gains {}
    set offsets {}
    set detail {}
    foreach end $ends {
        lassign $end name gain offset
        lappend gains $gain
        lappend offsets $offset
        lappend detail gain_err_pct_$name $gain offset_ua_$name $offset
    }
    return [list \
        gain_err_pct [measure::worst $gains abs] \
        offset_ua [measure::worst $offsets abs] \
        {*}$detail]
}

# bench

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::main {} {
    variable mid_code
    variable fit_codes
    variable test_current_ua
    variable search_vdd
    variable search_temp
    variable ends
    variable trim_log

    set header_path [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set dir [file normalize [environment SIGNOFF_DIR]]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]

    set header_text [files::read_text $header_path]
    set header [filter_header $header_text]
    # without a seed every deck would draw its own mismatch and the codes
    # found at 1.8 V would not belong to the ends
    if {$seed ne "" && ![regexp -nocase -line {^\s*\.options?\s.*\mseed\s*=} $header_text]} {
        error "$header_path: SIGNOFF_SEED is $seed but no .option sets a seed"
    }
    if {![regexp -nocase -line {^\s*\.subckt\s} [files::read_text $netlist]]} {
        error "$netlist: no .subckt"
    }
    if {![file isdirectory $dir]} {
        error "$dir: no such folder"
    }
    cd $dir
    set trim_log [file join $dir trim.log]
    file delete -force $trim_log
    set sample [expr {$seed eq "" ? "no mismatch" : "seed $seed"}]

    # search
    set plus $test_current_ua
    set minus [expr {-$test_current_ua}]
    set points {}
    foreach code [list {*}$fit_codes $mid_code] {
        lappend points [list $code $mid_code $plus] [list $code $mid_code $minus]
    }
    lassign [run search "khold trim search, $corner, $sample, $search_vdd V, $search_temp C" \
        $header $netlist $search_vdd $search_temp $points] values tracked
    set nominal [list {*}[lrange $values 4 5] {*}[lrange $tracked 4 5]]
    set rows {}
    foreach point [lrange $points 0 3] value [lrange $values 0 3] {
        lappend rows [list {*}$point $value]
    }
    lassign [pair_figures {*}[lrange $values 4 5]] gain_untrimmed offset_untrimmed

    set readings [file join $dir readings.csv]
    files::write_text $readings [readings_text $rows]
    set candidate [gain_step $readings]

    # confirm
    set points [list [list $candidate $mid_code $plus] [list $candidate $mid_code $minus]]
    set values [lindex [run confirm "khold trim confirm, $corner, $sample, gain code $candidate" \
        $header $netlist $search_vdd $search_temp $points] 0]
    foreach point $points value $values {
        lappend rows [list {*}$point $value]
    }
    files::write_text $readings [readings_text $rows]
    lassign [final_step $readings [file join $dir codes.txt]] gain_code offset_code

    # supply and temperature ends
    set results {}
    set untrimmed {}
    set split {}
    foreach end $ends {
        lassign $end vdd temp
        set name [end_name $vdd $temp]
        set points [list [list $gain_code $offset_code $plus] [list $gain_code $offset_code $minus] \
            [list $mid_code $mid_code $plus] [list $mid_code $mid_code $minus]]
        lassign [run end_$name "khold trim end, $corner, $sample, codes $gain_code/$offset_code, $vdd V, $temp C" \
            $header $netlist $vdd $temp $points] values tracked
        lappend results [list $name {*}[pair_figures {*}[lrange $values 0 1]]]
        lassign [pair_figures {*}[lrange $values 2 3]] gain offset
        lappend untrimmed gain_untrimmed_pct_$name $gain offset_untrimmed_ua_$name $offset
        lassign [split_figures $nominal [list {*}[lrange $values 2 3] {*}[lrange $tracked 2 3]]] track ratio
        lappend split gain_track_pct_$name $track hold_over_track_pct_$name $ratio
    }

    # Is against Ie
    simulate ratio [ratio_deck "khold trim ratio, $corner, $sample, mid codes" $header $netlist]
    set ratio [logged_value [file join $dir ratio.log] is_ie_ratio]

    set figures [summary $results]
    return [list \
        {*}[lrange $figures 0 3] \
        offset_untrimmed_ua $offset_untrimmed \
        gain_untrimmed_pct $gain_untrimmed \
        gain_code $gain_code \
        offset_code $offset_code \
        is_ie_ratio $ratio \
        hold_over_track_pct [hold_over_track_pct $nominal] \
        {*}[lrange $figures 4 end] \
        {*}$untrimmed \
        {*}$split]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post trim {bench::main}
}
