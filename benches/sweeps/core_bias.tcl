# operating point of the core's ports in the whole macro at typical, zero
# input, clock held in track, for the core's own pedestal bench
set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]
source [file join [file dirname [file dirname $here]] trim bench.tcl]

set work [file join [pwd] core_bias]
set pair xdut.xopen.xcore.xm%d.msky130_fd_pr__nfet_01v8_lvt
set nodes {vcasn xdut.xopen.vcasn in_signal xdut.sense in_replica xdut.replica
    drain1 xdut.xopen.drain1 drain2 iout tail xdut.xopen.tail}

set lines [list "khold core bias, tt, 1.8 V, 27 C" [kit::header tt] ".temp 27" ".param vdd=1.8"]
foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
    lappend lines ".include [file join $bench::root build cells $cell.spice]"
}
lappend lines ".include [file join $bench::root spice khold.spice]" ".include [file join $bench::root benches fixture.spice]"
set bits {}
foreach bit [concat [bench::bits $bench::mid_code] [bench::bits $bench::mid_code]] {
    lappend bits [expr {$bit ? "vdd" : "0"}]
}
lappend lines "vsupply vdd 0 {vdd}" "vclock clk 0 {vdd}" "xinput iin 0 input_port" "xref iref 0 iref_port"
lappend lines "xdut vdd 0 iin iout_pin clk iref $bits khold" "viout iout_pin iout 0" "xload iout vdd 0 output_load"
lappend lines ".control" "op"
foreach {name node} $nodes {
    lappend lines "let level_$name = v($node)" "echo row $name \$&level_$name"
}
lappend lines "let tail_current = @m.[format $pair 1]\[id\] + @m.[format $pair 2]\[id\]" "echo row tail_current \$&tail_current"
lappend lines ".endc" ".end"

set log [dict get [kit::run_decks [list [list op $work [join $lines \n]]] 1] op]
foreach line [split $log \n] {
    if {[regexp {^\s*Error} $line]} {
        error "core_bias: [string trim $line]"
    }
}
foreach name [list {*}[dict keys $nodes] tail_current] {
    puts [format "%-12s %.4g" $name [kit::row_value $log $name]]
}
