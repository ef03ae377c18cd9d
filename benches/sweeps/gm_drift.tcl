# gm(M1) / gm(Mc) and the track-mode DC gain of the whole macro at the five
# supply and temperature points of the trim bench at tt and ff, then the
# seven-point temperature curve at 1.8 V at ss, tt and ff
source [file join [file dirname [file normalize [info script]]] kit.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join [pwd] gm_drift]
set points {{1.8 27} {1.7 0} {1.7 85} {1.9 0} {1.9 85}}
set nominal {1.8 27}
set curve_temps {0 14 27 40 55 70 85}
set pair xcore.xm1.msky130_fd_pr__nfet_01v8_lvt
set pair_other xcore.xm2.msky130_fd_pr__nfet_01v8_lvt
set converter xsignal.xmc.msky130_fd_pr__nfet_01v8_lvt

# cells defaults to the netlists in build/cells
proc deck {process vdd temp {cells {}}} {
    global root pair pair_other converter
    set lines [list "khold gm drift, $process, $vdd V, $temp C" [kit::header $process] ".temp $temp"]
    if {$cells eq ""} {
        foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
            lappend cells [file join $root build cells $cell.spice]
        }
    }
    foreach path $cells {
        lappend lines ".include $path"
    }
    lappend lines ".include [file join $root spice khold.spice]" ".include [file join $root benches fixture.spice]"
    lappend lines "vsupply vdd 0 $vdd" "vclock clk 0 $vdd" "isignal 0 signal dc 0" "vsignal signal iin 0"
    lappend lines "xinput iin 0 input_port" "xref iref 0 iref_port"
    lappend lines "xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold"
    lappend lines "viout iout_pin iout 0" "xload iout vdd 0 output_load"
    lappend lines ".control" "op"
    lappend lines "let ratio = @m.xdut.xopen.$pair\[gm\] / @m.xdut.xopen.$converter\[gm\]" "echo row ratio \$&ratio"
    lappend lines "let is_ie = (@m.xdut.xopen.$pair\[id\] + @m.xdut.xopen.$pair_other\[id\]) / @m.xdut.xopen.$converter\[id\]"
    lappend lines "echo row is_ie \$&is_ie"
    foreach current {30u -30u} name {plus minus} {
        lappend lines "alter isignal dc = $current" "op" "let iout = i(viout)" "echo row $name \$&iout"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# {ratio is_ie gain} of one log
proc reading {log} {
    set gain [expr {([kit::row_value $log plus] - [kit::row_value $log minus]) / 60e-6}]
    return [list [kit::row_value $log ratio] [kit::row_value $log is_ie] $gain]
}

proc percent {value reference} {
    return [expr {100.0 * ($value / $reference - 1)}]
}

# least-squares line through the curve and the largest distance from it
proc line_fit {temps values} {
    set count [llength $temps]
    set mean_t [expr {[tcl::mathop::+ {*}$temps] / double($count)}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach t $temps v $values {
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
        set sxy [expr {$sxy + ($t - $mean_t) * ($v - $mean_v)}]
    }
    set slope [expr {$sxy / $sxx}]
    set low 0.0
    set high 0.0
    foreach t $temps v $values {
        set residual [expr {$v - $mean_v - $slope * ($t - $mean_t)}]
        set low [expr {min($low, $residual)}]
        set high [expr {max($high, $residual)}]
    }
    return [list $slope [expr {0.5 * ($high - $low)}]]
}

# seven-point curve of one set of cells at ss, tt and ff, as printed lines
proc curve_jobs {label folder {cells {}}} {
    global curve_temps
    set jobs {}
    foreach process {ss tt ff} {
        foreach temp $curve_temps {
            lappend jobs [list $label/$process/$temp [file join $folder ${process}_1.8_$temp] [deck $process 1.8 $temp $cells]]
        }
    }
    return $jobs
}

proc curve_lines {label logs} {
    global curve_temps
    set lines {}
    foreach process {ss tt ff} {
        lassign [reading [dict get $logs $label/$process/27]] ratio0 is_ie0 gain0
        set gains {}
        foreach temp $curve_temps {
            lassign [reading [dict get $logs $label/$process/$temp]] ratio is_ie gain
            lappend gains [percent $gain $gain0]
            lappend lines [format "%-4s %-4s %-8.4f %-8.4f %-8.4f %+8.2f  %+8.2f  %+8.2f" $process $temp $ratio $is_ie $gain \
                [percent $ratio $ratio0] [percent $is_ie $is_ie0] [percent $gain $gain0]]
        }
        lassign [line_fit $curve_temps $gains] slope residual
        lappend lines [format "%-4s line %+.4f %%/C, residual +-%.2f %%" $process $slope $residual]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs {}
    foreach process {tt ff} {
        foreach point $points {
            lassign $point vdd temp
            lappend jobs [list $process/$vdd/$temp [file join $work ${process}_${vdd}_$temp] [deck $process $vdd $temp]]
        }
    }
    lappend jobs {*}[curve_jobs curve $work]
    set logs [kit::run_decks $jobs 2]

    puts [format "%-4s %-4s %-4s %-8s %-8s %-9s %-9s %s" process vdd temp ratio gain ratio_pct gain_pct rest_pct]
    foreach process {tt ff} {
        foreach point $points {
            lassign $point vdd temp
            lassign [reading [dict get $logs $process/$vdd/$temp]] ratio($point) is_ie gain($point)
        }
        foreach point $points {
            lassign $point vdd temp
            set ratio_pct [percent $ratio($point) $ratio($nominal)]
            set gain_pct [percent $gain($point) $gain($nominal)]
            puts [format "%-4s %-4s %-4s %-8.4f %-8.4f %+8.2f  %+8.2f  %+.2f" $process $vdd $temp $ratio($point) $gain($point) \
                $ratio_pct $gain_pct [expr {$gain_pct - $ratio_pct}]]
        }
    }

    puts ""
    puts "track-mode curve at 1.8 V, % from 27 C"
    puts [format "%-4s %-4s %-8s %-8s %-8s %-9s %-9s %s" process temp ratio is_ie gain ratio_pct is_ie_pct gain_pct]
    puts [join [curve_lines curve $logs] \n]
}
