source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post sfdr {
    set settings [measure::options $argv {from 1.5e-6 count 64 bin 3}]
    set data [measure::read_columns [measure::data_file sfdr.dat] {time clk iout}]

    set samples {}
    foreach sample [measure::held_samples [dict get $data time] [dict get $data clk] [dict get $data iout] \
            -from [dict get $settings from] -count [dict get $settings count]] {
        lappend samples [lindex $sample 1]
    }

    list sfdr_db [measure::sfdr_db $samples [dict get $settings bin]]
}
