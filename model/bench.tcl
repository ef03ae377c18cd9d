set model_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $model_dir] trim bench.tcl]
source [file join $model_dir fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mid_code 32
    variable test_current_ua 30

    # converter sweep and the front end's reading points {gain offset iin_ua};
    # the second point is a full-scale step for the acquisition fit
    variable sweep_ua {-60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60}
    variable front_points {
        {32 32 -60} {32 32 60} {32 32 30} {32 32 0} {32 32 -30}
        {16 32 -30} {16 32 30} {48 32 30} {48 32 -30}
    }
    variable step_point 1

    # output stage: pair currents forced about the nominal tail
    variable tail_nominal 600e-6
    variable tail_spread 60e-6
    variable difference_reach 60e-6
    variable tail_voltage 0.25

    # windows in ns around edges and changes
    variable track_window {2.0 0.5}
    variable droop_window {3.0 0.5}
    variable change_before {8.0 0.5}
    variable change_after {4.0 12.0}

    # coherent record at -6 dBFS near 1 MHz: bin 205 of 4096 at 20 MS/s
    variable sine_amplitude 30e-6
    variable sine_bin 205
    variable sine_samples 4096
    variable sine_settle 8
}

# wire estimates as the macro carries them, for the nets that a block deck uses
proc model::wire_loads {nets} {
    variable root
    set lines {}
    foreach line [split [files::read_text [file join $root spice khold.spice]] \n] {
        if {[regexp {^(cw\S+)\s+(\S+)\s+vss\s+(\S+)\s*$} $line -> name net value] && $net in $nets} {
            lappend lines "$name $net 0 $value"
        }
    }
    return $lines
}

proc model::preamble {title header netlist vdd temp} {
    variable root
    foreach path [list $netlist $root] {
        if {[regexp {\s} $path]} {
            error "path \"$path\" contains white space"
        }
    }
    # gear, because trapezoidal integration rings step to step in track and
    # moved the transistors' dc gain by 0.4 %
    return [list $title $header ".include $netlist" \
        ".include [file join $root benches fixture.spice]" \
        "" ".param vdd=$vdd" ".temp $temp" ".option method=gear" ""]
}

proc model::block_preamble {title header netlist vdd temp} {
    return [list {*}[preamble $title $header $netlist $vdd $temp] "vsupply vdd 0 {vdd}" "xref iref 0 iref_port"]
}

proc model::code_sources {prefix code} {
    set lines {}
    set bit 0
    foreach level [bench::bits $code] {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {$level ? "{vdd}" : "0"}]"
        incr bit
    }
    return $lines
}

# decks

proc model::converter_deck {title header netlist vdd temp} {
    variable sweep_ua
    variable tail_voltage
    set lines [block_preamble $title $header $netlist $vdd $temp]
    lappend lines \
        "isignal 0 iin dc 0" "xinput iin 0 input_port" \
        "xsignal vdd 0 iin sense sense ref_converter converter" \
        "xreplica vdd 0 replica_in replica_gate replica_gate ref_converter converter" \
        "xbias vdd 0 iref tail ref_converter ref_converter ref_gain ref_offset offset_mid vcasn vcasp mirror_regulator bias" \
        "vtail tail 0 $tail_voltage" "voffset_mid offset_mid 0 0.9" "vmirror_regulator mirror_regulator 0 0.35" \
        {*}[wire_loads {iin sense replica_in replica_gate ref_converter tail vcasn vcasp iref}] \
        "" ".control"
    set step [expr {[lindex $sweep_ua 1] - [lindex $sweep_ua 0]}]
    lappend lines "dc isignal [lindex $sweep_ua 0]u [lindex $sweep_ua end]u ${step}u" \
        "let vconv = v(sense) - v(replica_gate)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata converter.dat vconv" ".endc" ".end"
    return "[join $lines \n]\n"
}

