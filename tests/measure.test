package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-measure-[pid]]
file mkdir $scratch

customMatch near near_match
proc near_match {expected actual} {
    lassign $expected value tolerance
    if {[llength $actual] != 1 || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance}]
}

# signal helpers

proc pwl {breakpoints times} {
    set values {}
    set i 0
    set last [expr {[llength $breakpoints] / 2 - 1}]
    foreach t $times {
        while {$i < $last - 1 && [lindex $breakpoints [expr {2 * $i + 2}]] <= $t} {
            incr i
        }
        lassign [lrange $breakpoints [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$t <= $t0} {
            lappend values $v0
        } elseif {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# uneven grid holding every breakpoint. grid points within a femtosecond of a
# breakpoint are dropped, because a near-repeated time would put a jump on an edge
proc grid {stop step breakpoints} {
    set points {}
    foreach {t v} $breakpoints {
        lappend points [list $t 1]
    }
    set t 0.0
    set n 0
    while {$t < $stop} {
        lappend points [list $t 0]
        set t [expr {$t + $step * ($n % 2 ? 1.4 : 0.6)}]
        incr n
    }
    lappend points [list $stop 1]

    set points [lsort -real -index 0 $points]
    set times {}
    set count [llength $points]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $points $i] t fixed
        if {!$fixed} {
            set before [lindex $points $i-1 0]
            set after [lindex $points $i+1 0]
            if {($before ne "" && $t - $before < 1e-15) || ($after ne "" && $after - $t < 1e-15)} {
                continue
            }
        }
        if {[llength $times] == 0 || $t > [lindex $times end]} {
            lappend times $t
        }
    }
    return $times
}

# 50 ns clock, rising at k*50 ns (k = 1..count+1), falling 25 ns later
# (k = 1..count), 1 ns transitions
proc clock_breakpoints {count} {
    set result {0.0 0.0}
    for {set k 1} {$k <= $count + 1} {incr k} {
        set rise [expr {$k * 50e-9}]
        lappend result [expr {$rise - 0.5e-9}] 0.0 [expr {$rise + 0.5e-9}] 1.8
        if {$k <= $count} {
            set fall [expr {$rise + 25e-9}]
            lappend result [expr {$fall - 0.5e-9}] 1.8 [expr {$fall + 0.5e-9}] 0.0
        }
    }
    lappend result [expr {($count + 1) * 50e-9 + 12.5e-9}] 1.8
    return $result
}

proc rise_time {k} {expr {$k * 50e-9}}
proc fall_time {k} {expr {$k * 50e-9 + 25e-9}}

proc edge_points {count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [rise_time $k] 0 [fall_time $k] 0
    }
    return $result
}

# value k in the second half of hold phase k, other levels elsewhere
proc held_breakpoints {values} {
    set result {0.0 -7e-6}
    set k 1
    foreach value $values {
        set fall [fall_time $k]
        set rise [rise_time [expr {$k + 1}]]
        lappend result [expr {$fall - 0.2e-9}] -7e-6 $fall 9e-6 \
            [expr {$fall + 12.5e-9 - 0.2e-9}] 9e-6 [expr {$fall + 12.5e-9}] $value \
            $rise $value [expr {$rise + 0.2e-9}] -7e-6
        incr k
    }
    lappend result [expr {[rise_time $k] + 12.5e-9}] -7e-6
    return $result
}

# count clock cycles; the input steps to each next level 10 ns into the hold
# phase of its cycle, as the step bench does. In each track phase the output
# settles with the step's time constant towards the input level less a slow
# memory of the step, tail (one value, or one for each step) times the step in
# the first track phase after it,
# decaying with 100 ns from one track phase to the next. The hold phase after
# that first track phase adds the step's pedestal to the held value, and the
# spikes are triangles 0.5 ns wide after the edges of cycle 10 (sample) and
# cycle 11 (track).
proc held_step_record {levels cycles taus tail count args} {
    set settings [dict merge {-pedestals {} -spikes {0.0 0.0}} $args]
    set clock [clock_breakpoints $count]
    set stop [expr {($count + 1) * 50e-9 + 12.5e-9}]

    set input_points [list 0.0 [lindex $levels 0]]
    set steps {}
    foreach cycle $cycles level [lrange $levels 1 end] {
        set at [expr {[fall_time $cycle] + 10e-9}]
        lappend input_points $at [lindex $input_points end] [expr {$at + 1e-9}] $level
        lappend steps $at
    }
    lappend input_points $stop [lindex $input_points end]

    lassign [dict get $settings -spikes] sample_spike track_spike
    set sample_edge [fall_time 10]
    set track_edge [rise_time 11]
    set extra_points [list 0.0 0.0 \
        $sample_edge 0.0 [expr {$sample_edge + 0.25e-9}] $sample_spike [expr {$sample_edge + 0.5e-9}] 0.0 \
        $track_edge 0.0 [expr {$track_edge + 0.25e-9}] $track_spike [expr {$track_edge + 0.5e-9}] 0.0]
    foreach cycle $cycles pedestal [dict get $settings -pedestals] {
        if {$pedestal eq ""} {
            continue
        }
        set fall [fall_time [expr {$cycle + 1}]]
        set rise [rise_time [expr {$cycle + 2}]]
        lappend extra_points $fall 0.0 [expr {$fall + 1e-12}] $pedestal $rise $pedestal [expr {$rise + 1e-12}] 0.0
    }
    lappend extra_points $stop 0.0
    set extra_points [concat {*}[lsort -real -index 0 [lmap {t v} $extra_points {list $t $v}]]]

    set times [grid $stop 0.05e-9 [concat $clock $input_points $extra_points [edge_points $count]]]

    set out {}
    set held [lindex $levels 0]
    set start $held
    set k 1
    foreach t $times {
        while {$k <= $count && $t > [fall_time $k]} {
            set start $held
            incr k
        }
        if {$k <= $count && $t >= [rise_time $k]} {
            set rise [rise_time $k]
            set index 0
            foreach at $steps {
                if {$at < $rise} {
                    incr index
                }
            }
            set target [lindex $levels $index]
            set tau [lindex $taus [expr {max($index - 1, 0)}]]
            if {$index > 0} {
                set first [rise_time [expr {[lindex $cycles $index-1] + 1}]]
                set step [expr {$target - [lindex $levels $index-1]}]
                set fraction [lindex $tail [expr {min($index, [llength $tail]) - 1}]]
                set target [expr {$target - $fraction * $step * exp(-($rise - $first) / 100e-9)}]
            }
            set value [expr {$target + ($start - $target) * exp(-($t - $rise) / $tau)}]
            set held $value
            lappend out $value
        } else {
            lappend out $held
        }
    }
    set out [lmap value $out extra [pwl $extra_points $times] {expr {$value + $extra}}]
    list $times [pwl $clock $times] [pwl $input_points $times] $out
}

proc write_columns {path names args} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set fields {}
        foreach column $args {
            lappend fields [format %.12e [lindex $column $i]]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

proc run_post {name} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches post $name.tcl] 2>@1} output options]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

