source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches mismatch.tcl]

namespace eval trimmed {
    variable ends {1v7_0c {1.7 V, 0 C} 1v7_85c {1.7 V, 85 C} 1v9_0c {1.9 V, 0 C} 1v9_85c {1.9 V, 85 C}}
}

# the named figures of every sample log under FOLDER/spec/trim, as name -> values
proc trimmed::samples {folder names} {
    lassign [mismatch::samples $folder $names] names samples
    set result [dict create]
    foreach name $names {
        dict set result $name [lmap figures $samples {dict get $figures $name}]
    }
    return $result
}

# samples with the figure outside +-limit at one end at least
proc trimmed::outside {samples prefix limit} {
    variable ends
    set count 0
    set total [llength [dict get $samples ${prefix}_[lindex $ends 0]]]
    for {set i 0} {$i < $total} {incr i} {
        foreach {end label} $ends {
            if {abs([lindex [dict get $samples ${prefix}_$end] $i]) > $limit} {
                incr count
                break
            }
        }
    }
    return $count
}

proc trimmed::plot {folder png_path} {
    variable ends
    set names {}
    foreach {end label} $ends {
        lappend names gain_err_pct_$end offset_ua_$end
    }
    set samples [samples $folder $names]

    set sets {}
    set gain_curves {}
    set offset_curves {}
    set index 0
    foreach {end label} $ends {
        incr index
        foreach {prefix curves} {gain_err_pct gain_curves offset_ua offset_curves} {
            set rank 0
            set rows [lmap value [lsort -real [dict get $samples ${prefix}_$end]] {list [incr rank] $value}]
            lappend sets ${prefix}_$end $rows
            lappend $curves "'@${prefix}_$end@' using 1:2 with linespoints pt 7 ps 0.5 lc $index title '$label'"
        }
    }
    set count [llength [dict get $samples gain_err_pct_[lindex $ends 0]]]

    gnuplot::draw $png_path [format {
set multiplot layout 1,2
set grid
set xlabel 'sample, sorted by value'
set xrange [0:%1$d + 1]
set offsets 0, 0, graph 0.08, graph 0.08

set key bottom right
set title sprintf('gain error after trim, %%d samples, %%d outside', %1$d, %2$d)
set ylabel 'gain error (%%)'
plot 0.5 with lines dt 2 lw 1.5 lc 'red' title 'limit', -0.5 with lines dt 2 lw 1.5 lc 'red' notitle, \
     %3$s

set key top left
set title sprintf('offset after trim, %%d samples, %%d outside', %1$d, %4$d)
set ylabel 'offset (uA)'
plot 1.5 with lines dt 2 lw 1.5 lc 'red' title 'limit', -1.5 with lines dt 2 lw 1.5 lc 'red' notitle, \
     %5$s
unset multiplot} $count [outside $samples gain_err_pct 0.5] [join $gain_curves ", \\\n     "] \
        [outside $samples offset_ua 1.5] [join $offset_curves ", \\\n     "]] $sets
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gnuplot::main "plot_trim.tcl MISMATCH_FOLDER OUT.png" 2 {
        trimmed::plot {*}$argv
    }
}
