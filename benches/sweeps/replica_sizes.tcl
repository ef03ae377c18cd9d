# gm of replicas of Mc and of a pair device against the main devices at
# 0, 27 and 85 C and ss, tt and ff, at the main devices' density and drain levels
set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]

set mc_main {30 7 602e-6}
set pair_main {51.6 12 319e-6}
# {name width fingers}
set mc_replicas {{mc_4.29x1 4.286 1} {mc_4.29x2 8.572 2} {mc_5.2x1 5.2 1} {mc_7x1 7 1} {mc_7.5x2 7.5 2}}
set pair_replicas {{pair_4.3x1 4.3 1} {pair_5.2x1 5.2 1} {pair_7x1 7 1} {pair_8.6x2 8.6 2}}

set base [file join $here replica_sizes.sp]
set channel [open $base]
set circuit [read $channel]
close $channel

set jobs {}
foreach process {ss tt ff} {
    set lines [list "replica sizes $process" [kit::header $process] $circuit]
    set probes {}
    foreach replica $mc_replicas {
        lassign $replica name width fingers
        set current [expr {[lindex $mc_main 2] * $width / [lindex $mc_main 0]}]
        lappend lines "x$name forced drain_level=0.77 source_level=0 current=$current w=$width nf=$fingers"
        lappend probes [list $name xmc_main [expr {double([lindex $mc_main 0]) / $width}]]
    }
    foreach replica $pair_replicas {
        lassign $replica name width fingers
        set current [expr {[lindex $pair_main 2] * $width / [lindex $pair_main 0]}]
        lappend lines "x$name forced drain_level=0.71 source_level=0.24 current=$current w=$width nf=$fingers"
        lappend probes [list $name xpair_main [expr {double([lindex $pair_main 0]) / $width}]]
    }
    lappend lines .control
    foreach temperature {0 27 85} {
        lappend lines "set temp = $temperature" op
        foreach probe $probes {
            lassign $probe name main scale
            set gm "msky130_fd_pr__nfet_01v8_lvt\[gm\]"
            lappend lines "let r = @m.$main.xdevice.xdevice.$gm / @m.x$name.xdevice.xdevice.$gm / $scale"
            lappend lines "echo row ${name}_$temperature \$&r"
        }
    }
    lappend lines .endc .end
    lappend jobs [list $process [file join [pwd] replica_sizes $process] [join $lines \n]]
}
set logs [kit::run_decks $jobs 3]

puts "gm of the main device over its replica's, divided by the width ratio"
puts [format "%-12s %-3s %9s %9s %9s %9s" replica proc 0C 27C 85C "spread %"]
foreach process {ss tt ff} {
    set log [dict get $logs $process]
    foreach replica [concat $mc_replicas $pair_replicas] {
        set name [lindex $replica 0]
        set values {}
        foreach temperature {0 27 85} {
            lappend values [kit::row_value $log ${name}_$temperature]
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        puts [format "%-12s %-3s %9.5f %9.5f %9.5f %9.3f" $name $process {*}$values [expr {100.0 * ($high - $low) / $high}]]
    }
}
