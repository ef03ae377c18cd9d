source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

namespace eval step {}

# track phase that acquires each large step, as {start end step settled acquisition},
# with the tolerance and settled value of the step bench's post
proc step::windows {times clk input iout tolerance} {
    foreach level [measure::track_levels $times $clk $iout 1e-9] {
        lassign $level start end
        set ends($start) $end
    }
    set result {}
    foreach entry [measure::settling $times $clk $input $iout $tolerance] {
        lassign $entry start step acquisition settled
        lappend result [list $start $ends($start) $step $settled $acquisition]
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

    set wave {}
    foreach t $times c $clk i $iout {
        lappend wave [list [expr {1e9 * $t}] $c [expr {1e6 * $i}]]
    }

    set sets [list wave $wave]
    set shades {}
    set lines {}
    set curves {}
    set index 0
    foreach window $windows {
        lassign $window start end step settled acquisition
        incr index
        set start_ns [expr {1e9 * $start}]
        set acquisition_ns [expr {1e9 * $acquisition}]
        set name [expr {$step > 0 ? "rising" : "falling"}]
        set colour [expr {$step > 0 ? "#9400d3" : "#009e73"}]

        set rows {}
        foreach t $times i $iout {
            if {$t >= $start && $t <= $end} {
                lappend rows [list [expr {1e9 * ($t - $start)}] [expr {100.0 * ($i - $settled) / $step}]]
            }
        }
        lappend sets settling$index $rows

        append shades [format "set object %d rect from %g, graph 0 to %g, graph 1 fc '%s' fs transparent solid 0.2 noborder behind\n" \
            $index $start_ns [expr {$start_ns + $acquisition_ns}] $colour]
        append lines [format "set arrow %d from %g, graph 0 to %g, graph 1 nohead dt 2 lc '%s'\n" \
            $index $acquisition_ns $acquisition_ns $colour]
        lappend curves [format "'@settling%d@' using 1:2 with lines lw 1.5 lc '%s' title '%s step, %.1f ns'" \
            $index $colour $name $acquisition_ns]
    }
    set band [expr {100.0 * $tolerance}]

    gnuplot::draw $png_path [format {
set multiplot layout 1,2
set grid

%1$s
set title 'output and clock, acquisition shaded'
set xlabel 'time (ns)'
set xrange [100:410]
set ylabel 'output (uA)'
set yrange [-80:80]
set ytics 20 nomirror
set y2label 'clock (V)'
set y2range [-0.2:4]
set y2tics 0, 0.9, 1.8
set key off
plot '@wave@' using 1:3 with lines lw 1 lc 'black', \
     '@wave@' using 1:2 axes x1y2 with lines lw 1 lc 'gray60'

unset object
%4$s
set title sprintf('settling into the %%g %%%% band', %2$g)
set xlabel 'time from the track edge (ns)'
set xrange [0:25]
set ylabel 'output - settled value (%% of step)'
set yrange [-2:2]
set ytics 0.5 mirror
unset y2label
unset y2tics
set key top left opaque
plot %2$g with lines dt 2 lc 'gray40' notitle, -%2$g with lines dt 2 lc 'gray40' notitle, \
     %3$s
unset multiplot} $shades $band [join $curves ", \\\n     "] $lines] $sets
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gnuplot::main "plot_step.tcl STEP.dat OUT.png" 2 {
        step::plot {*}$argv
    }
}
