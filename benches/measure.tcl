source [file join [file dirname [file dirname [file normalize [info script]]]] trim files.tcl]

namespace eval measure {
    variable boltzmann 1.380649e-23
}

# data files

proc measure::read_columns {path {required {}}} {
    set text [files::read_text $path]

    set lines {}
    set numbers {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] ne ""} {
            lappend lines $line
            lappend numbers $row
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: first line holds numbers, not column names"
        }
        if {[info exists seen($name)]} {
            error "$path: column $name appears twice"
        }
        set seen($name) 1
    }
    foreach name $required {
        if {![info exists seen($name)]} {
            error "$path: no column $name (columns: [join $names {, }])"
        }
    }
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }

    set count [llength $names]
    set columns [lrepeat $count {}]
    foreach line [lrange $lines 1 end] row [lrange $numbers 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path: line $row has [llength $fields] fields, expected $count"
        }
        set index 0
        foreach field $fields {
            if {![finite $field]} {
                error "$path: line $row: \"$field\" is not a number"
            }
            lset columns $index end+1 [scan $field %g]
            incr index
        }
    }

    set scale [lindex $columns 0]
    set previous [lindex $scale 0]
    foreach value [lrange $scale 1 end] {
        if {$value < $previous} {
            error "$path: [lindex $names 0] decreases at $value"
        }
        set previous $value
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

proc measure::read_pairs {path} {
    set text [files::read_text $path]

    set result [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path: line $row is not a name and a value"
        }
        lassign $fields name value
        if {[dict exists $result $name]} {
            error "$path: $name is given twice"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "$path: empty file"
    }
    return $result
}

# figures printed as "name = value", as a bench or post script prints them
proc measure::read_figures {path} {
    set result [dict create]
    set row 0
    foreach line [split [files::read_text $path] \n] {
        incr row
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![finite $value]} {
            error "$path: line $row: $name \"$value\" is not a number"
        }
        if {[dict exists $result $name]} {
            error "$path: $name is given twice"
        }
        dict set result $name [scan $value %g]
    }
    if {[dict size $result] == 0} {
        error "$path: no figures"
    }
    return $result
}

# mean, sample standard deviation, least and greatest of a list
proc measure::statistics {values} {
    if {[llength $values] < 2} {
        error "statistics need two values at least, not [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![finite $value]} {
            error "\"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# checks

# plain decimals only, because Tcl reads 010 as octal and accepts 0x10, nan and inf
proc measure::finite {value} {
    if {![regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $value]} {
        return 0
    }
    return [expr {abs([scan $value %g]) < 1e300}]
}

proc measure::check_pair {times values {minimum 2}} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < $minimum} {
        error "only [llength $times] points, at least $minimum needed"
    }
}

proc measure::check_numbers {values what} {
    foreach value $values {
        if {![finite $value]} {
            error "$what \"$value\" is not a number"
        }
    }
}

