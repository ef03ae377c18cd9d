package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-startup-[pid]]
file mkdir $scratch

customMatch near near_match
proc near_match {expected actual} {
    lassign $expected value tolerance
    if {[llength $actual] != 1 || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance}]
}

# held samples k = 0..count-1, input alternating +-30 uA, offset drifting
proc alternating {count gain} {
    set edges {}
    set inputs {}
    set outputs {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {$k % 2 ? -30e-6 : 30e-6}]
        lappend edges [expr {25e-9 + 50e-9 * $k}]
        lappend inputs $input
        lappend outputs [expr {$gain * $input + 2e-6 + 4e-8 * $k}]
    }
    return [list $edges $inputs $outputs]
}

proc gains_only {gains} {
    set result {}
    foreach pair $gains {
        lappend result [format %.6f [lindex $pair 1]]
    }
    return [lsort -unique $result]
}

# gain approaching final as 1 - depth exp(-t / tau), one value each 50 ns
proc approach {final depth tau stop} {
    set result {}
    for {set t 50e-9} {$t <= $stop} {set t [expr {$t + 50e-9}]} {
        lappend result [list $t [expr {$final * (1 - $depth * exp(-$t / $tau))}]]
    }
    return $result
}

# flat gain with a single excursion at each of the given sample indices
proc excursions {count places} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set value 0.95
        foreach {index size} $places {
            if {$k == $index} {
                set value [expr {0.95 * (1 + $size)}]
            }
        }
        lappend result [list [expr {50e-9 * ($k + 1)}] $value]
    }
    return $result
}

# sample gains

test sample_gains-1 {known gain under a drifting offset} -body {
    gains_only [measure::sample_gains {*}[alternating 12 0.93]]
} -result 0.930000

test sample_gains-2 {an inverted output reads a negative gain} -body {
    gains_only [measure::sample_gains {*}[alternating 12 -0.93]]
} -result -0.930000

test sample_gains-3 {one gain for each sample with two neighbours, at its edge} -body {
    set gains [measure::sample_gains {*}[alternating 5 1.0]]
    list [llength $gains] [format %.1f [expr {1e9 * [lindex $gains 0 0]}]]
} -result {3 75.0}

test sample_gains-4 {an input that does not alternate fails} -body {
    lassign [alternating 6 1.0] edges inputs outputs
    measure::sample_gains $edges {30e-6 30e-6 30e-6 30e-6 30e-6 30e-6} $outputs
} -returnCodes error -match glob -result {the input does not alternate*}

test sample_gains-5 {a garbled sample fails} -body {
    lassign [alternating 6 1.0] edges inputs outputs
    measure::sample_gains $edges $inputs [lreplace $outputs 2 2 1.0e-5x]
} -returnCodes error -match glob -result {*is not a number}

test sample_gains-6 {two samples are too few} -body {
    measure::sample_gains {1e-9 2e-9} {30e-6 -30e-6} {30e-6 -30e-6}
} -returnCodes error -match glob -result {only 2 points*}

test sample_gains-7 {a zero input fails} -body {
    measure::sample_gains {1e-9 2e-9 3e-9} {0 0 0} {1e-6 1e-6 1e-6}
} -returnCodes error -match glob -result {the input is zero*}

# running median

test running_median-1 {known medians at the time of the last value, in either order} -body {
    list [measure::running_median {{1 1.0} {2 5.0} {3 3.0} {4 4.0} {5 2.0}} 3] \
        [measure::running_median {{1 5.0} {2 1.0} {3 3.0} {4 2.0} {5 4.0}} 3]
} -result {{{3 3.0} {4 4.0} {5 3.0}} {{3 3.0} {4 2.0} {5 3.0}}}

test running_median-2 {an even window takes the mean of the middle two} -body {
    measure::running_median {{1 1.0} {2 4.0} {3 2.0} {4 8.0}} 4
} -result {{4 3.0}}

test running_median-3 {one wrong held sample is passed over by a window of seven} -body {
    lassign [alternating 16 0.93] edges inputs outputs
    lset outputs 7 [expr {[lindex $outputs 7] + 1e-7}]
    gains_only [measure::running_median [measure::sample_gains $edges $inputs $outputs] 7]
} -result 0.930000

test running_median-4 {a window longer than the series fails} -body {
    measure::running_median {{1 1.0} {2 2.0}} 3
} -returnCodes error -match glob -result {2 values, fewer than*}

test running_median-5 {a garbled value fails} -body {
    measure::running_median {{1 1.0} {2 abc} {3 1.0}} 2
} -returnCodes error -match glob -result {*is not a time and a value}

# settling time

test settle_time-1 {exponential approach, tau 0.4 us from half the gain} -body {
    lassign [measure::settle_time [approach 0.95 0.5 0.4e-6 8e-6] 0.001 20] settle final
    expr {1e6 * $settle}
} -match near -result {2.486 0.05}

