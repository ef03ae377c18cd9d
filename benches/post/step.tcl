source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post step {
    set data [measure::read_columns [measure::data_file step.dat] {time clk iout}]
    set phases [measure::settling [dict get $data time] [dict get $data clk] [dict get $data iout] 0.005]

    set rise {}
    set fall {}
    foreach phase $phases {
        lassign $phase start step acquisition
        if {$step > 0} {
            lappend rise $acquisition
        } else {
            lappend fall $acquisition
        }
    }
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "the record needs full-scale steps in both directions"
    }

    set rise_ns [expr {1e9 * [measure::worst $rise max]}]
    set fall_ns [expr {1e9 * [measure::worst $fall max]}]
    list acq_ns [expr {max($rise_ns, $fall_ns)}] acq_rise_ns $rise_ns acq_fall_ns $fall_ns
}