proc measure::check_span {times t} {
    if {![finite $t]} {
        error "time \"$t\" is not a number"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
}

# interpolation

# last point at or before t, so a repeated time point resolves to its later value
proc measure::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {times values t} {
    set i [locate $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

proc measure::value_at {times values t} {
    check_pair $times $values
    check_span $times $t
    return [interpolate $times $values $t]
}

proc measure::crossings {times values level direction} {
    check_pair $times $values
    switch -- $direction {
        rising  {set sign 1}
        falling {set sign -1}
        default {error "direction must be rising or falling, not \"$direction\""}
    }

    # points exactly at the level are skipped, so a crossing that rests on
    # the level is reported once, at its first point there
    set result {}
    set last -1
    set side 0
    set index 0
    foreach value $values {
        if {$value != $level} {
            set here [expr {$value > $level ? 1 : -1}]
            if {$side != 0 && $here != $side && $here == $sign} {
                set t0 [lindex $times $last]
                set v0 [lindex $values $last]
                set t1 [lindex $times $last+1]
                set v1 [lindex $values $last+1]
                if {$v1 == $level} {
                    lappend result $t1
                } else {
                    lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
                }
            }
            set side $here
            set last $index
        }
        incr index
    }
    if {[llength $result] == 0} {
        error "no $direction crossing of $level"
    }
    return $result
}

proc measure::mean_between {times values t0 t1} {
    check_pair $times $values
    check_span $times $t0
    check_span $times $t1
    if {$t1 <= $t0} {
        error "empty interval from $t0 to $t1"
    }

    set i [locate $times $t0]
    set previous_time $t0
    set previous_value [interpolate $times $values $t0]
    set area 0.0
    set last [expr {[llength $times] - 1}]
    for {incr i} {$i <= $last && [lindex $times $i] < $t1} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set v [interpolate $times $values $t1]
    set area [expr {$area + 0.5 * ($v + $previous_value) * ($t1 - $previous_time)}]
    return [expr {$area / double($t1 - $t0)}]
}

# clock phases

proc measure::clock_edges {times clk} {
    check_pair $times $clk
    set low [tcl::mathfunc::min {*}$clk]
    set high [tcl::mathfunc::max {*}$clk]
    if {$high <= $low} {
        error "clock never switches"
    }
    set level [expr {0.5 * ($low + $high)}]
    set rising {}
    set falling {}
    catch {set rising [crossings $times $clk $level rising]}
    catch {set falling [crossings $times $clk $level falling]}
    return [list $rising $falling]
}

proc measure::phases {starts ends} {
    set result {}
    set j 0
    set count [llength $ends]
    foreach start $starts {
        while {$j < $count && [lindex $ends $j] <= $start} {
            incr j
        }
        if {$j == $count} {
            break
        }
        lappend result [list $start [lindex $ends $j]]
    }
    return $result
}

proc measure::late_hold_mean {times iout start end} {
    return [mean_between $times $iout [expr {0.5 * ($start + $end)}] $end]
}

proc measure::held_samples {times clk iout args} {
    check_pair $times $iout
    set from [lindex $times 0]
    set count {}
    foreach {option value} $args {
        switch -- $option {
            -from {
                if {![finite $value]} {
                    error "-from needs a time, not \"$value\""
                }
                set from $value
            }
            -count {
                if {![string is integer -strict $value] || $value < 1} {
                    error "-count needs a positive integer, not \"$value\""
                }
                set count $value
            }
            default {
                error "unknown option \"$option\": use -from or -count"
            }
        }
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }

    lassign [clock_edges $times $clk] rising falling
    set result {}
    foreach phase [phases $falling $rising] {
        lassign $phase start end
        if {$start < $from} {
            continue
        }
        lappend result [list $start [late_hold_mean $times $iout $start $end]]
        if {$count ne "" && [llength $result] == $count} {
            break
        }
    }

    if {$count ne "" && [llength $result] < $count} {
        error "[llength $result] complete hold phases after $from, $count needed"
    }
    if {[llength $result] == 0} {
        error "no complete hold phase after $from"
    }
    return $result
}

proc measure::hold_reading {times clk iout t_change cycles} {
    check_pair $times $iout
    if {![finite $t_change]} {
        error "change time \"$t_change\" is not a number"
    }
    if {![string is integer -strict $cycles] || $cycles < 0} {
        error "cycles must be a whole number, not \"$cycles\""
    }

    lassign [hold_phase $times $clk $t_change $cycles] start end
    return [late_hold_mean $times $iout $start $end]
}

# the hold phase opened by falling edge number cycles + 1 after t_change
proc measure::hold_phase {times clk t_change cycles} {
    lassign [clock_edges $times $clk] rising falling
    set later {}
    foreach edge $falling {
        if {$edge > $t_change} {
            lappend later $edge
        }
    }
    if {[llength $later] <= $cycles} {
        error "fewer than [expr {$cycles + 1}] falling edges after $t_change"
    }
    set start [lindex $later $cycles]
    set phase [phases [list $start] $rising]
    if {[llength $phase] == 0} {
        error "the hold phase from $start does not end within the record"
    }
    return [lindex $phase 0]
}

# mean of out from before to after seconds ahead of the falling edge that
# opens the same hold phase as hold_reading, inside the track phase it ends
proc measure::track_reading {times clk out t_change cycles before after} {
    check_pair $times $out
    foreach value [list $t_change $before $after] {
        if {![finite $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {$after < 0 || $before <= $after} {
        error "window from $before to $after s before the edge is empty or after it"
    }
    lassign [hold_phase $times $clk $t_change $cycles] start end
    lassign [clock_edges $times $clk] rising falling
    set opened {}
    foreach edge $rising {
        if {$edge < $start} {
            set opened $edge
        }
    }
    if {$opened eq "" || $start - $before < $opened} {
        error "the window of $before s does not fit in the track phase before $start"
    }
    return [mean_between $times $out [expr {$start - $before}] [expr {$start - $after}]]
}

# hold-mode gain over track-mode gain from readings at two input levels
proc measure::mode_ratio {hold_high hold_low track_high track_low} {
    foreach value [list $hold_high $hold_low $track_high $track_low] {
        if {![finite $value]} {
            error "reading \"$value\" is not a number"
        }
    }
    set track [expr {double($track_high) - $track_low}]
    if {$track == 0} {
        error "track readings are equal"
    }
    set ratio [expr {($hold_high - $hold_low) / $track}]
    if {$ratio <= 0} {
        error "hold and track readings move in opposite directions"
    }
    return $ratio
}

# full-scale input steps, each as {change before start end settled}: the time
# of the step (a crossing of the input's mid-range), the end of the last track
# phase before it, the track phase after it, and the end of the last track
# phase before the input moves again, at least hold after the step. The input
# must stay where it went until then.
proc measure::input_steps {times clk input window hold} {
    check_pair $times $input
    check_numbers $input input
    set input_low [tcl::mathfunc::min {*}$input]
    set input_high [tcl::mathfunc::max {*}$input]
    set swing [expr {$input_high - $input_low}]
    if {$swing <= 1e-9 * max(abs($input_low), abs($input_high))} {
        error "the input never steps"
    }
    set middle [expr {0.5 * ($input_low + $input_high)}]
    set changes {}
    catch {lappend changes {*}[crossings $times $input $middle rising]}
    catch {lappend changes {*}[crossings $times $input $middle falling]}
    set changes [lsort -real $changes]

    lassign [clock_edges $times $clk] rising falling
    set tracks [phases $rising $falling]
    foreach phase $tracks {
        lassign $phase start end
        if {$end - $start <= $window} {
            error "track phase from $start is not longer than the $window s window"
        }
    }
    foreach change $changes {
        foreach phase $tracks {
            lassign $phase start end
            if {$start < $change && $change < $end} {
                error "the input steps at $change, inside the track phase from $start"
            }
        }
    }

    set result {}
    set last [expr {[llength $times] - 1}]
    set count [llength $changes]
    for {set k 0} {$k < $count} {incr k} {
        set change [lindex $changes $k]
        set next [expr {$k + 1 < $count ? [lindex $changes $k+1] : [lindex $times end]}]
        set before {}
        set acquiring {}
        set settled {}
        foreach phase $tracks {
            lassign $phase start end
            if {$end <= $change} {
                set before $end
            }
            if {$start >= $change && $acquiring eq ""} {
                set acquiring $phase
            }
            if {$start >= $change && $end <= $next} {
                set settled $end
            }
        }
        if {$before eq ""} {
            error "no complete track phase before the input step at $change"
        }
        if {$acquiring eq "" || $settled eq ""} {
            error "no complete track phase after the input step at $change"
        }
        if {$settled - $change < $hold} {
            error "the input is held for [format %.4g [expr {$settled - $change}]] s after its step at $change,\
                less than the $hold s that the settled value needs"
        }
        lassign $acquiring start end
        set held [interpolate $times $input $settled]
        for {set i [locate $times $start]} {$i <= $last && [lindex $times $i] <= $settled} {incr i} {
            if {abs([lindex $input $i] - $held) > 1e-3 * $swing} {
                error "the input moves at [lindex $times $i], between the step at $change and its settled value"
            }
        }
        lappend result [list $change $before $start $end $settled]
    }
    return $result
}

proc measure::step_options {arguments} {
    set settings [options $arguments {window 1e-9 hold 1e-6}]
    foreach name {window hold} {
        set value [dict get $settings $name]
        if {![finite $value] || $value <= 0} {
            error "-$name needs a positive time, not \"$value\""
        }
    }
    return $settings
}

# acquisition of each full-scale input step in the track phase after it, as
# {start step acquisition settled}. The band is tolerance times the step around
# the settled value at the new input (see input_steps).
proc measure::settling {times clk input out tolerance args} {
    check_pair $times $out
    if {![finite $tolerance] || $tolerance <= 0} {
        error "tolerance must be positive, not \"$tolerance\""
    }
    set settings [step_options $args]
    set window [dict get $settings window]

    set result {}
    set last [expr {[llength $times] - 1}]
    foreach entry [input_steps $times $clk $input $window [dict get $settings hold]] {
        lassign $entry change before start end settled
        set old [mean_between $times $out [expr {$before - $window}] $before]
        set final [mean_between $times $out [expr {$settled - $window}] $settled]
        set step [expr {$final - $old}]
        if {abs($step) <= 1e-9 * max(abs($old), abs($final))} {
            error "the output does not follow the input step at $change"
        }
        set band [expr {$tolerance * abs($step)}]
        set high [expr {$final + $band}]
        set low [expr {$final - $band}]

        set points [list [list $start [interpolate $times $out $start]]]
        for {set i [expr {[locate $times $start] + 1}]} {$i <= $last && [lindex $times $i] < $end} {incr i} {
            lappend points [list [lindex $times $i] [lindex $out $i]]
        }
        lappend points [list $end [interpolate $times $out $end]]

        set outside -1
        set index 0
        foreach point $points {
            set value [lindex $point 1]
            if {$value > $high || $value < $low} {
                set outside $index
            }
            incr index
        }

        # an output still outside the band at the end of track is charged the whole phase
        if {$outside < 0} {
            set acquisition 0.0
        } elseif {$outside == [llength $points] - 1} {
            set acquisition [expr {$end - $start}]
        } else {
            lassign [lindex $points $outside] t0 v0
            lassign [lindex $points $outside+1] t1 v1
            set edge [expr {$v0 > $high ? $high : $low}]
            set acquisition [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / double($v1 - $v0) - $start}]
        }
        lappend result [list $start $step $acquisition $final]
    }
    return $result
}

# how far a node still is from its settled value at the new input when the
# track phase after each input step ends, as {start deviation}
proc measure::memory {times clk input node args} {
    check_pair $times $node
    check_numbers $node "node value"
    set settings [step_options $args]
    set window [dict get $settings window]

    set result {}
    foreach entry [input_steps $times $clk $input $window [dict get $settings hold]] {
        lassign $entry change before start end settled
        set sampled [mean_between $times $node [expr {$end - $window}] $end]
        set final [mean_between $times $node [expr {$settled - $window}] $settled]
        lappend result [list $start [expr {$sampled - $final}]]
    }
    return $result
}

# settled value at the end of each complete track phase, as {start end value}
proc measure::track_levels {times clk out window} {
    check_pair $times $out
    if {![finite $window] || $window <= 0} {
        error "window must be a positive time, not \"$window\""
    }
    lassign [clock_edges $times $clk] rising falling
    set result {}
    foreach phase [phases $rising $falling] {
        lassign $phase start end
        if {$end - $start <= $window} {
            error "track phase from $start is not longer than the $window s window"
        }
        lappend result [list $start $end [mean_between $times $out [expr {$end - $window}] $end]]
    }
    return $result
}

# late-hold reading after each large step against the settled end-of-track
# value, as {start step error_pct}. A step whose hold phase runs past the
# record is left out.
proc measure::hold_errors {times clk out args} {
    set window [dict get [options $args {window 1e-9}] window]

    set levels [track_levels $times $clk $out $window]
    if {[llength $levels] < 2} {
        error "fewer than two complete track phases"
    }
    set largest 0.0
    set level 0.0
    foreach previous [lrange $levels 0 end-1] current [lrange $levels 1 end] {
        set step [expr {[lindex $current 2] - [lindex $previous 2]}]
        set largest [expr {max($largest, abs($step))}]
        set level [expr {max($level, abs([lindex $current 2]))}]
    }
    if {$largest <= 1e-9 * $level} {
        error "the output never steps"
    }

    lassign [clock_edges $times $clk] rising falling
    foreach phase [phases $falling $rising] {
        set holds([lindex $phase 0]) [lindex $phase 1]
    }
    set result {}
    foreach previous [lrange $levels 0 end-1] current [lrange $levels 1 end] {
        lassign $current start end settled
        set step [expr {$settled - [lindex $previous 2]}]
        if {abs($step) < 0.5 * $largest || ![info exists holds($end)]} {
            continue
        }
        set held [late_hold_mean $times $out $end $holds($end)]
        lappend result [list $start $step [expr {100.0 * ($held - $settled) / $step}]]
    }
    if {[llength $result] == 0} {
        error "no large step is followed by a complete hold phase"
    }
    return $result
}

# gain of each held sample against the mean of its two neighbours, as
# {edge gain}; the input must alternate, so a straight drift of the offset cancels
proc measure::sample_gains {edges inputs outputs} {
    check_pair $edges $inputs 3
    check_pair $edges $outputs 3
    foreach value [concat $edges $inputs $outputs] {
        if {![finite $value]} {
            error "sample \"$value\" is not a number"
        }
    }
    set swing 0.0
    foreach value $inputs {
        set swing [expr {max($swing, abs($value))}]
    }
    if {$swing == 0} {
        error "the input is zero at every sample"
    }

    set result {}
    set last [expr {[llength $edges] - 2}]
    for {set k 1} {$k <= $last} {incr k} {
        set input [expr {[lindex $inputs $k] - 0.5 * ([lindex $inputs $k-1] + [lindex $inputs $k+1])}]
        set output [expr {[lindex $outputs $k] - 0.5 * ([lindex $outputs $k-1] + [lindex $outputs $k+1])}]
        if {abs($input) < 0.5 * $swing} {
            error "the input does not alternate at the sample at [lindex $edges $k]"
        }
        lappend result [list [lindex $edges $k] [expr {$output / $input}]]
    }
    return $result
}

# median of each value and the count - 1 before it, at the time of the last,
# as {time median}. A single held sample that the simulator's time step puts
# off enters three neighbour gains, so a window of seven passes over it.
proc measure::running_median {series count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the window needs a whole number of values, not \"$count\""
    }
    if {[llength $series] < $count} {
        error "[llength $series] values, fewer than the window of $count"
    }
    set result {}
    set values {}
    foreach pair $series {
        if {[llength $pair] != 2 || ![finite [lindex $pair 0]] || ![finite [lindex $pair 1]]} {
            error "\"$pair\" is not a time and a value"
        }
        lappend values [lindex $pair 1]
        if {[llength $values] > $count} {
            set values [lrange $values 1 end]
        }
        if {[llength $values] == $count} {
            set sorted [lsort -real $values]
            set middle [expr {$count / 2}]
            if {$count % 2} {
                set median [lindex $sorted $middle]
            } else {
                set median [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
            }
            lappend result [list [lindex $pair 0] $median]
        }
    }
    return $result
}

# time from which every gain stays within tolerance (a fraction) of the
# final gain, the mean of the last count gains. Those must lie within half
# the tolerance of their mean, or the record ends before the gain is final.
proc measure::settle_time {gains tolerance count} {
    if {![finite $tolerance] || $tolerance <= 0} {
        error "tolerance must be positive, not \"$tolerance\""
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "the final window needs two gains at least, not \"$count\""
    }
    if {[llength $gains] <= $count} {
        error "[llength $gains] gains, more than the final window of $count needed"
    }
    set previous {}
    foreach pair $gains {
        if {[llength $pair] != 2 || ![finite [lindex $pair 0]] || ![finite [lindex $pair 1]]} {
            error "\"$pair\" is not a time and a gain"
        }
        if {$previous ne "" && [lindex $pair 0] <= $previous} {
            error "gain times do not ascend at [lindex $pair 0]"
        }
        set previous [lindex $pair 0]
    }

    set window [lrange $gains end-[expr {$count - 1}] end]
    set sum 0.0
    foreach pair $window {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set final [expr {$sum / $count}]
    if {$final == 0} {
        error "the final gain is zero"
    }
    foreach pair $window {
        if {abs([lindex $pair 1] / $final - 1) > 0.5 * $tolerance} {
            error "the gain still moves at [lindex $pair 0], the end of the record is not final"
        }
    }

    set outside -1
    set index 0
    foreach pair $gains {
        if {abs([lindex $pair 1] / $final - 1) > $tolerance} {
            set outside $index
        }
        incr index
    }
    return [list [lindex $gains [expr {$outside + 1}] 0] $final]
}

# largest excursion of the output, over the phase that a clock edge starts,
# outside the band between the settled levels on either side of the edge, as
# {edge kind excursion}. The kind is track for a rising clock edge and sample
# for a falling one. Only edges with complete phases on both sides count.
proc measure::edge_glitches {times clk out args} {
    set window [dict get [options $args {window 1e-9}] window]

    lassign [clock_edges $times $clk] rising falling
    foreach level [track_levels $times $clk $out $window] {
        lassign $level start end settled
        set tracks($start) [list $end $settled]
    }
    foreach phase [phases $falling $rising] {
        lassign $phase start end
        set holds($start) [list $end [late_hold_mean $times $out $start $end]]
    }

    set edges {}
    foreach start [array names holds] {
        lassign $holds($start) end held
        if {[info exists tracks($end)]} {
            lappend edges [list $end track $held {*}$tracks($end)]
        }
    }
    foreach start [array names tracks] {
        lassign $tracks($start) end settled
        if {[info exists holds($end)]} {
            lappend edges [list $end sample $settled {*}$holds($end)]
        }
    }
    if {[llength $edges] == 0} {
        error "no clock edge has complete phases on both sides"
    }

    set result {}
    set last [expr {[llength $times] - 1}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start kind before end after
        set high [expr {max($before, $after)}]
        set low [expr {min($before, $after)}]
        set values [list [interpolate $times $out $start] [interpolate $times $out $end]]
        for {set i [expr {[locate $times $start] + 1}]} {$i <= $last && [lindex $times $i] < $end} {incr i} {
            lappend values [lindex $out $i]
        }
        set excursion 0.0
        foreach value $values {
            set excursion [expr {max($excursion, $value - $high, $low - $value)}]
        }
        lappend result [list $start $kind $excursion]
    }
    return $result
}

# figures

proc measure::track_error_pct {inputs outputs full_scale} {
    check_pair $inputs $outputs 4
    if {![finite $full_scale] || $full_scale <= 0} {
        error "full scale must be positive, not \"$full_scale\""
    }
    foreach value [concat $inputs $outputs] {
        if {![finite $value]} {
            error "sample \"$value\" is not a number"
        }
    }

    set count [llength $inputs]
    set input_mean [expr {[tcl::mathop::+ {*}$inputs] / double($count)}]
    set output_mean [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    set sum 0.0
    foreach in $inputs out $outputs {
        set difference [expr {($out - $output_mean) - ($in - $input_mean)}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {100.0 * sqrt($sum / $count) / $full_scale}]
}

# one-sided power of bins 1 to count/2, with the Nyquist bin left undoubled
# as it has no mirror image; radix-2 fft for a power-of-two count, else a dft
proc measure::power_spectrum {samples} {
    set count [llength $samples]
    if {$count < 8} {
        error "only $count samples, at least 8 needed"
    }
    foreach value $samples {
        if {![finite $value]} {
            error "sample \"$value\" is not a number"
        }
    }
    if {($count & ($count - 1)) == 0} {
        lassign [fft $samples] real imag
    } else {
        lassign [dft $samples] real imag
    }
    set half [expr {$count / 2}]
    set powers {}
    for {set k 1} {$k <= $half} {incr k} {
        set weight [expr {$k == $half && $count % 2 == 0 ? 1.0 : 2.0}]
        set re [lindex $real $k]
        set im [lindex $imag $k]
        lappend powers [expr {$weight * ($re * $re + $im * $im) / (double($count) * $count)}]
    }
    return $powers
}

proc measure::dft {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set real {}
    set imag {}
    for {set k 0} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * (($k * $n) % $count) / $count}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr n
        }
        lappend real $re
        lappend imag $im
    }
    return [list $real $imag]
}

# iterative radix-2, decimation in time
proc measure::fft {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set real [lrepeat $count 0.0]
    set imag [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($n >> $bit) & 1)}]
        }
        lset real $reversed [expr {double([lindex $samples $n])}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set angle [expr {-2.0 * $pi * $j / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $j} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imag $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imag $start]
                lset real $start [expr {$ur + $tr}]
                lset imag $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imag $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imag]
}

proc measure::signal_bin {powers bin} {
    set half [llength $powers]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $half} {
        error "bin \"$bin\" lies outside 1 to [expr {$half - 1}]"
    }
    set fundamental [lindex $powers $bin-1]
    if {$fundamental <= 0} {
        error "no signal in bin $bin"
    }
    return $fundamental
}

proc measure::sfdr_db {samples bin} {
    set powers [power_spectrum $samples]
    set fundamental [signal_bin $powers $bin]
    set spur 0.0
    set k 1
    foreach power $powers {
        if {$k != $bin} {
            set spur [expr {max($spur, $power)}]
        }
        incr k
    }
    if {$spur <= 0} {
        error "no power outside bin $bin"
    }
    return [expr {10.0 * log10($fundamental / $spur)}]
}

# signal against all else but dc, for a coherent record
proc measure::sndr_db {samples bin} {
    set powers [power_spectrum $samples]
    set fundamental [signal_bin $powers $bin]
    set rest [expr {[tcl::mathop::+ {*}$powers] - $fundamental}]
    if {$rest <= 0} {
        error "no power outside bin $bin"
    }
    return [expr {10.0 * log10($fundamental / $rest)}]
}

proc measure::phase_margin {frequencies real imag} {
    check_pair $frequencies $real
    check_pair $frequencies $imag
    set previous 0.0
    foreach f $frequencies re $real im $imag {
        foreach value [list $f $re $im] {
            if {![finite $value]} {
                error "\"$value\" is not a number"
            }
        }
        if {$f <= $previous} {
            error "frequencies must be positive and ascending ($f after $previous)"
        }
        set previous $f
    }

    # a return ratio of the wrong sign would read 180 degrees too high
    if {[lindex $real 0] <= 0} {
        error "the return ratio is not positive at [lindex $frequencies 0] Hz, check the loop's sign"
    }

    set degrees [expr {180.0 / acos(-1)}]
    set magnitudes {}
    set phases {}
    set unwrapped 0.0
    set last {}
    foreach re $real im $imag {
        set angle [expr {atan2($im, $re) * $degrees}]
        if {$last eq ""} {
            set unwrapped $angle
        } else {
            set delta [expr {$angle - $last}]
            set delta [expr {$delta - 360.0 * round($delta / 360.0)}]
            set unwrapped [expr {$unwrapped + $delta}]
        }
        set last $angle
        lappend phases $unwrapped
        lappend magnitudes [expr {hypot($re, $im)}]
    }

    if {[lindex $magnitudes 0] <= 1} {
        error "the loop gain starts at or below one"
    }
    set count [llength $magnitudes]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $magnitudes $i] < 1} {
            break
        }
    }
    if {$i == $count} {
        error "the loop gain never falls below one"
    }

    set x0 [expr {log([lindex $frequencies $i-1])}]
    set x1 [expr {log([lindex $frequencies $i])}]
    set y0 [expr {log([lindex $magnitudes $i-1])}]
    set y1 [expr {log([lindex $magnitudes $i])}]
    set fraction [expr {-$y0 / ($y1 - $y0)}]
    set phase [expr {[lindex $phases $i-1] + $fraction * ([lindex $phases $i] - [lindex $phases $i-1])}]
    return [expr {180.0 + $phase}]
}