set pi [expr {acos(-1)}]

# read_columns

test read_columns-1 {reads every column of a wrdata file} -body {
    measure::read_columns [file join $cases wrdata.dat] {time iout}
} -result {time {0.0 1e-9 2.5e-9} clk {0.0 0.9 1.8} iout {1.2e-6 1.5e-6 -3e-6}}

test read_columns-2 {a missing column is an error} -body {
    measure::read_columns [file join $cases wrdata.dat] {time iin}
} -returnCodes error -match glob -result {*no column iin*}

foreach {name pattern} {
    empty.dat *empty*
    header_only.dat {*no data rows*}
    ragged.dat {*line 3 has 2 fields*}
    text_field.dat {*not a number*}
    nan_field.dat {*not a number*}
    backwards.dat {*decreases*}
    no_names.dat {*column names*}
    missing.dat {*no such file*}
} {
    test read_columns-$name "garbled or missing file $name" -body {
        measure::read_columns [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

# crossings and interpolation

test crossings-1 {rising crossings of a triangle} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1 rising
} -result {0.5 2.5}

test crossings-2 {falling crossings of the same triangle} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1 falling
} -result {1.5 3.5}

test crossings-3 {a signal resting on the level crosses once} -body {
    measure::crossings {0 1 2 3} {0 1 1 2} 1 rising
} -result {1}

test crossings-4 {no crossing is an error} -body {
    measure::crossings {0 1 2} {0 0.5 0.2} 1 rising
} -returnCodes error -match glob -result {no rising crossing*}

test crossings-5 {an unknown direction is an error} -body {
    measure::crossings {0 1} {0 2} 1 up
} -returnCodes error -match glob -result {direction must be*}

test value_at-1 {linear interpolation} -body {
    measure::value_at {0 1 3} {0 2 -2} 2.5
} -match near -result {-1 1e-12}

test value_at-2 {a time outside the record is an error} -body {
    measure::value_at {0 1 3} {0 2 -2} 3.5
} -returnCodes error -match glob -result {*outside the record*}

test mean_between-1 {mean of a ramp on an uneven grid with interpolated ends} -body {
    measure::mean_between {0 1 1.5 4 7 10} {0 1 1.5 4 7 10} 2.5 7.25
} -match near -result {4.875 1e-12}

test mean_between-2 {the mean is weighted by time} -body {
    measure::mean_between {0 1 1.5 4} {0 0 2 2} 0 4
} -match near -result {1.375 1e-12}

test mean_between-3 {an empty interval is an error} -body {
    measure::mean_between {0 1 2} {0 1 2} 1.5 1.5
} -returnCodes error -match glob -result {empty interval*}

test mean_between-4 {unequal lists are an error} -body {
    measure::mean_between {0 1 2} {0 1} 0.5 1.5
} -returnCodes error -match glob -result {3 times but 2 values}

# held samples

set clock [clock_breakpoints 6]
set held [held_breakpoints {1e-6 -2e-6 3e-6 -4e-6 5e-6 -6e-6}]
set times [grid [expr {7 * 50e-9 + 12.5e-9}] 0.5e-9 [concat $clock $held]]
set clk [pwl $clock $times]
set iout [pwl $held $times]

test held_samples-1 {edges and second-half means of every complete hold phase} -body {
    set result {}
    foreach sample [measure::held_samples $times $clk $iout] {
        lassign $sample edge value
        lappend result [format %.4f [expr {$edge * 1e9}]] [format %.4f [expr {$value * 1e6}]]
    }
    set result
} -result {75.0000 1.0000 125.0000 -2.0000 175.0000 3.0000 225.0000 -4.0000 275.0000 5.0000 325.0000 -6.0000}

test held_samples-2 {-from and -count select samples} -body {
    lmap sample [measure::held_samples $times $clk $iout -from 130e-9 -count 2] {
        format %.4f [expr {[lindex $sample 1] * 1e6}]
    }
} -result {3.0000 -4.0000}

test held_samples-3 {too few complete hold phases is an error} -body {
    measure::held_samples $times $clk $iout -from 130e-9 -count 5
} -returnCodes error -match glob -result {4 complete hold phases*}

test held_samples-4 {a hold phase cut by the record end is dropped} -body {
    set stop [expr {[lsearch -real -sorted -bisect $times 340e-9]}]
    llength [measure::held_samples [lrange $times 0 $stop] [lrange $clk 0 $stop] [lrange $iout 0 $stop]]
} -result 5

test held_samples-5 {a flat clock is an error} -body {
    measure::held_samples $times [lrepeat [llength $times] 1.8] $iout
} -returnCodes error -match glob -result {clock never switches}

test hold_reading-1 {reading after skipping cycles} -body {
    expr {1e6 * [measure::hold_reading $times $clk $iout 100e-9 2]}
} -match near -result {-4.0 1e-9}

test hold_reading-2 {reading at the first edge after the change} -body {
    expr {1e6 * [measure::hold_reading $times $clk $iout 130e-9 0]}
} -match near -result {3.0 1e-9}

test hold_reading-3 {a hold phase past the record is an error} -body {
    measure::hold_reading $times $clk $iout 100e-9 6
} -returnCodes error -match glob -result {fewer than 7 falling edges*}

# track reading

proc track_breakpoints {values} {
    set result {0.0 9e-6}
    set k 1
    foreach value $values {
        set rise [rise_time $k]
        set fall [fall_time $k]
        lappend result $rise 9e-6 [expr {$rise + 0.2e-9}] -7e-6 \
            [expr {$fall - 5e-9}] -7e-6 [expr {$fall - 4.8e-9}] $value \
            $fall $value [expr {$fall + 0.2e-9}] 9e-6
        incr k
    }
    lappend result [expr {[rise_time $k] + 12.5e-9}] 9e-6
    return $result
}

set tracked [track_breakpoints {1e-6 -2e-6 3e-6 -4e-6 5e-6 -6e-6}]
set times [grid [expr {7 * 50e-9 + 12.5e-9}] 0.5e-9 [concat $clock $tracked]]
set clk [pwl $clock $times]
set iout [pwl $tracked $times]

test track_reading-1 {end of the track phase before the hold phase that hold_reading reads} -body {
    expr {1e6 * [measure::track_reading $times $clk $iout 100e-9 2 2e-9 0.5e-9]}
} -match near -result {-4.0 1e-9}

test track_reading-2 {first edge after the change} -body {
    expr {1e6 * [measure::track_reading $times $clk $iout 130e-9 0 2e-9 0.5e-9]}
} -match near -result {3.0 1e-9}

test track_reading-3 {a window reaching back past the track phase is an error} -body {
    measure::track_reading $times $clk $iout 100e-9 2 30e-9 0.5e-9
} -returnCodes error -match glob -result {*does not fit in the track phase*}

test track_reading-4 {a window that ends before it starts is an error} -body {
    measure::track_reading $times $clk $iout 100e-9 2 0.5e-9 2e-9
} -returnCodes error -match glob -result {*empty or after it}

test track_reading-5 {a garbled window is an error} -body {
    measure::track_reading $times $clk $iout 100e-9 2 2ns 0.5e-9
} -returnCodes error -match glob -result {"2ns" is not a number}

test track_reading-6 {a hold phase past the record is an error} -body {
    measure::track_reading $times $clk $iout 100e-9 6 2e-9 0.5e-9
} -returnCodes error -match glob -result {fewer than 7 falling edges*}

test mode_ratio-1 {hold gain over track gain} -body {
    measure::mode_ratio 2.2 0.0 1.0 -1.0
} -match near -result {1.1 1e-12}

test mode_ratio-2 {both pairs swapped keep the ratio} -body {
    measure::mode_ratio 0.0 2.2 -1.0 1.0
} -match near -result {1.1 1e-12}

test mode_ratio-3 {one pair swapped is an error} -body {
    measure::mode_ratio 2.2 0.0 -1.0 1.0
} -returnCodes error -match glob -result {*opposite directions}

test mode_ratio-4 {equal track readings are an error} -body {
    measure::mode_ratio 2.2 0.0 1.0 1.0
} -returnCodes error -match glob -result {track readings are equal}

test mode_ratio-5 {a garbled reading is an error} -body {
    measure::mode_ratio 2.2 nan 1.0 -1.0
} -returnCodes error -match glob -result {reading "nan" is not a number}

# track error

proc sampled_sine {count cycles amplitude} {
    global pi
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$amplitude * sin(2 * $pi * $cycles * $n / $count + 0.3)}]
    }
    return $result
}

