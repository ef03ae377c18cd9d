source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

namespace eval transfer {
    variable full_scale 60e-6
}

# held output of each hold phase against the input at its falling clock edge,
# as {edge input output} in s and A, paired as the sine bench's post pairs them
proc transfer::pairs {data from count} {
    set times [dict get $data time]
    set result {}
    foreach sample [measure::held_samples $times [dict get $data clk] [dict get $data iout] -from $from -count $count] {
        lassign $sample edge value
        lappend result [list $edge [measure::value_at $times [dict get $data iin] $edge] $value]
    }
    return $result
}

# 1 where the input rises through the edge, -1 where it falls, over a 1 ns span
proc transfer::slope {data edge} {
    set times [dict get $data time]
    set iin [dict get $data iin]
    set before [measure::value_at $times $iin [expr {$edge - 0.5e-9}]]
    set after [measure::value_at $times $iin [expr {$edge + 0.5e-9}]]
    return [expr {$after >= $before ? 1 : -1}]
}

proc transfer::plot {data_path png_path} {
    variable full_scale
    set data [measure::read_columns $data_path {time clk iin iout}]
    set pairs [pairs $data 1.5e-6 40]

    set inputs {}
    set outputs {}
    set rising {}
    set falling {}
    set largest 0.0
    foreach pair $pairs {
        lassign $pair edge input output
        lappend inputs $input
        lappend outputs $output
        set error [expr {1e6 * ($output - $input)}]
        set largest [expr {max($largest, abs($error))}]
        set row [list [expr {1e6 * $input}] [expr {1e6 * $output}] $error]
        if {[slope $data $edge] > 0} {
            lappend rising $row
        } else {
            lappend falling $row
        }
    }
    set offset [expr {1e6 * ([tcl::mathop::+ {*}$outputs] - [tcl::mathop::+ {*}$inputs]) / [llength $pairs]}]
    set rms_pct [measure::track_error_pct $inputs $outputs $full_scale]
    set scale [expr {100.0 / (1e6 * $full_scale)}]
    set span [expr {0.5 * ceil(($largest + 0.2) / 0.5)}]

    gnuplot::draw $png_path [format {
set multiplot layout 1,2
set grid
set xrange [-70:70]
set xtics 30
set xlabel 'input at the sampling edge (uA)'

set ylabel 'held output (uA)'
set yrange [-70:70]
set ytics 30
set key top left
plot x with lines dt 2 lc 'gray40' title 'unity', \
     '@rising@' using 1:2 with points pt 7 ps 0.6 lc 1 title 'input rising', \
     '@falling@' using 1:2 with points pt 5 ps 0.6 lc 2 title 'input falling'

set title sprintf('mean %%+.2f uA, rms about the mean %%.2f %%%% of full scale', %2$g, %3$g)
set ylabel 'held output - input (uA)'
set yrange [-%4$g:%4$g]
set ytics auto nomirror
set y2label '%% of 60 uA full scale'
set link y2 via y * %1$g inverse y / %1$g
set y2tics 1
plot %2$g with lines dt 2 lc 'gray40' notitle, \
     '@rising@' using 1:3 with points pt 7 ps 0.6 lc 1 notitle, \
     '@falling@' using 1:3 with points pt 5 ps 0.6 lc 2 notitle
unset multiplot} $scale $offset $rms_pct $span] [list rising $rising falling $falling]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gnuplot::main "plot_transfer.tcl SINE.dat OUT.png" 2 {
        transfer::plot {*}$argv
    }
}