test settle_time-2 {tau 0.8 us takes twice as long} -body {
    lassign [measure::settle_time [approach 0.95 0.5 0.8e-6 12e-6] 0.001 20] settle final
    expr {1e6 * $settle}
} -match near -result {4.972 0.05}

test settle_time-3 {the final gain is the mean of the window} -body {
    lassign [measure::settle_time [approach 0.95 0.5 0.4e-6 8e-6] 0.001 20] settle final
    format %.5f $final
} -result 0.95000

test settle_time-4 {a large early and a small late excursion: the late one sets the time} -body {
    lindex [measure::settle_time [excursions 100 {10 0.05 40 0.002}] 0.001 20] 0
} -match near -result {2.1e-6 1e-12}

test settle_time-5 {a small early and a large late excursion: the late one sets the time} -body {
    lindex [measure::settle_time [excursions 100 {10 0.002 40 0.05}] 0.001 20] 0
} -match near -result {2.1e-6 1e-12}

test settle_time-6 {an excursion of either sign counts} -body {
    lindex [measure::settle_time [excursions 100 {40 -0.002}] 0.001 20] 0
} -match near -result {2.1e-6 1e-12}

test settle_time-7 {an excursion inside the band does not count} -body {
    lindex [measure::settle_time [excursions 100 {40 0.0008}] 0.001 20] 0
} -match near -result {5e-8 1e-12}

test settle_time-8 {a gain still moving at the end of the record fails} -body {
    measure::settle_time [approach 0.95 0.5 2e-6 8e-6] 0.001 20
} -returnCodes error -match glob -result {the gain still moves*}

test settle_time-9 {times that do not ascend fail} -body {
    measure::settle_time [concat {{2e-6 0.95} {1e-6 0.95}} [excursions 30 {}]] 0.001 20
} -returnCodes error -match glob -result {gain times do not ascend*}

test settle_time-10 {a series no longer than the final window fails} -body {
    measure::settle_time [excursions 20 {}] 0.001 20
} -returnCodes error -match glob -result {20 gains, more than*}

test settle_time-11 {a zero tolerance fails} -body {
    measure::settle_time [excursions 40 {}] 0 20
} -returnCodes error -match glob -result {tolerance must be positive*}

# post script

set env(SIGNOFF_DIR) $scratch

proc run_post {} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches post startup.tcl] 2>@1} output options]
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

# clock high for the first 25 ns of each 50 ns period, input alternating each
# period just after the sampling edge, held output gain 0.95 (1 - 0.5 exp(-t / tau))
proc startup_record {tau periods} {
    global scratch
    set channel [open [file join $scratch startup.dat] w]
    puts $channel " time  clk  iin  iout"
    set held 0.0
    for {set k 0} {$k < $periods} {incr k} {
        set start [expr {50e-9 * $k}]
        set level [expr {$k % 2 ? 30e-6 : -30e-6}]
        set sample [expr {$start + 25e-9}]
        set gain [expr {0.95 * (1 - 0.5 * exp(-$sample / $tau))}]
        foreach offset {0 0.5e-9 12e-9 24.5e-9 25.5e-9 30e-9 40e-9 49e-9} {
            set t [expr {$start + $offset}]
            set clk [expr {$offset < 0.5e-9 ? 0.9 : ($offset < 25e-9 ? 1.8 : 0.0)}]
            if {$offset > 0 && $offset < 25e-9} {
                set out [expr {$gain * $level + 1e-6}]
            } else {
                set out $held
            }
            if {$offset == 25.5e-9} {
                set held [expr {$gain * $level + 1e-6}]
                set out $held
            }
            set input [expr {$offset < 27e-9 ? $level : -$level}]
            puts $channel [format " %.12e  %.6e  %.6e  %.12e" $t $clk $input $out]
        }
    }
    close $channel
}

test post_startup-1 {tau 0.4 us from half the gain: 2.49 us, and three samples of the median's lag} -body {
    startup_record 0.4e-6 160
    lassign [run_post] code output
    list $code [format %.2f [figure $output settle_us]] [format %.4f [figure $output final_gain]]
} -result {0 2.67 0.9500}

test post_startup-2 {the figure follows tau} -body {
    startup_record 0.2e-6 160
    lassign [run_post] code output
    figure $output settle_us
} -match near -result {1.425 0.05}

test post_startup-3 {a missing record fails} -body {
    file delete [file join $scratch startup.dat]
    lassign [run_post] code output
    list $code [string match "startup: *" $output]
} -result {1 1}

test post_startup-4 {a garbled record fails} -body {
    set channel [open [file join $scratch startup.dat] w]
    puts $channel " time  clk  iin  iout\n 0  1.8  3e-5  abc"
    close $channel
    lassign [run_post] code output
    list $code [string match "startup: *" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
