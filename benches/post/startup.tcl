source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post startup {
    set settings [measure::options $argv {tolerance 0.001 window 7 final 20}]
    set data [measure::read_columns [measure::data_file startup.dat] {time clk iin iout}]
    set times [dict get $data time]

    set edges {}
    set inputs {}
    set outputs {}
    foreach sample [measure::held_samples $times [dict get $data clk] [dict get $data iout]] {
        lassign $sample edge value
        lappend edges $edge
        lappend inputs [measure::value_at $times [dict get $data iin] $edge]
        lappend outputs $value
    }

    set gains [measure::running_median [measure::sample_gains $edges $inputs $outputs] [dict get $settings window]]
    lassign [measure::settle_time $gains [dict get $settings tolerance] [dict get $settings final]] settle final
    list settle_us [expr {1e6 * $settle}] final_gain $final samples [llength $outputs]
}
