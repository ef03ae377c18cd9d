source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post loop {
    set figures {}
    set margins {}
    foreach loop {loop replica} name {signal replica} {
        foreach mode {track hold} {
            set data [measure::read_columns [measure::data_file ${loop}_$mode.dat] {frequency re im}]
            set margin [measure::phase_margin [dict get $data frequency] [dict get $data re] [dict get $data im]]
            lappend figures pm_${name}_${mode}_deg $margin
            lappend margins $margin
        }
    }
    set mirror {}
    foreach state {hold negative zero positive} {
        set data [measure::read_columns [measure::data_file mirror_$state.dat] {frequency re im}]
        set margin [measure::phase_margin [dict get $data frequency] [dict get $data re] [dict get $data im]]
        lappend figures pm_mirror_${state}_deg $margin
        lappend mirror $margin
    }
    list pm_deg [measure::worst $margins min] mirror_pm_deg [measure::worst $mirror min] {*}$figures
}