set inputs [sampled_sine 40 2 60e-6]

test track_error-1 {a 2 % gain error on a full-scale sine, offset removed} -body {
    set outputs [lmap x $inputs {expr {1.02 * $x + 5e-6}}]
    measure::track_error_pct $inputs $outputs 60e-6
} -match near -result {1.414214 1e-5}

test track_error-2 {an inverted output reads as a large error} -body {
    set outputs [lmap x $inputs {expr {-1.02 * $x}}]
    measure::track_error_pct $inputs $outputs 60e-6
} -match near -result {142.8356 1e-3}

test track_error-3 {unequal lengths are an error} -body {
    measure::track_error_pct {1 2 3 4 5} {1 2 3 4} 60e-6
} -returnCodes error -match glob -result {5 times but 4 values}

test track_error-4 {fewer than four samples is an error} -body {
    measure::track_error_pct {1 2 3} {1 2 3} 60e-6
} -returnCodes error -match glob -result {only 3 points*}

# settling

proc acquisition_ns {record args} {
    lmap phase [measure::settling {*}$record 0.005 {*}$args] {
        lassign $phase start step acquisition
        list [format %.0f [expr {$start * 1e9}]] [format %+.0f [expr {$step * 1e6}]] [expr {$acquisition * 1e9}]
    }
}

proc near_list {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        lassign $want start step acquisition
        lassign $got got_start got_step got_acquisition
        if {$start ne $got_start || $step ne $got_step || abs($got_acquisition - $acquisition) > 0.02 * $acquisition} {
            return 0
        }
    }
    return 1
}
customMatch phases near_list

# steps 15 ns ahead of a track phase, as in the step bench's second pair: up at 135 ns, down at 1185 ns, 45 cycles
proc bench_record {taus {tail 0.0}} {
    held_step_record {-60e-6 60e-6 -60e-6} {2 23} $taus $tail 45
}

test settling-1 {exponential steps settle in tau*ln(200)} -body {
    acquisition_ns [bench_record {2e-9 2.5e-9}]
} -match phases -result {{150 +120 10.5966} {1200 -120 13.2458}}

test settling-2 {the slower time constant on the rising step} -body {
    acquisition_ns [bench_record {2.5e-9 2e-9}]
} -match phases -result {{150 +120 13.2458} {1200 -120 10.5966}}