# pair currents forced into the mirror and into the output node, with the
# offset dac and the load attached. the sinks fall to zero at 0 V, because
# a plain current sink on the diode side lets the dc sweep settle on a
# false point tens of volts below ground
proc model::output_deck {title header netlist vdd temp} {
    variable tail_nominal
    variable tail_spread
    variable difference_reach
    variable tail_voltage
    variable mid_code
    set lines [block_preamble $title $header $netlist $vdd $temp]
    set step [expr {$difference_reach / 6.0}]
    lappend lines \
        "xmirror vdd 0 drain1 iout vcasp mirror_regulator mirror_regulator output_mirror" \
        "xoffset vdd 0 offset0 offset1 offset2 offset3 offset4 offset5 iout ref_offset trim_dac" \
        "xbias vdd 0 iref tail ref_converter ref_converter ref_gain ref_offset iout vcasn vcasp mirror_regulator bias" \
        "vtail tail 0 $tail_voltage" \
        {*}[code_sources offset $mid_code] \
        "viout iout load 0" "xload load vdd 0 output_load" \
        "vdifference difference 0 0" "vcommon common 0 $tail_nominal" \
        "bdrain1 drain1 0 i = (0.5 * v(common) + 0.5 * v(difference)) * tanh(v(drain1) / 0.05)" \
        "bdrain2 iout 0 i = (0.5 * v(common) - 0.5 * v(difference)) * tanh(v(iout) / 0.05)" \
        {*}[wire_loads {drain1 iout vcasp mirror_regulator ref_offset tail vcasn iref ref_converter ref_gain
            offset0 offset1 offset2 offset3 offset4 offset5}] \
        "" ".control" \
        "dc vdifference -$difference_reach $difference_reach $step" \
        "let iout_pin = i(viout)" "let vdrain1 = v(drain1)" "let vdrain2 = v(iout)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata output.dat iout_pin vdrain1 vdrain2"
    foreach {name common} [list low [expr {$tail_nominal - $tail_spread}] high [expr {$tail_nominal + $tail_spread}]] {
        lappend lines "alter vcommon dc = $common" "op" "let iout_tail_$name = i(viout)" "print iout_tail_$name"
    }
    lappend lines "alter vcommon dc = $tail_nominal"
    foreach code {0 63} {
        set bit 0
        foreach level [bench::bits $code] {
            lappend lines "alter voffset$bit dc = [expr {$level ? $vdd : 0}]"
            incr bit
        }
        lappend lines "op" "let iout_code_$code = i(viout)" "print iout_code_$code"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# converters, switches, hold capacitors, pair, tail and gain dac, with the
# pair's drains held as the output stage holds them
proc model::front_deck {title header netlist vdd temp plan data output} {
    variable tail_nominal
    set lines [block_preamble $title $header $netlist $vdd $temp]
    set drains {}
    foreach side {1 2} {
        set volts [dict get $output drain${side}_v]
        set ohms [dict get $output drain${side}_ohm]
        lappend drains \
            "vdrain$side source$side 0 [format %.6f [expr {$volts + $ohms * 0.5 * $tail_nominal}]]" \
            "rdrain$side source$side drain$side [format %.3f $ohms]"
    }
    set sources [bench::sources [dict get $plan waves]]
    lappend lines \
        "vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)" "rclock clock_source clk 200" \
        [lindex $sources 0] "vsignal signal iin 0" "xinput iin 0 input_port" \
        "xsignal vdd 0 iin sense sense ref_converter converter" \
        "xreplica vdd 0 replica_in replica_gate replica_gate ref_converter converter" \
        "xcore vdd 0 sense replica_gate track track_b tail drain1 drain2 vcasn sample_core" \
        "xgain vdd 0 gain0 gain1 gain2 gain3 gain4 gain5 tail ref_gain trim_dac" \
        "xbias vdd 0 iref tail ref_converter ref_converter ref_gain ref_offset offset_mid vcasn vcasp mirror_regulator bias" \
        "vmirror_regulator mirror_regulator 0 0.35" "xclock vdd 0 clk track track_b clock_driver" \
        {*}$drains "voffset_mid offset_mid 0 [format %.6f [dict get $output drain2_v]]" \
        {*}[lrange $sources 1 end] \
        {*}[wire_loads {iin sense replica_in replica_gate track track_b clk tail vcasn vcasp
            ref_converter ref_gain iref gain0 gain1 gain2 gain3 gain4 gain5}] \
        "" ".save v(clk) v(sense) v(replica_gate) v(xcore.hold_signal) v(xcore.hold_replica) i(vdrain1) i(vdrain2)" \
        ".control" \
        "tran 0.05n [format %.10g [dict get $plan stop_ns]]n 0 0.5n" \
        "let clk = v(clk)" "let vconv = v(sense) - v(replica_gate)" \
        "let vhold = v(xcore.hold_signal) - v(xcore.hold_replica)" \
        "let difference = i(vdrain2) - i(vdrain1)" "let tail = -i(vdrain1) - i(vdrain2)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata $data clk vconv vhold difference tail" ".endc" ".end"
    return "[join $lines \n]\n"
}

# the noise bench's deck at this corner, with the kit and cells from the header
proc model::noise_deck {title header netlist vdd temp} {
    variable root
    set lines [preamble $title $header $netlist $vdd $temp]
    set body [lrange [split [files::read_text [file join $root benches noise.sp]] \n] 1 end]
    foreach line $body {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file tail $path] eq "fixture.spice"} {
                continue
            }
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# block results

# a dc sweep written by wrdata: its scale is the first column, whatever its name
proc model::sweep_columns {path names} {
    set text [files::read_text $path]
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != [llength $names] + 1 || [lrange $header 1 end] ne $names} {
        error "$path: columns \"[join $header]\", expected the scale and [join $names {, }]"
    }
    files::write_text $path.columns "scale [join $names]\n[join [lrange $lines 1 end] \n]\n"
    return [measure::read_columns $path.columns [list scale {*}$names]]
}

proc model::converter_result {path} {
    set data [sweep_columns $path vconv]
    return [fit::converter [dict get $data scale] [dict get $data vconv]]
}

proc model::output_result {data_path log_path} {
    variable tail_nominal
    variable tail_spread
    set data [sweep_columns $data_path {iout_pin vdrain1 vdrain2}]
    set differences [dict get $data scale]
    set outputs [dict get $data iout_pin]
    lassign [fit::polynomial $differences $outputs 2] offset gain curve
    set middle [lsearch -real -sorted -bisect $differences 0.0]
    if {$middle < 0 || abs([lindex $differences $middle]) > 1e-12} {
        incr middle
    }
    if {$middle >= [llength $differences] || abs([lindex $differences $middle]) > 1e-12} {
        error "$data_path: no point at zero difference"
    }

    set low [bench::logged_value $log_path iout_tail_low]
    set high [bench::logged_value $log_path iout_tail_high]
    set code_low [bench::logged_value $log_path iout_code_0]
    set code_high [bench::logged_value $log_path iout_code_63]
    set common [expr {($high - $low) / (2.0 * $tail_spread)}]
    set step [expr {($code_low - $code_high) / 63.0}]
    if {$step <= 0} {
        error "$log_path: iout does not fall as the offset code rises"
    }
    # each drain as a source behind the resistance that the output stage
    # shows to that side's current, I1 = Is / 2 + d / 2 and I2 = Is / 2 - d / 2
    set drain1_ohm [expr {-2.0 * [lindex [fit::polynomial $differences [dict get $data vdrain1] 1] 1]}]
    set drain2_ohm [expr {2.0 * [lindex [fit::polynomial $differences [dict get $data vdrain2] 1] 1]}]
    foreach {name value} [list drain1 $drain1_ohm drain2 $drain2_ohm] {
        if {$value <= 0} {
            error "$data_path: $name does not fall as its current rises"
        }
    }
    return [dict create offset_a $offset gain $gain curve_per_a $curve common $common \
        offset_step_a $step drain1_v [lindex [dict get $data vdrain1] $middle] \
        drain2_v [lindex [dict get $data vdrain2] $middle] drain1_ohm $drain1_ohm drain2_ohm $drain2_ohm]
}

proc model::window_mean {times values center offsets} {
    lassign $offsets before after
    return [measure::mean_between $times $values [expr {$center - 1e-9 * $before}] [expr {$center - 1e-9 * $after}]]
}

proc model::front_result {path changes points} {
    variable track_window
    variable droop_window
    variable change_before
    variable change_after
    variable step_point
    variable mid_code

    set data [measure::read_columns $path {time clk vconv vhold difference tail}]
    set times [dict get $data time]
    set clk [dict get $data clk]
    set vconv [dict get $data vconv]
    set vhold [dict get $data vhold]
    set difference [dict get $data difference]
    set tail [dict get $data tail]

    set readings {}
    set droops {}
    foreach t_change $changes point $points {
        # read as the trim bench reads iout, in the fifth hold phase after the change
        set t_change [expr {1e-9 * $t_change}]
        lassign [measure::hold_phase $times $clk $t_change $bench::cycles] start end
        set tracked [window_mean $times $vhold $start $track_window]
        set held [measure::late_hold_mean $times $vhold $start $end]
        set middle [expr {$start + 0.75 * ($end - $start)}]
        set current [measure::late_hold_mean $times $difference $start $end]
        set tail_current [measure::late_hold_mean $times $tail $start $end]

        set first [measure::locate $times [expr {$start + 1e-9 * [lindex $droop_window 0]}]]
        set last [measure::locate $times [expr {$end - 1e-9 * [lindex $droop_window 1]}]]
        lassign [fit::polynomial [lrange $times $first $last] [lrange $vhold $first $last] 1] -> droop

        # the late-hold mean has drooped for three quarters of the phase,
        # which the model adds back itself
        lappend readings [dict create code [lindex $point 0] iin_ua [lindex $point 2] \
            tracked $tracked held $held difference $current tail $tail_current droop $droop \
            sampled [expr {$held - $droop * ($middle - $start)}]]
    }

    # pedestal, pair and droop at mid code
    set tracked {}
    set pedestals {}
    set helds {}
    set differences {}
    set tails {}
    foreach reading $readings {
        if {[dict get $reading code] == $mid_code} {
            lappend tracked [dict get $reading tracked]
            lappend pedestals [expr {[dict get $reading sampled] - [dict get $reading tracked]}]
            lappend helds [dict get $reading held]
            lappend differences [dict get $reading difference]
            lappend tails [dict get $reading tail]
            lappend droops [dict get $reading droop]
        }
    }
    set pedestal [fit::polynomial $tracked $pedestals 2]
    set pair [fit::pair $helds $differences]
    set tail_mid [expr {[tcl::mathop::+ {*}$tails] / double([llength $tails])}]
    set droop [expr {[tcl::mathop::+ {*}$droops] / double([llength $droops])}]

    # gain dac: tail and gm at the two other codes
    set codes [lsort -integer -unique [lmap reading $readings {dict get $reading code}]]
    set codes [lsearch -all -inline -not $codes $mid_code]
    if {[llength $codes] != 2} {
        error "$path: readings at two codes beside $mid_code are needed, found [llength $codes]"
    }
    set code_tails {}
    set code_gms {}
    foreach code $codes {
        set these [lmap reading $readings {expr {[dict get $reading code] == $code ? $reading : [continue]}}]
        if {[llength $these] != 2} {
            error "$path: code $code has [llength $these] readings, two are needed"
        }
        lassign $these one two
        set dv [expr {[dict get $two held] - [dict get $one held]}]
        if {$dv == 0} {
            error "$path: equal held voltages at code $code"
        }
        lappend code_gms [expr {([dict get $two difference] - [dict get $one difference]) / $dv}]
        lappend code_tails [expr {0.5 * ([dict get $one tail] + [dict get $two tail])}]
    }
    set exponent [fit::exponent $code_tails $code_gms]
    lassign $codes low_code high_code
    set gain_step [expr {([lindex $code_tails 1] - [lindex $code_tails 0]) / double($high_code - $low_code)}]

    # feedthrough: hold-node move against converter move, for each change
    # of input inside a hold phase, less the droop over the windows
    set moves {}
    set couplings {}
    set previous {}
    foreach t_change $changes point $points {
        set t_change [expr {1e-9 * $t_change}]
        if {$previous ne "" && [lindex $point 2] != [lindex $previous 2]} {
            set shift [expr {1e-9 * ([lindex $change_after 0] + [lindex $change_after 1]
                + [lindex $change_before 0] + [lindex $change_before 1]) / 2.0}]
            set before [window_mean $times $vhold $t_change $change_before]
            set after [measure::mean_between $times $vhold [expr {$t_change + 1e-9 * [lindex $change_after 0]}] \
                [expr {$t_change + 1e-9 * [lindex $change_after 1]}]]
            set converter_before [window_mean $times $vconv $t_change $change_before]
            set converter_after [measure::mean_between $times $vconv [expr {$t_change + 1e-9 * [lindex $change_after 0]}] \
                [expr {$t_change + 1e-9 * [lindex $change_after 1]}]]
            lappend moves [expr {$converter_after - $converter_before}]
            lappend couplings [expr {$after - $before - $droop * $shift}]
        }
        set previous $point
    }
    set feedthrough [fit::proportion $moves $couplings]

    # acquisition: the track phase after the full-scale step
    set t_step [expr {1e-9 * [lindex $changes $step_point]}]
    lassign [measure::clock_edges $times $clk] rising falling
    set t_rise [lindex [lmap edge $rising {expr {$edge > $t_step ? $edge : [continue]}}] 0]
    set t_fall [lindex [lmap edge $falling {expr {$edge > $t_rise ? $edge : [continue]}}] 0]
    if {$t_rise eq "" || $t_fall eq ""} {
        error "$path: no track phase after the step at $t_step"
    }
    set final [window_mean $times $vhold $t_fall $track_window]
    set first [measure::locate $times $t_rise]
    set last [measure::locate $times [expr {$t_fall - 1e-9 * [lindex $track_window 0]}]]
    set tau [fit::time_constant [lrange $times $first $last] [lrange $vhold $first $last] $final]

    return [dict create pedestal $pedestal pair $pair tail_mid $tail_mid droop $droop \
        exponent $exponent gain_step $gain_step feedthrough $feedthrough tau $tau]
}

# model parameters, as the testbench's parameter list
proc model::parameters {converter front output noise_rms seed} {
    set pair [dict get $front pair]
    lassign [dict get $front pedestal] pedestal_v pedestal_slope pedestal_curve
    return [dict create \
        CONV_OFFSET_V [dict get $converter offset_v] \
        CONV_GM [dict get $converter gm] \
        CONV_CURVE_PER_A [dict get $converter curve_per_a] \
        ACQ_TAU_S [dict get $front tau] \
        PEDESTAL_V $pedestal_v \
        PEDESTAL_SLOPE $pedestal_slope \
        PEDESTAL_CURVE_PER_V $pedestal_curve \
        DROOP_V_PER_S [dict get $front droop] \
        FEEDTHROUGH [dict get $front feedthrough] \
        PAIR_OFFSET_A [dict get $pair offset_a] \
        PAIR_GM [dict get $pair gm] \
        PAIR_COMPRESSION_PER_V2 [dict get $pair compression_per_v2] \
        PAIR_EXPONENT [dict get $front exponent] \
        TAIL_MID_A [dict get $front tail_mid] \
        GAIN_STEP_A [dict get $front gain_step] \
        OUT_OFFSET_A [expr {[dict get $output offset_a] + [dict get $output common] * ([dict get $front tail_mid] - $model::tail_nominal)}] \
        OUT_GAIN [dict get $output gain] \
        OUT_CURVE_PER_A [dict get $output curve_per_a] \
        OUT_COMMON [dict get $output common] \
        OFFSET_STEP_A [dict get $output offset_step_a] \
        NOISE_RMS_A $noise_rms \
        SEED $seed]
}

proc model::parameter_list {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![measure::finite $value]} {
            error "parameter $name is \"$value\""
        }
        if {$name eq "SEED"} {
            lappend lines "    .${name}($value)"
        } else {
            lappend lines "    .${name}([format %.9e $value])"
        }
    }
    return "// written by model/bench.tcl from the block runs of one corner\n[join $lines ,\n]\n"
}

