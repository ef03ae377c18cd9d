# runs lengths.sp at 0, 27 and 85 C and prints the drift of the gm ratio from 27 C
set here [file dirname [file normalize [info script]]]
set work [file join [pwd] build sweeps]
file mkdir $work
set deck [read [open [file join $here lengths.sp]]]

foreach temperature {0 27 85} {
    set path [file join $work lengths_$temperature.sp]
    set out [open $path w]
    puts $out [string map [list ".control" ".temp $temperature\n.control"] $deck]
    close $out
    set log [exec ngspice -b $path 2>@1]
    set rows 0
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "row"} {
            lassign $line - vin lc lp ratio
            set ratios($vin,$lc,$lp,$temperature) $ratio
            incr rows
        }
    }
    if {$rows != 18} {
        puts stderr "lengths.sp at $temperature C gave $rows rows, expected 18"
        exit 1
    }
}

puts [format "%-6s %-5s %-5s %-8s %-9s %-9s" vin lc lp ratio drift_0c drift_85c]
foreach key [lsort [array names ratios *,27]] {
    lassign [split $key ,] vin lc lp
    set middle $ratios($vin,$lc,$lp,27)
    puts [format "%-6s %-5s %-5s %-8.4f %+8.2f%% %+8.2f%%" $vin $lc $lp $middle \
        [expr {100.0 * ($ratios($vin,$lc,$lp,0) / $middle - 1)}] \
        [expr {100.0 * ($ratios($vin,$lc,$lp,85) / $middle - 1)}]]
}
