package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set plots [file join $root doc plots]
foreach name {plot_transfer plot_step plot_trim} {
    source [file join $plots $name.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-plots-[pid]]
file mkdir $scratch

proc rounded {values} {
    lmap value $values {format %.1f $value}
}

# 50 ns clock on a 0.05 ns grid, tracking (high) from k*50 ns to k*50+25 ns
proc clock_record {stop} {
    set times {}
    set clk {}
    for {set n 0} {$n * 0.05e-9 <= $stop} {incr n} {
        set t [expr {$n * 0.05e-9}]
        set phase [expr {fmod($t, 50e-9)}]
        lappend times $t
        lappend clk [expr {$t >= 50e-9 && $phase < 25e-9 ? 1.8 : 0.0}]
    }
    return [list $times $clk]
}

# input ramp of 1 uA/ns, output tracking it and holding it 1 uA high
proc ramp_record {} {
    lassign [clock_record 210e-9] times clk
    set iin {}
    set iout {}
    set held 0.0
    foreach t $times c $clk {
        set input [expr {1e3 * $t}]
        lappend iin $input
        if {$c > 0} {
            set held [expr {$input + 1e-6}]
            lappend iout $input
        } else {
            lappend iout $held
        }
    }
    return [dict create time $times clk $clk iin $iin iout $iout]
}

# -60 uA settled, then steps to +60 uA at 135 ns and back at 1185 ns unless
# placed elsewhere in the same hold phases, with a 2 ns time constant in the
# track phases. In the first track phase after each step the output falls
# short by memory times the step.
proc step_record {{memory 0.0} {rise 135e-9} {fall 1185e-9}} {
    lassign [clock_record 2240e-9] times clk
    set input {}
    set out {}
    set level -60e-6
    set start $level
    set begin -1.0
    foreach t $times c $clk {
        set target [expr {$t >= $rise && $t < $fall ? 60e-6 : -60e-6}]
        lappend input $target
        if {$c > 0} {
            set edge [expr {$t - fmod($t, 50e-9)}]
            if {$edge > $begin} {
                set begin $edge
                set start $level
            }
            set goal $target
            if {abs($begin - 150e-9) < 1e-12 || abs($begin - 1200e-9) < 1e-12} {
                set goal [expr {$target - $memory * 2.0 * $target}]
            }
            set level [expr {$goal + ($start - $goal) * exp(-($t - $begin) / 2e-9)}]
        }
        lappend out $level
    }
    return [list $times $clk $input $out]
}

proc run_plot {name args} {
    global plots
    set status [catch {exec [info nameofexecutable] [file join $plots $name.tcl] {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc sample {folder index text} {
    set path [file join $folder spec trim typical_sample_$index]
    file mkdir $path
    files::write_text [file join $path command.log] $text
}

proc trim_figures {gain offset} {
    set text "trim.tcl gain\ngain_code = 30\n"
    foreach end {1v7_0c 1v7_85c 1v9_0c 1v9_85c} {
        append text "gain_err_pct_$end = $gain\noffset_ua_$end = $offset\n"
    }
    return $text
}

# transfer

test transfer-1 {input at the falling edge, output late in the hold phase} -body {
    lmap pair [transfer::pairs [ramp_record] 0 3] {
        lassign $pair edge input output
        rounded [list [expr {1e9 * $edge}] [expr {1e6 * $input}] [expr {1e6 * ($output - $input)}]]
    }
} -result {{75.0 75.0 1.0} {125.0 125.0 1.0} {175.0 175.0 1.0}}

test transfer-2 {a rising input reads 1} -body {
    transfer::slope [ramp_record] 75e-9
} -result 1

test transfer-3 {fewer hold phases than asked for is an error} -body {
    transfer::pairs [ramp_record] 0 10
} -returnCodes error -match glob -result {3 complete hold phases*}

# step

test step-1 {band and acquisition of both steps in the track phase after each} -body {
    lmap window [step::windows {*}[step_record] 0.005] {
        lassign $window start end step settled acquisition lead
        rounded [list [expr {1e9 * $start}] [expr {1e9 * $end}] [expr {1e6 * $step}] \
            [expr {1e6 * $settled}] [expr {1e9 * $acquisition}] [expr {1e9 * $lead}]]
    }
} -result {{150.0 175.0 120.0 60.0 10.6 15.0} {1200.0 1225.0 -120.0 -60.0 10.6 15.0}}

test step-lead-1 {each step's lead on the track start, a late rising step and an early falling one} -body {
    lmap window [step::windows {*}[step_record 0.0 149.5e-9 1176e-9] 0.005] {
        lassign $window start end step settled acquisition lead
        rounded [list [expr {1e9 * $start}] [expr {1e6 * $step}] [expr {1e9 * $lead}]]
    }
} -result {{150.0 120.0 0.5} {1200.0 -120.0 24.0}}

test step-3 {end-of-track error after each step, its memory first, in % of the step} -body {
    lassign [step_record 0.004] times clk input out
    lmap window [step::windows $times $clk $input $out 0.005] {
        set points [step::tail $times $clk $out $window]
        list [llength $points] {*}[lmap point [lrange $points 0 1] {rounded $point}]
    }
} -result {{20 {25.0 -0.4} {75.0 -0.0}} {20 {25.0 -0.4} {75.0 -0.0}}}

test step-2 {a flat output is an error} -body {
    lassign [step_record] times clk input
    step::windows $times $clk $input [lrepeat [llength $times] 1e-6] 0.005
} -returnCodes error -result {the output does not follow the input step at 1.34975e-7}

# trim

test trim-1 {figures in sample order, dictionary sorted} -setup {
    set folder [file join $scratch good]
    sample $folder 1 [trim_figures 0.1 -0.2]
    sample $folder 10 [trim_figures 0.6 1.6]
    sample $folder 2 [trim_figures -0.3 0.4]
} -body {
    set names {}
    foreach end {1v7_0c 1v7_85c 1v9_0c 1v9_85c} {
        lappend names gain_err_pct_$end offset_ua_$end
    }
    set samples [trimmed::samples $folder $names]
    list [dict get $samples gain_err_pct_1v9_85c] [dict get $samples offset_ua_1v7_0c] \
        [trimmed::outside $samples gain_err_pct 0.5] [trimmed::outside $samples offset_ua 1.5]
} -result {{0.1 -0.3 0.6} {-0.2 0.4 1.6} 1 1}

# exit codes

test exit-1 {no arguments print the usage} -body {
    run_plot plot_step
} -match glob -result {2 {usage: plot_step.tcl *}}

test exit-2 {a missing record fails} -body {
    run_plot plot_transfer [file join $scratch none.dat] [file join $scratch out.png]
} -match glob -result {1 {*none.dat: no such file}}

test exit-3 {a garbled record fails} -body {
    run_plot plot_step [file join $cases step_garbled.dat] [file join $scratch out.png]
} -match glob -result {1 {*line 3: "1.2O00000000e-06" is not a number}}

test exit-4 {a record without iin fails} -body {
    run_plot plot_transfer [file join $cases wrdata.dat] [file join $scratch out.png]
} -match glob -result {1 {*no column *}}

test exit-5 {a missing mismatch folder fails} -body {
    run_plot plot_trim [file join $scratch none] [file join $scratch out.png]
} -match glob -result {1 {*none: no such folder}}

test exit-6 {a sample without an end's offset fails} -setup {
    set folder [file join $scratch short]
    sample $folder 1 [trim_figures 0.1 -0.2]
    sample $folder 2 [string map {offset_ua_1v9_0c other} [trim_figures 0.1 -0.2]]
} -body {
    run_plot plot_trim $folder [file join $scratch out.png]
} -match glob -result {1 {*typical_sample_2/command.log: no offset_ua_1v9_0c}}

test exit-7 {a sample log without figures fails} -setup {
    set folder [file join $scratch empty]
    sample $folder 1 [trim_figures 0.1 -0.2]
    sample $folder 2 ""
} -body {
    run_plot plot_trim $folder [file join $scratch out.png]
} -match glob -result {1 {*typical_sample_2/command.log: no figures}}

test exit-8 {a mismatch run draws a picture} -setup {
    set folder [file join $scratch drawn]
    sample $folder 1 [trim_figures 0.1 -0.2]
    sample $folder 2 [trim_figures 0.3 0.4]
} -body {
    list [run_plot plot_trim $folder [file join $scratch trim.png]] [expr {[file size [file join $scratch trim.png]] > 0}]
} -result {{0 {}} 1}

file delete -force $scratch
cleanupTests
