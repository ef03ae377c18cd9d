# track-mode dc gain of the whole macro at 1.7, 1.8 and 1.9 V, 0, 27 and 85 C,
# at ss, tt and ff, with its change from 1.8 V at each temperature
source [file join [file dirname [file normalize [info script]]] kit.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join [pwd] supply]
set supplies {1.7 1.8 1.9}
set temperatures {0 27 85}
set processes {ss tt ff}

proc deck {process vdd temp} {
    global root
    set lines [list "khold supply sweep, $process, $vdd V, $temp C" [kit::header $process] ".temp $temp"]
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        lappend lines ".include [file join $root build cells $cell.spice]"
    }
    lappend lines ".include [file join $root spice khold.spice]" ".include [file join $root benches fixture.spice]"
    lappend lines "vsupply vdd 0 $vdd" "vclock clk 0 $vdd" "isignal 0 signal dc 0" "vsignal signal iin 0"
    lappend lines "xinput iin 0 input_port" "xref iref 0 iref_port"
    lappend lines "xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold"
    lappend lines "viout iout_pin iout 0" "xload iout vdd 0 output_load"
    lappend lines ".control"
    foreach current {30u -30u} name {plus minus} {
        lappend lines "alter isignal dc = $current" "op" "let iout = i(viout)" "echo row $name \$&iout"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

set jobs {}
foreach process $processes {
    foreach temp $temperatures {
        foreach vdd $supplies {
            lappend jobs [list $process/$vdd/$temp [file join $work ${process}_${vdd}_$temp] [deck $process $vdd $temp]]
        }
    }
}
set logs [kit::run_decks $jobs 2]

puts [format "%-7s %-4s %-9s %-9s %-9s %-9s %-9s" process temp gain_1v8 "1.7 V %" "1.9 V %" worst_pct ""]
set worst 0.0
foreach process $processes {
    foreach temp $temperatures {
        foreach vdd $supplies {
            set log [dict get $logs $process/$vdd/$temp]
            set gain($vdd) [expr {([kit::row_value $log plus] - [kit::row_value $log minus]) / 60e-6}]
            if {$gain($vdd) < 0.5 || $gain($vdd) > 1.5} {
                error "$process, $vdd V, $temp C: gain $gain($vdd) is no reading of a working macro"
            }
        }
        set low [expr {100.0 * ($gain(1.7) / $gain(1.8) - 1)}]
        set high [expr {100.0 * ($gain(1.9) / $gain(1.8) - 1)}]
        set point [expr {max(abs($low), abs($high))}]
        set worst [expr {max($worst, $point)}]
        puts [format "%-7s %-4s %-9.5f %+8.3f  %+8.3f  %8.3f" $process $temp $gain(1.8) $low $high $point]
    }
}
puts [format "largest change from 1.8 V: %.3f %%" $worst]