# the hold-mode operating point must sit where the hold node tracked, or the
# hold-mode noise is taken at another bias
proc measure::check_pinned {inputs tolerance} {
    foreach name {held_signal hold_signal_v} {
        if {![dict exists $inputs $name]} {
            error "no value for $name"
        }
        if {![finite [dict get $inputs $name]]} {
            error "$name \"[dict get $inputs $name]\" is not a number"
        }
    }
    set offset [expr {[dict get $inputs hold_signal_v] - [dict get $inputs held_signal]}]
    if {abs($offset) > $tolerance} {
        error "the hold node sits [format %.4g [expr {1e3 * $offset}]] mV off its tracked voltage in hold"
    }
    return $offset
}

# every input must be positive except temp_c, which is 0 at the cold corner
proc measure::snr_estimate {inputs} {
    variable boltzmann

    foreach name {G sh_wide sh_band sb_band out_track_band chold temp_c} {
        if {![dict exists $inputs $name]} {
            error "no value for $name"
        }
        set value [dict get $inputs $name]
        if {![finite $value]} {
            error "$name \"$value\" is not a number"
        }
        set $name [scan $value %g]
        if {$name ne "temp_c" && [set $name] <= 0} {
            error "$name must be positive, not $value"
        }
    }
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        error "temp_c $temp_c lies below absolute zero"
    }

    set tau 0.5
    set fs 20e6
    set bandwidth [expr {10e6 - 1e3}]
    set full_scale 60e-6

    set ktc [expr {2.0 * $boltzmann * $kelvin / $chold}]
    set sigma2_h [expr {$ktc + $sh_wide}]
    set folded [expr {$G * $G * 2.0 * $tau * $tau * ($bandwidth / $fs) * $sigma2_h}]
    set inband [expr {$G * $G * $sh_band}]
    set n_hold [expr {$folded + $inband + $sb_band}]
    set p_signal [expr {$full_scale * $full_scale / 2.0}]

    return [dict create \
        sigma2_h $sigma2_h \
        ktc $ktc \
        folded $folded \
        inband $inband \
        sb_band $sb_band \
        n_hold $n_hold \
        snr_hold_db [expr {10.0 * log10($p_signal / $n_hold)}] \
        snr_sample_db [expr {10.0 * log10($p_signal / $out_track_band)}]]
}

proc measure::worst {values mode} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![finite $value]} {
            error "\"$value\" is not a number"
        }
    }
    switch -- $mode {
        max {return [tcl::mathfunc::max {*}$values]}
        min {return [tcl::mathfunc::min {*}$values]}
        abs {
            set result [lindex $values 0]
            foreach value $values {
                if {abs($value) > abs($result)} {
                    set result $value
                }
            }
            return $result
        }
        default {error "mode must be max, min or abs, not \"$mode\""}
    }
}

# post-processing scripts

proc measure::data_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc measure::options {arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option \"$option\""
        }
        dict set result $key $value
    }
    return $result
}

# the body returns the figures, and nothing is printed until all of them are
# known, so a failure leaves no partial set on stdout
proc measure::post {label body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$label: [string map {\n { }} $figures]"
        exit 1
    }
    foreach {name value} $figures {
        if {![finite $value]} {
            puts stderr "$label: $name is not a finite number ($value)"
            exit 1
        }
    }
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts "$name = [format %.6g $value]"
        }
    }
    exit 0
}
