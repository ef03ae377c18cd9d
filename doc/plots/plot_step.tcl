source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

namespace eval step {}

# track phase that acquires each large step, as {start end step settled
# acquisition lead}, with the tolerance and settled value of the step bench's
# post; lead is the time from the input's mid-range crossing to the track start
proc step::windows {times clk input iout tolerance} {
    foreach level [measure::track_levels $times $clk $iout 1e-9] {
        lassign $level start end
        set ends($start) $end
    }
    foreach entry [measure::input_steps $times $clk $input 1e-9 1e-6] {
        lassign $entry change before start
        set leads($start) [expr {$start - $change}]
    }
    set result {}
    foreach entry [measure::settling $times $clk $input $iout $tolerance] {
        lassign $entry start step acquisition settled
        lappend result [list $start $ends($start) $step $settled $acquisition $leads($start)]
    }
    return $result
}

# end-of-track value of each track phase in the hold after a step, as
# {time_from_start error_pct}, against the settled value at the new input
proc step::tail {times clk iout window} {
    lassign $window start end step settled
    set result {}
    foreach level [measure::track_levels $times $clk $iout 1e-9] {
        lassign $level track_start track_end value
        if {$track_start >= $start && $track_start < $start + 1e-6} {
            lappend result [list [expr {1e9 * ($track_end - $start)}] [expr {100.0 * ($value - $settled) / $step}]]
        }
    }
    return $result
}

proc step::plot {data_path png_path} {
    set tolerance 0.005
    set data [measure::read_columns $data_path {time clk input iout}]
    set times [dict get $data time]
    set clk [dict get $data clk]
    set iout [dict get $data iout]
    set windows [windows $times $clk [dict get $data input] $iout $tolerance]

    set sets {}
    set shades {}
    set lines {}
    set curves {}
    set tails {}
    set index 0
    foreach window $windows {
        lassign $window start end step settled acquisition lead
        incr index
        set acquisition_ns [expr {1e9 * $acquisition}]
        set name [format "%s, %.1f ns ahead" [expr {$step > 0 ? "rising" : "falling"}] [expr {1e9 * $lead}]]
        set colour [expr {$step > 0 ? "#9400d3" : "#009e73"}]
        set dash [expr {$lead < 5e-9 ? 1 : 3}]

        set rows {}
        foreach t $times i $iout {
            if {$t >= $start && $t <= $end} {
                lappend rows [list [expr {1e9 * ($t - $start)}] [expr {100.0 * ($i - $settled) / $step}]]
            }
        }
        lappend sets settling$index $rows tail$index [tail $times $clk $iout $window]

        append lines [format "set arrow %d from %g, graph 0 to %g, graph 1 nohead dt 2 lc '%s'\n" \
            $index $acquisition_ns $acquisition_ns $colour]
        lappend curves [format "'@settling%d@' using 1:2 with lines lw 1.5 dt %d lc '%s' title '%s, %.1f ns'" \
            $index $dash $colour $name $acquisition_ns]
        lappend tails [format "'@tail%d@' using 1:2 with linespoints pt 7 ps 0.5 lw 1 dt %d lc '%s' title '%s'" \
            $index $dash $colour $name]
    }
    set band [expr {100.0 * $tolerance}]

    gnuplot::draw $png_path [format {
set multiplot layout 1,2
set grid

set title 'end of each track phase after the step'
set xlabel 'time from the step''s track edge (ns)'
set xrange [0:1000]
set ylabel 'output - settled value (%% of step)'
set yrange [-1:1]
set ytics 0.25 nomirror
set key top right opaque
plot %2$g with lines dt 2 lc 'gray40' notitle, -%2$g with lines dt 2 lc 'gray40' notitle, \
     %4$s

%1$s
set title sprintf('settling into the %%g %%%% band', %2$g)
set xlabel 'time from the track edge (ns)'
set xrange [0:25]
set yrange [-2:2]
set ytics 0.5 mirror
set key top left opaque
plot %2$g with lines dt 2 lc 'gray40' notitle, -%2$g with lines dt 2 lc 'gray40' notitle, \
     %3$s
unset multiplot} $lines $band [join $curves ", \\\n     "] [join $tails ", \\\n     "]] $sets
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gnuplot::main "plot_step.tcl STEP.dat OUT.png" 2 {
        step::plot {*}$argv
    }
}
