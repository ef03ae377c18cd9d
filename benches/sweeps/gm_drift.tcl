# gm(M1) / gm(Mc) and the track-mode DC gain of the whole macro at the five
# supply and temperature points of the trim bench, at tt and ff
source [file join [file dirname [file normalize [info script]]] kit.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join [pwd] gm_drift]
set points {{1.8 27} {1.7 0} {1.7 85} {1.9 0} {1.9 85}}
set nominal {1.8 27}
set pair xcore.xm1.msky130_fd_pr__nfet_01v8_lvt
set converter xsignal.xmc.msky130_fd_pr__nfet_01v8_lvt

proc deck {process vdd temp} {
    global root pair converter
    set lines [list "khold gm drift, $process, $vdd V, $temp C" [kit::header $process] ".temp $temp"]
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        lappend lines ".include [file join $root build cells $cell.spice]"
    }
    lappend lines ".include [file join $root spice khold.spice]" ".include [file join $root benches fixture.spice]"
    lappend lines "vsupply vdd 0 $vdd" "vclock clk 0 $vdd" "isignal 0 signal dc 0" "vsignal signal iin 0"
    lappend lines "xinput iin 0 input_port" "xref iref 0 iref_port"
    lappend lines "xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold"
    lappend lines "viout iout_pin iout 0" "xload iout 0 output_load"
    lappend lines ".control" "op"
    lappend lines "let ratio = @m.xdut.xopen.$pair\[gm\] / @m.xdut.xopen.$converter\[gm\]" "echo row ratio \$&ratio"
    foreach current {30u -30u} name {plus minus} {
        lappend lines "alter isignal dc = $current" "op" "let iout = i(viout)" "echo row $name \$&iout"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

set jobs {}
foreach process {tt ff} {
    foreach point $points {
        lassign $point vdd temp
        lappend jobs [list $process/$vdd/$temp [file join $work ${process}_${vdd}_$temp] [deck $process $vdd $temp]]
    }
}
set logs [kit::run_decks $jobs 8]

puts [format "%-4s %-4s %-4s %-8s %-8s %-9s %-9s %s" process vdd temp ratio gain ratio_pct gain_pct rest_pct]
foreach process {tt ff} {
    foreach point $points {
        lassign $point vdd temp
        set log [dict get $logs $process/$vdd/$temp]
        set ratio($point) [kit::row_value $log ratio]
        set gain($point) [expr {([kit::row_value $log plus] - [kit::row_value $log minus]) / 60e-6}]
    }
    foreach point $points {
        lassign $point vdd temp
        set ratio_pct [expr {100.0 * ($ratio($point) / $ratio($nominal) - 1)}]
        set gain_pct [expr {100.0 * ($gain($point) / $gain($nominal) - 1)}]
        puts [format "%-4s %-4s %-4s %-8.4f %-8.4f %+8.2f  %+8.2f  %+.2f" $process $vdd $temp $ratio($point) $gain($point) \
            $ratio_pct $gain_pct [expr {$gain_pct - $ratio_pct}]]
    }
}