# the end of the same track phase would read tau*ln(200), 10.60 ns, here
test settling-3 {a slow tail of 0.3 % of the step takes tau*ln(0.997/0.002)} -body {
    acquisition_ns [bench_record {2e-9 2e-9} 0.003]
} -match phases -result {{150 +120 12.4233} {1200 -120 12.4233}}

test settling-4 {a slow tail wider than the band charges the whole track phase} -body {
    acquisition_ns [bench_record {2e-9 2e-9} 0.006]
} -match phases -result {{150 +120 25.0} {1200 -120 25.0}}

test settling-5 {the settled value is read at the last track phase before the input moves again} -body {
    acquisition_ns [held_step_record {-60e-6 60e-6 -60e-6} {2 8} {2e-9 2.5e-9} 0.0 14] -hold 200e-9
} -match phases -result {{150 +120 10.5966} {450 -120 13.2458}}

test settling-6 {an input held for less than -hold is an error} -body {
    measure::settling {*}[held_step_record {-60e-6 60e-6 -60e-6} {2 12} {2e-9 2e-9} 0.0 34] 0.005
} -returnCodes error -match glob -result {the input is held for 4.895e-07 s after its step at 1.355e-7,*}

test settling-7 {a record that ends before the settled value is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    set stop [lsearch -real -sorted -bisect $times 2.1e-6]
    measure::settling [lrange $times 0 $stop] [lrange $clk 0 $stop] [lrange $input 0 $stop] [lrange $out 0 $stop] 0.005
} -returnCodes error -match glob -result {the input is held for 8.895e-07 s after its step at 1.1855e-6,*}

test settling-8 {an input step inside a track phase is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    set moved [lmap t $times value $input {expr {$t >= 140e-9 && $t < 160e-9 ? -60e-6 : $value}}]
    measure::settling $times $clk $moved $out 0.005
} -returnCodes error -match glob -result {the input steps at 1.59*e-7, inside the track phase from 1.5e-7}

test settling-9 {an input that moves before its settled value is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    set moved [lmap t $times value $input {expr {$t > 600e-9 && $t < 1100e-9 ? $value - 1e-6 : $value}}]
    measure::settling $times $clk $moved $out 0.005
} -returnCodes error -match glob -result {the input moves at 6.0*e-7, between the step at 1.355e-7 and its settled value}

test settling-10 {a flat input is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    measure::settling $times $clk [lrepeat [llength $times] 1e-6] $out 0.005
} -returnCodes error -result {the input never steps}

test settling-11 {an output that does not follow the input is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    measure::settling $times $clk $input [lrepeat [llength $times] 1e-6] 0.005
} -returnCodes error -match glob -result {the output does not follow the input step at 1.355e-7}

test settling-12 {a window longer than the track phase is an error} -body {
    measure::settling {*}[bench_record {2e-9 2e-9}] 0.005 -window 30e-9
} -returnCodes error -match glob -result {*not longer than*}

test settling-13 {a garbled hold time is an error} -body {
    measure::settling {*}[bench_record {2e-9 2e-9}] 0.005 -hold 1us
} -returnCodes error -result {-hold needs a positive time, not "1us"}

# memory

proc memory_ua {record args} {
    lassign $record times clk input out
    lmap entry [measure::memory $times $clk $input $out {*}$args] {
        lassign $entry start deviation
        list [format %.0f [expr {$start * 1e9}]] [format %.2f [expr {$deviation * 1e6}]]
    }
}

test memory-1 {a slow tail reads tail times the step against the settled value, signed} -body {
    memory_ua [bench_record {2e-9 2e-9} 0.003]
} -result {{150 -0.36} {1200 0.36}}

test memory-2 {unequal tails on the two steps, in both orders} -body {
    list [memory_ua [bench_record {2e-9 2e-9} {0.003 0.001}]] [memory_ua [bench_record {2e-9 2e-9} {0.001 0.003}]]
} -result {{{150 -0.36} {1200 0.12}} {{150 -0.12} {1200 0.36}}}

test memory-3 {a node that is not yet settled at the end of the track phase reads what is left} -body {
    memory_ua [bench_record {10e-9 2e-9}]
} -result {{150 -10.36} {1200 0.00}}

test memory-4 {a garbled node value is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    measure::memory $times $clk $input [lreplace $out 5 5 0x10]
} -returnCodes error -result {node value "0x10" is not a number}

test memory-5 {a node record of another length is an error} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    measure::memory $times $clk $input [lrange $out 1 end]
} -returnCodes error -match glob -result {* times but * values}

test memory-6 {an input held for less than -hold is an error} -body {
    lassign [held_step_record {-60e-6 60e-6 -60e-6} {2 12} {2e-9 2e-9} 0.0 34] times clk input out
    measure::memory $times $clk $input $out
} -returnCodes error -match glob -result {the input is held for 4.895e-07 s*}

# hold error and edge glitches

# three clock cycles with the output at -60, +60 and -60 uA in the track
# phases. Each hold phase carries another level in its first half, and the
# glitches sit right after the edges.
proc edge_record {sample_spike track_spike {fall_pedestal 0}} {
    set clock [clock_breakpoints 3]
    set out [list 0.0 -60 75e-9 -60 \
        75.001e-9 -62 75.5e-9 [expr {-60 + $sample_spike}] 76e-9 -62 \
        87e-9 -62 87.001e-9 -62 99.999e-9 -62 \
        100.4e-9 -66 105e-9 60 106e-9 63 107e-9 60 125e-9 60 \
        125.5e-9 48 126e-9 70 137e-9 70 137.001e-9 61 149.999e-9 61 \
        150.4e-9 [expr {61 + $track_spike}] 152e-9 -60 175e-9 -60 \
        180e-9 -40 187e-9 -40 187.001e-9 [expr {-60 + $fall_pedestal}] 212.5e-9 [expr {-60 + $fall_pedestal}]]
    set times [grid 212.5e-9 0.05e-9 [concat $clock $out]]
    list $times [pwl $clock $times] [lmap value [pwl $out $times] {expr {$value * 1e-6}}]
}

