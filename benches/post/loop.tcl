source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post loop {
    foreach mode {track hold} {
        set data [measure::read_columns [measure::data_file loop_$mode.dat] {frequency re im}]
        set margin($mode) [measure::phase_margin [dict get $data frequency] [dict get $data re] [dict get $data im]]
    }

    list pm_track_deg $margin(track) pm_hold_deg $margin(hold) pm_deg [expr {min($margin(track), $margin(hold))}]
}
