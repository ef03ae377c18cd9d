source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post sine {
    set settings [measure::options $argv {from 1.5e-6 count 40}]
    set path [measure::data_file sine.dat]
    set data [measure::read_columns $path {time clk iin iout}]
    set times [dict get $data time]

    set inputs {}
    set outputs {}
    foreach sample [measure::held_samples $times [dict get $data clk] [dict get $data iout] \
            -from [dict get $settings from] -count [dict get $settings count]] {
        lassign $sample edge value
        lappend inputs [measure::value_at $times [dict get $data iin] $edge]
        lappend outputs $value
    }

    list err_pct [measure::track_error_pct $inputs $outputs 60e-6] samples [llength $outputs]
}
