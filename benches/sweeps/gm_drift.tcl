# runs gm_drift.sp at 0, 27 and 85 C and prints gm(M1) / gm(Mc) with its drift from 27 C
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set deck [read [open [file join $here gm_drift.sp]]]
set deck [string map [list "build/cells/" "$root/build/cells/" "spice/khold.spice" "$root/spice/khold.spice" \
    "benches/fixture.spice" "$root/benches/fixture.spice"] $deck]

foreach temperature {0 27 85} {
    set path [file join [pwd] gm_drift_$temperature.sp]
    set out [open $path w]
    puts $out [string map [list ".control" ".temp $temperature\n.control"] $deck]
    close $out
    set found 0
    foreach line [split [exec ngspice -b $path 2>@1] \n] {
        if {[lindex $line 0] eq "row"} {
            lassign $line - ratio($temperature) vin($temperature)
            incr found
        }
    }
    if {$found != 1} {
        puts stderr "gm_drift.sp at $temperature C gave no result"
        exit 1
    }
}

puts [format "%-5s %-8s %-8s %s" temp ratio vin drift]
foreach temperature {0 27 85} {
    puts [format "%-5s %-8.4f %-8.4f %+.2f%%" $temperature $ratio($temperature) $vin($temperature) \
        [expr {100.0 * ($ratio($temperature) / $ratio(27) - 1)}]]
}