proc edge_list {record} {
    lmap edge [measure::edge_glitches {*}$record] {
        lassign $edge start kind excursion
        list [format %.1f [expr {$start * 1e9}]] $kind [format %.3f [expr {$excursion * 1e6}]]
    }
}

test hold_errors-1 {late-hold reading against the settled value, in % of each step} -body {
    lmap step [measure::hold_errors {*}[edge_record 10 9]] {
        lassign $step start size error
        list [format %.0f [expr {$start * 1e9}]] [format %+.0f [expr {$size * 1e6}]] [format %.4f $error]
    }
} -result {{100 +120 0.8333} {150 -120 0.0000}}

test hold_errors-2 {a held value past the settled one reads positive in both directions, small steps left out} -body {
    set clock [clock_breakpoints 4]
    set out {0.0 -60 100e-9 -60 101e-9 60 125e-9 60 125.1e-9 63 150e-9 63 151e-9 -60 175e-9 -60 175.1e-9 -66 200e-9 -66
        201e-9 -50 225e-9 -50 225.1e-9 -45 262.5e-9 -45}
    set times [grid 262.5e-9 0.05e-9 [concat $clock $out]]
    lmap step [measure::hold_errors $times [pwl $clock $times] [lmap value [pwl $out $times] {expr {$value * 1e-6}}]] {
        format %.3f [lindex $step 2]
    }
} -result {2.500 5.000}

test hold_errors-3 {a step whose hold phase runs past the record is an error} -body {
    set clock [clock_breakpoints 2]
    set out {0.0 -60 100e-9 -60 101e-9 60 162.5e-9 60}
    set times [grid 162.5e-9 0.05e-9 [concat $clock $out]]
    set stop [lsearch -real -sorted -bisect $times 140e-9]
    set times [lrange $times 0 $stop]
    measure::hold_errors $times [pwl $clock $times] [lmap value [pwl $out $times] {expr {$value * 1e-6}}]
} -returnCodes error -result {no large step is followed by a complete hold phase}

test hold_errors-4 {a flat output is an error} -body {
    lassign [edge_record 10 9] times clk
    measure::hold_errors $times $clk [lrepeat [llength $times] 1e-6]
} -returnCodes error -result {the output never steps}

test hold_errors-5 {a bad window is an error} -body {
    measure::hold_errors {*}[edge_record 10 9] -window -1e-9
} -returnCodes error -match glob -result {window must be a positive time*}

test edge_glitches-1 {excursions outside the settled levels at each edge} -body {
    edge_list [edge_record 10 9]
} -result {{75.0 sample 10.000} {100.0 track 4.000} {125.0 sample 12.000} {150.0 track 9.000} {175.0 sample 20.000}}

test edge_glitches-2 {smaller spikes read smaller, the others stay} -body {
    edge_list [edge_record 5 2]
} -result {{75.0 sample 5.000} {100.0 track 4.000} {125.0 sample 12.000} {150.0 track 2.000} {175.0 sample 20.000}}

test edge_glitches-3 {a flat clock is an error} -body {
    lassign [edge_record 10 9] times clk out
    measure::edge_glitches $times [lrepeat [llength $times] 1.8] $out
} -returnCodes error -result {clock never switches}

test edge_glitches-4 {a record without a full phase on both sides of an edge is an error} -body {
    set clock {0.0 0.0 49.5e-9 0.0 50.5e-9 1.8 74.5e-9 1.8 75.5e-9 0.0 90e-9 0.0}
    set times [grid 90e-9 0.05e-9 $clock]
    measure::edge_glitches $times [pwl $clock $times] [lrepeat [llength $times] 1e-6]
} -returnCodes error -result {no clock edge has complete phases on both sides}

test edge_glitches-5 {unequal lists are an error} -body {
    lassign [edge_record 10 9] times clk out
    measure::edge_glitches $times $clk [lrange $out 1 end]
} -returnCodes error -match glob -result {* times but * values}

# sfdr

proc tones {count tones} {
    global pi
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend result $value
    }
    return $result
}

test sfdr-1 {a third harmonic at -50 dBc} -body {
    measure::sfdr_db [tones 64 [list 3 1.0 0.1 9 [expr {pow(10, -50 / 20.0)}] 0.7]] 3
} -match near -result {50.0 1e-6}

test sfdr-2 {the largest spur sets the figure} -body {
    measure::sfdr_db [tones 64 [list 3 1.0 0.1 9 [expr {pow(10, -50 / 20.0)}] 0.7 5 [expr {pow(10, -45 / 20.0)}] 1.1]] 3
} -match near -result {45.0 1e-6}

test sfdr-3 {a spur at the Nyquist bin counts at its own power} -body {
    set samples [tones 64 {3 1.0 0.1}]
    set index 0
    measure::sfdr_db [lmap value $samples {expr {$value + 0.01 * (([incr index] % 2) ? 1 : -1)}}] 3
} -match near -result {36.9897 1e-4}

test sfdr-4 {a bin above N/2-1 is an error} -body {
    measure::sfdr_db [tones 64 {3 1.0 0.1}] 32
} -returnCodes error -match glob -result {bin "32" lies outside*}

test sfdr-5 {no signal in the fundamental bin is an error} -body {
    measure::sfdr_db [lrepeat 64 0.0] 3
} -returnCodes error -result {no signal in bin 3}

test sfdr-6 {fewer than eight samples is an error} -body {
    measure::sfdr_db {1 0 -1 0 1 0 -1} 1
} -returnCodes error -match glob -result {only 7 samples*}

# phase margin

proc loop_response {gain poles} {
    set frequencies {}
    set real {}
    set imag {}
    for {set n 0} {$n <= 360} {incr n} {
        set f [expr {pow(10, 1 + $n / 40.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            set x [expr {$f / $pole}]
            set denominator [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $denominator}] [expr {($im - $re * $x) / $denominator}]] re im
        }
        lappend frequencies $f
        lappend real $re
        lappend imag $im
    }
    list $frequencies $real $imag
}