# verilator

# one build a parameter set, each in a folder of its own
proc model::build {dir parameters} {
    variable root
    file mkdir $dir
    files::write_text [file join $dir khold_fit.svh] [parameter_list $parameters]
    set sources [list [file join $root model khold.sv] [file join $root model khold_tb.sv]]
    set log [file join $dir verilator.log]
    if {[catch {exec verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT \
            -I$dir --top-module khold_tb -Mdir [file join $dir obj_dir] -o khold_model \
            {*}$sources >& $log} message]} {
        error "verilator failed ([string trim [lindex [split $message \n] 0]]), see $log"
    }
    set binary [file join $dir obj_dir khold_model]
    if {![file executable $binary]} {
        error "verilator left no $binary"
    }
    return $binary
}

proc model::simulate {binary args} {
    if {[catch {exec $binary {*}$args 2>@1} output]} {
        error "model run failed: [string trim $output]"
    }
    if {![regexp {\$finish} $output]} {
        error "model run did not finish: [string trim $output]"
    }
}

# points file for the testbench from a reading schedule: each change in the
# middle of the deck's 1 ns ramp
proc model::points_text {plan points} {
    set lines {}
    foreach t [dict get $plan changes_ns] point $points {
        lassign $point gain offset current
        set at [expr {[llength $lines] == 0 ? 0.0 : $t + 0.5 * $bench::edge}]
        lappend lines [format "%.4f %.9e %d %d" $at [expr {1e-6 * $current}] $gain $offset]
    }
    return "[join $lines \n]\n"
}

