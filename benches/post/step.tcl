source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

# entries are {start step value}, split into rising and falling steps
proc by_direction {entries} {
    set rising {}
    set falling {}
    foreach entry $entries {
        lassign $entry start step value
        if {$step > 0} {
            lappend rising $value
        } else {
            lappend falling $value
        }
    }
    return [list $rising $falling]
}

measure::post step {
    set data [measure::read_columns [measure::data_file step.dat] {time clk input iout}]
    set times [dict get $data time]
    set clk [dict get $data clk]
    set iout [dict get $data iout]
    lassign [by_direction [measure::settling $times $clk [dict get $data input] $iout 0.005]] rise fall
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "the record needs full-scale steps in both directions"
    }

    set rise_ns [expr {1e9 * [measure::worst $rise max]}]
    set fall_ns [expr {1e9 * [measure::worst $fall max]}]

    # hold error in % of the step, signed so that a held value past the settled one reads positive
    lassign [by_direction [measure::hold_errors $times $clk $iout]] hold_rise hold_fall
    if {[llength $hold_rise] == 0 || [llength $hold_fall] == 0} {
        error "the record needs a complete hold phase after steps in both directions"
    }
    set hold_rise_pct [measure::worst $hold_rise abs]
    set hold_fall_pct [measure::worst $hold_fall abs]

    set track_glitch {}
    set sample_glitch {}
    foreach edge [measure::edge_glitches $times $clk $iout] {
        lassign $edge start kind excursion
        lappend ${kind}_glitch [expr {1e6 * $excursion}]
    }
    if {[llength $track_glitch] == 0 || [llength $sample_glitch] == 0} {
        error "the record needs complete phases around both clock edges"
    }
    set track_ua [measure::worst $track_glitch max]
    set sample_ua [measure::worst $sample_glitch max]

    # each bias line's distance from its settled value when the track phase after a step ends
    set names {tail_gate vcasn vcasp mirror_gate casc}
    set lines [measure::read_columns [measure::data_file lines.dat] [list time {*}$names]]
    if {[dict get $lines time] ne $times} {
        error "lines.dat and step.dat hold different time points"
    }
    set memory {}
    foreach name $names {
        set deviations [lmap entry [measure::memory $times $clk [dict get $data input] [dict get $lines $name]] {
            expr {1e3 * [lindex $entry 1]}
        }]
        lappend memory memory_${name}_mv [measure::worst $deviations abs]
    }

    list acq_ns [expr {max($rise_ns, $fall_ns)}] acq_rise_ns $rise_ns acq_fall_ns $fall_ns \
        hold_err_pct [measure::worst [list $hold_rise_pct $hold_fall_pct] abs] \
        hold_err_rise_pct $hold_rise_pct hold_err_fall_pct $hold_fall_pct \
        glitch_ua [expr {max($track_ua, $sample_ua)}] glitch_track_ua $track_ua glitch_sample_ua $sample_ua \
        {*}$memory
}