test phase_margin-1 {two-pole loop, 1000 with poles at 10 kHz and 5 MHz} -body {
    measure::phase_margin {*}[loop_response 1000 {1e4 5e6}]
} -match near -result {38.760 0.1}

test phase_margin-2 {two-pole loop, 1000 with poles at 10 kHz and 20 MHz} -body {
    measure::phase_margin {*}[loop_response 1000 {1e4 2e7}]
} -match near -result {65.593 0.1}

test phase_margin-3 {phase past -180 degrees is unwrapped to a negative margin} -body {
    measure::phase_margin {*}[loop_response 1000 {1e4 1e6 1e6}]
} -match near -result {-36.583 0.1}

test phase_margin-4 {a loop gain below one at the start is an error} -body {
    measure::phase_margin {*}[loop_response 0.5 {1e4 5e6}]
} -returnCodes error -match glob -result {*starts at or below one}

test phase_margin-5 {a loop gain that never falls below one is an error} -body {
    measure::phase_margin {*}[loop_response 1e12 {1e4}]
} -returnCodes error -match glob -result {*never falls below one}

test phase_margin-6 {a return ratio of the wrong sign is an error} -body {
    measure::phase_margin {*}[loop_response -1000 {1e4 5e6}]
} -returnCodes error -match glob -result {*check the loop's sign}

# noise estimate

set noise_inputs {G 1e-4 sh_wide 1e-8 sh_band 1e-10 sb_band 1e-16 out_track_band 1e-16 chold 1e-12 temp_c 26.85}

proc relative_match {expected actual} {
    foreach {name value} $expected {
        if {![dict exists $actual $name] || abs([dict get $actual $name] / $value - 1) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch relative relative_match

test snr_estimate-1 {hand-computed terms at 300 K} -body {
    measure::snr_estimate $noise_inputs
} -match relative -result {
    ktc 8.283894e-9
    sigma2_h 1.8283894e-8
    folded 4.5705164e-17
    inband 1e-18
    sb_band 1e-16
    n_hold 1.467051640e-16
    snr_hold_db 70.888271
    snr_sample_db 72.552725
}

test snr_estimate-2 {0 degrees C is a valid temperature} -body {
    format %.6e [dict get [measure::snr_estimate [dict replace $noise_inputs temp_c 0]] ktc]
} -result 7.542485e-09

foreach {name value pattern} {
    chold {} {no value for chold}
    sh_band 1e-10x {sh_band "1e-10x" is not a number}
    sb_band 0 {sb_band must be positive*}
    G -1e-4 {G must be positive*}
    temp_c -300 {*below absolute zero}
} {
    test snr_estimate-$name-$value "bad input $name $value" -body {
        if {$value eq ""} {
            measure::snr_estimate [dict remove $noise_inputs $name]
        } else {
            measure::snr_estimate [dict replace $noise_inputs $name $value]
        }
    } -returnCodes error -match glob -result $pattern
}

# worst

test worst-1 {max in both orders} -body {
    list [measure::worst {1 3 2} max] [measure::worst {3 1 2} max]
} -result {3 3}

test worst-2 {min in both orders} -body {
    list [measure::worst {-1 -3 2} min] [measure::worst {2 -3 -1} min]
} -result {-3 -3}

test worst-3 {abs keeps the sign, in both orders} -body {
    list [measure::worst {1 -4 3} abs] [measure::worst {-4 1 3} abs] [measure::worst {1 4 -3} abs]
} -result {-4 -4 4}

test worst-4 {an empty list is an error} -body {
    measure::worst {} max
} -returnCodes error -result {no values}

test worst-5 {an unknown mode is an error} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {mode must be*}

# post-processing scripts

set env(SIGNOFF_DIR) $scratch

proc sine_record {gain} {
    global pi scratch
    set count 72
    set clock [clock_breakpoints $count]
    set stop [expr {($count + 1) * 50e-9 + 12.5e-9}]
    set times [grid $stop 0.5e-9 [concat $clock [edge_points $count]]]
    set iin {}
    set iout {}
    set held 0.0
    set k 1
    foreach t $times {
        set x [expr {60e-6 * sin(2 * $pi * 1e6 * $t)}]
        lappend iin $x
        while {$k <= $count && $t >= [fall_time $k]} {
            set held [expr {$gain * 60e-6 * sin(2 * $pi * 1e6 * [fall_time $k]) + 3e-6}]
            incr k
        }
        if {$k > 1 && $t <= [rise_time $k]} {
            lappend iout $held
        } else {
            lappend iout [expr {$gain * $x + 3e-6}]
        }
    }
    write_columns [file join $scratch sine.dat] {time clk iin iout} $times [pwl $clock $times] $iin $iout
}

test post_sine-1 {a 2 % gain error over 40 samples} -body {
    sine_record 1.02
    lassign [run_post sine] code output
    list $code [format %.4f [figure $output err_pct]] [figure $output samples]
} -result {0 1.4142 40}

test post_sine-2 {an inverted output fails the error figure} -body {
    sine_record -1.0
    lassign [run_post sine] code output
    format %.1f [figure $output err_pct]
} -result 141.4

# the bias lines are the output scaled to volts by 1, 2, 3, 4 and 5 kohm
proc write_step {record} {
    global scratch
    lassign $record times clk input out
    write_columns [file join $scratch step.dat] {time clk input iout} $times $clk $input $out
    set lines {}
    foreach scale {1e3 2e3 3e3 4e3 5e3} {
        lappend lines [lmap value $out {expr {$scale * $value}}]
    }
    write_columns [file join $scratch lines.dat] {time tail_gate vcasn vcasp mirror_gate casc} $times {*}$lines
}

proc step_figures {record names} {
    write_step $record
    lassign [run_post step] code output
    if {$code} {
        return [list $code $output]
    }
    list $code {*}[lmap name $names {format %.2f [figure $output $name]}]
}

test post_step-1 {slower falling steps} -body {
    step_figures [bench_record {2e-9 2.5e-9}] {acq_ns acq_rise_ns acq_fall_ns}
} -result {0 13.25 10.60 13.25}

test post_step-2 {slower rising steps} -body {
    step_figures [bench_record {2.5e-9 2e-9}] {acq_ns acq_rise_ns acq_fall_ns}
} -result {0 13.25 13.25 10.60}

test post_step-3 {a slow tail counts against the settled value} -body {
    step_figures [bench_record {2e-9 2e-9} 0.003] {acq_ns acq_rise_ns acq_fall_ns}
} -result {0 12.42 12.42 12.42}

set memory_names {memory_tail_gate_mv memory_vcasn_mv memory_vcasp_mv memory_mirror_gate_mv memory_casc_mv}

test post_step-memory-1 {each line's memory, the rising step's the larger} -body {
    step_figures [bench_record {2e-9 2e-9} {0.003 0.001}] $memory_names
} -result {0 -0.36 -0.72 -1.08 -1.44 -1.80}

test post_step-memory-2 {each line's memory, the falling step's the larger} -body {
    step_figures [bench_record {2e-9 2e-9} {0.001 0.003}] $memory_names
} -result {0 0.36 0.72 1.08 1.44 1.80}

test post_step-memory-3 {a record without the bias lines fails} -body {
    write_step [bench_record {2e-9 2e-9}]
    file delete [file join $scratch lines.dat]
    run_post step
} -match glob -result {1 {step: *lines.dat: no such file}}

test post_step-memory-4 {bias lines on other time points fail} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    write_step [list $times $clk $input $out]
    set shifted [lmap t $times {expr {$t + 1e-12}}]
    write_columns [file join $scratch lines.dat] {time tail_gate vcasn vcasp mirror_gate casc} $shifted $out $out $out $out $out
    run_post step
} -match glob -result {1 {step: *different time points}}

test post_step-4 {steps in one direction only fail} -body {
    write_step [held_step_record {-60e-6 60e-6} {2} {2e-9} 0.0 45]
    run_post step
} -match glob -result {1 {step: *both directions}}

set edge_names {hold_err_pct hold_err_rise_pct hold_err_fall_pct glitch_ua glitch_track_ua glitch_sample_ua}

test post_step-5 {hold errors and glitches, the sampling glitch the larger} -body {
    step_figures [held_step_record {-60e-6 60e-6 -60e-6} {2 23} {2e-9 2e-9} 0.0 45 \
        -pedestals {1e-6 0.0} -spikes {20e-6 9e-6}] $edge_names
} -result {0 0.83 0.83 0.00 20.00 9.00 20.00}

test post_step-6 {hold errors and glitches, the track glitch the larger} -body {
    step_figures [held_step_record {-60e-6 60e-6 -60e-6} {2 23} {2e-9 2e-9} 0.0 45 \
        -pedestals {1e-6 0.0} -spikes {5e-6 25e-6}] $edge_names
} -result {0 0.83 0.83 0.00 25.00 25.00 5.00}

test post_step-7 {the falling step's larger hold error sets the figure} -body {
    step_figures [held_step_record {-60e-6 60e-6 -60e-6} {2 23} {2e-9 2e-9} 0.0 45 \
        -pedestals {1e-6 3e-6} -spikes {20e-6 9e-6}] $edge_names
} -result {0 -2.50 0.83 -2.50 20.00 9.00 20.00}

test post_step-8 {a record without the input fails with one line and no figures} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    write_columns [file join $scratch step.dat] {time clk iout} $times $clk $out
    run_post step
} -match glob -result {1 {step: *no column input*}}

test post_step-9 {a record that ends before the falling step's settled value fails} -body {
    lassign [bench_record {2e-9 2e-9}] times clk input out
    set stop [lsearch -real -sorted -bisect $times 2.1e-6]
    write_columns [file join $scratch step.dat] {time clk input iout} \
        [lrange $times 0 $stop] [lrange $clk 0 $stop] [lrange $input 0 $stop] [lrange $out 0 $stop]
    run_post step
} -match glob -result {1 {step: *held for 8.895e-07 s*}}

test post_sfdr-1 {held samples with a -50 dBc third harmonic} -body {
    set count 100
    set clock [clock_breakpoints $count]
    set stop [expr {($count + 1) * 50e-9 + 12.5e-9}]
    set times [grid $stop 1e-9 [concat $clock [edge_points $count]]]
    set tone [expr {20e6 * 3 / 64.0}]
    set third [expr {pow(10, -50 / 20.0)}]
    set iout {}
    set k 1
    set held 0.0
    foreach t $times {
        while {$k <= $count && $t >= [fall_time $k]} {
            set phase [expr {2 * $pi * $tone * [fall_time $k]}]
            set held [expr {30e-6 * (sin($phase) + $third * sin(3 * $phase + 0.4))}]
            incr k
        }
        lappend iout $held
    }
    write_columns [file join $scratch sfdr.dat] {time clk iout} $times [pwl $clock $times] $iout
    lassign [run_post sfdr] code output
    list $code [format %.3f [figure $output sfdr_db]]
} -result {0 50.000}

test post_noise-1 {figures from a noise file with an extra name} -body {
    set channel [open [file join $scratch noise.dat] w]
    foreach {name value} $noise_inputs {
        puts $channel "$name $value"
    }
    puts $channel "vdd 1.8"
    puts $channel "held_signal 1.0412"
    puts $channel "hold_signal_v 1.0421"
    close $channel
    lassign [run_post noise] code output
    list $code [figure $output ktc_v2] [figure $output snr_hold_db] [figure $output snr_sample_db]
} -result {0 8.28389e-09 70.8883 72.5527}

test pinned-1 {a hold node at its tracked voltage passes} -body {
    format %.4f [measure::check_pinned {held_signal 1.0412 hold_signal_v 1.0421} 0.005]
} -result 0.0009

test pinned-2 {a hold node 10 mV above fails} -body {
    measure::check_pinned {held_signal 1.0412 hold_signal_v 1.0512} 0.005
} -returnCodes error -result {the hold node sits 10 mV off its tracked voltage in hold}

test pinned-3 {a hold node 10 mV below fails} -body {
    measure::check_pinned {hold_signal_v 1.0312 held_signal 1.0412} 0.005
} -returnCodes error -result {the hold node sits -10 mV off its tracked voltage in hold}

test pinned-4 {a missing tracked voltage fails} -body {
    measure::check_pinned {hold_signal_v 1.0412} 0.005
} -returnCodes error -result {no value for held_signal}

test pinned-5 {a garbled hold voltage fails} -body {
    measure::check_pinned {held_signal 1.0412 hold_signal_v 1.04x} 0.005
} -returnCodes error -result {hold_signal_v "1.04x" is not a number}

foreach name {noise_no_chold noise_garbled} {
    test post_noise-$name "$name fails without figures" -body {
        file copy -force [file join $cases $name.dat] [file join $scratch noise.dat]
        lassign [run_post noise] code output
        list $code [regexp -line {^\S+ = } $output] [llength [split [string trim $output] \n]]
    } -result {1 0 1}
}

proc loop_files {track hold {replica_track {1e4 2e7}} {replica_hold {1e4 2e7}} {mirror {}}} {
    global scratch
    foreach name {loop_track loop_hold replica_track replica_hold} \
            poles [list $track $hold $replica_track $replica_hold] {
        lassign [loop_response 1000 $poles] frequencies real imag
        write_columns [file join $scratch $name.dat] {frequency re im} $frequencies $real $imag
    }
    foreach state {hold negative zero positive} {
        set poles {1e4 2e7}
        if {[dict exists $mirror $state]} {
            set poles [dict get $mirror $state]
        }
        lassign [loop_response 1000 $poles] frequencies real imag
        write_columns [file join $scratch mirror_$state.dat] {frequency re im} $frequencies $real $imag
    }
}

proc mirror_figures {output} {
    set result {}
    foreach name {pm_mirror_hold_deg pm_mirror_negative_deg pm_mirror_zero_deg pm_mirror_positive_deg mirror_pm_deg pm_deg} {
        lappend result [format %.1f [figure $output $name]]
    }
    return $result
}

proc loop_figures {output} {
    set result {}
    foreach name {pm_signal_track_deg pm_signal_hold_deg pm_replica_track_deg pm_replica_hold_deg pm_deg} {
        lappend result [format %.1f [figure $output $name]]
    }
    return $result
}

test post_loop-1 {the smallest margin is the signal hold loop's} -body {
    loop_files {1e4 2e7} {1e4 5e6}
    lassign [run_post loop] code output
    list $code {*}[loop_figures $output]
} -result {0 65.6 38.8 65.6 65.6 38.8}

test post_loop-2 {the smallest margin is the signal track loop's} -body {
    loop_files {1e4 5e6} {1e4 2e7}
    lassign [run_post loop] code output
    list $code {*}[loop_figures $output]
} -result {0 38.8 65.6 65.6 65.6 38.8}

test post_loop-4 {the smallest margin is the replica hold loop's} -body {
    loop_files {1e4 2e7} {1e4 2e7} {1e4 2e7} {1e4 5e6}
    lassign [run_post loop] code output
    list $code {*}[loop_figures $output]
} -result {0 65.6 65.6 65.6 38.8 38.8}

test post_loop-5 {the smallest margin is the replica track loop's} -body {
    loop_files {1e4 2e7} {1e4 2e7} {1e4 5e6} {1e4 2e7}
    lassign [run_post loop] code output
    list $code {*}[loop_figures $output]
} -result {0 65.6 65.6 38.8 65.6 38.8}

test post_loop-3 {a missing file fails with one line and no figures} -body {
    file delete [file join $scratch loop_hold.dat]
    run_post loop
} -match glob -result {1 {loop: *loop_hold.dat: no such file}}

test post_loop-6 {a missing replica file fails too} -body {
    loop_files {1e4 2e7} {1e4 2e7}
    file delete [file join $scratch replica_hold.dat]
    run_post loop
} -match glob -result {1 {loop: *replica_hold.dat: no such file}}

test post_loop-7 {the mirror's worst margin is its positive run, and pm_deg stays the converters'} -body {
    loop_files {1e4 2e7} {1e4 2e7} {1e4 2e7} {1e4 2e7} {positive {1e4 5e6}}
    lassign [run_post loop] code output
    list $code {*}[mirror_figures $output]
} -result {0 65.6 65.6 65.6 38.8 38.8 65.6}

test post_loop-8 {the mirror's worst margin is its hold run} -body {
    loop_files {1e4 2e7} {1e4 2e7} {1e4 2e7} {1e4 2e7} {hold {1e4 5e6} positive {1e4 1e7}}
    lassign [run_post loop] code output
    list $code {*}[mirror_figures $output]
} -result {0 38.8 65.6 65.6 51.9 38.8 65.6}

test post_loop-9 {a missing mirror file fails} -body {
    loop_files {1e4 2e7} {1e4 2e7}
    file delete [file join $scratch mirror_negative.dat]
    run_post loop
} -match glob -result {1 {loop: *mirror_negative.dat: no such file}}

test post_loop-10 {a garbled mirror file fails} -body {
    loop_files {1e4 2e7} {1e4 2e7}
    set channel [open [file join $scratch mirror_zero.dat] w]
    puts $channel "frequency re im\n1e3 x 0"
    close $channel
    lassign [run_post loop] code output
    list $code [regexp -line {^\S+ = } $output]
} -result {1 0}

test post_missing-1 {an unset SIGNOFF_DIR fails} -body {
    unset env(SIGNOFF_DIR)
    run_post sine
} -cleanup {
    set env(SIGNOFF_DIR) $scratch
} -result {1 {sine: SIGNOFF_DIR is not set}}

file delete -force $scratch
cleanupTests