proc model::gain_error_pct {plus minus} {
    return [lindex [bench::pair_figures $plus $minus] 0]
}

proc model::sine_samples {path} {
    variable sine_samples
    variable sine_settle
    set data [measure::read_columns $path {time clk iout}]
    set from [expr {$sine_settle * 1e-9 * $bench::period}]
    set samples {}
    foreach sample [measure::held_samples [dict get $data time] [dict get $data clk] [dict get $data iout] \
            -from $from -count $sine_samples] {
        lappend samples [lindex $sample 1]
    }
    return $samples
}

# bench

proc model::main {} {
    variable mid_code
    variable test_current_ua
    variable front_points
    variable sine_amplitude
    variable sine_bin
    variable sine_samples
    variable sine_settle

    set header_path [file normalize [bench::environment SIGNOFF_HEADER]]
    set netlist [file normalize [bench::environment SIGNOFF_NETLIST]]
    set dir [file normalize [bench::environment SIGNOFF_DIR]]
    set vdd [bench::environment SIGNOFF_VDD]
    set temp [bench::environment SIGNOFF_TEMP]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {![measure::finite $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    set header [bench::filter_header [files::read_text $header_path]]
    if {![regexp -nocase -line {^\s*\.subckt\s} [files::read_text $netlist]]} {
        error "$netlist: no .subckt"
    }
    cd $dir
    set label "$corner, $vdd V, $temp C"

    # block runs
    bench::simulate converter [converter_deck "khold model: converters, $label" $header $netlist $vdd $temp]
    set converter [converter_result [file join $dir converter.dat]]

    bench::simulate output [output_deck "khold model: output stage, $label" $header $netlist $vdd $temp]
    set output [output_result [file join $dir output.dat] [file join $dir output.log]]

    set plan [bench::schedule $front_points]
    set data [file join $dir front.dat]
    file delete -force $data
    bench::simulate front [front_deck "khold model: front end, $label" $header $netlist $vdd $temp \
        $plan $data $output]
    set front [front_result $data [dict get $plan changes_ns] $front_points]

    file delete -force [file join $dir noise.dat]
    bench::simulate noise [noise_deck "khold model: noise, $label" $header $netlist $vdd $temp]
    set noise [measure::read_pairs [file join $dir noise.dat]]
    measure::check_pinned $noise 0.005
    set noise_rms [expr {sqrt([dict get [measure::snr_estimate $noise] n_hold])}]

    # transistors: dc readings of the whole macro at mid codes
    set plus $test_current_ua
    set minus [expr {-$test_current_ua}]
    set dc_points [list [list $mid_code $mid_code $plus] [list $mid_code $mid_code $minus]]
    set transistor [lindex [bench::run transistor "khold model: transistor dc readings, $label" \
        $header $netlist $vdd $temp $dc_points] 0]

    # model: the dc readings without noise, as the transistors' transient
    # has none, and the spectrum with it
    set parameters [parameters $converter $front $output $noise_rms $seed]
    set binary [build [file join $dir quiet] [dict replace $parameters NOISE_RMS_A 0.0]]
    set noisy [build [file join $dir noisy] $parameters]

    set dc_plan [bench::schedule $dc_points]
    files::write_text [file join $dir model_points.txt] [points_text $dc_plan $dc_points]
    set dc_data [file join $dir model_dc.dat]
    file delete -force $dc_data
    simulate $binary +points=[file join $dir model_points.txt] \
        +stop_ns=[dict get $dc_plan stop_ns] +write_ns=0.1 +out=$dc_data
    set modelled [bench::readings $dc_data [dict get $dc_plan changes_ns]]

    set sine_data [file join $dir model_sine.dat]
    file delete -force $sine_data
    simulate $noisy +sine=$sine_amplitude +bin=$sine_bin +samples=$sine_samples \
        +settle=$sine_settle +write_ns=1 +out=$sine_data
    set sndr [measure::sndr_db [sine_samples $sine_data] $sine_bin]

    lassign [bench::pair_figures {*}$transistor] transistor_gain transistor_offset
    lassign [bench::pair_figures {*}$modelled] model_gain model_offset
    return [list \
        gain_err_delta_pp [expr {$model_gain - $transistor_gain}] \
        sndr_db $sndr \
        model_gain_err_pct $model_gain \
        transistor_gain_err_pct $transistor_gain \
        model_offset_ua $model_offset \
        transistor_offset_ua $transistor_offset \
        conv_gm_ms [expr {1e3 * [dict get $parameters CONV_GM]}] \
        conv_bias_ua [expr {1e6 / [dict get $parameters CONV_CURVE_PER_A]}] \
        pair_gm_ms [expr {1e3 * [dict get $parameters PAIR_GM]}] \
        pedestal_mv [expr {1e3 * [dict get $parameters PEDESTAL_V]}] \
        pedestal_slope_pct [expr {100.0 * [dict get $parameters PEDESTAL_SLOPE]}] \
        acq_tau_ns [expr {1e9 * [dict get $parameters ACQ_TAU_S]}] \
        droop_mv_per_us [expr {1e-3 * [dict get $parameters DROOP_V_PER_S]}] \
        feedthrough_pct [expr {100.0 * [dict get $parameters FEEDTHROUGH]}] \
        tail_mid_ua [expr {1e6 * [dict get $parameters TAIL_MID_A]}] \
        gain_step_ua [expr {1e6 * [dict get $parameters GAIN_STEP_A]}] \
        pair_exponent [dict get $parameters PAIR_EXPONENT] \
        out_gain [dict get $parameters OUT_GAIN] \
        offset_step_ua [expr {1e6 * [dict get $parameters OFFSET_STEP_A]}] \
        noise_rms_ua [expr {1e6 * $noise_rms}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts "from the real-number model under Verilator: gain_err_delta_pp (less the transistors' reading), sndr_db and model_*"
    measure::post model {model::main}
}
