# runs vcasp.sp at one locked corner (fast_hot unless named) and prints the
# margins of the output mirror's M1 and M3 over vcasp at -60, 0 and +60 uA
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set corner [expr {$argc > 0 ? [lindex $argv 0] : "fast_hot"}]
set inputs {-60u 0 60u}

# corners from the locked limits, a dict for each [[corner]] table
set corners {}
set fields {}
set limits [open [file join $root signoff khold.limits.toml]]
foreach line [concat [split [read $limits] \n] {[end]}] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        if {[dict exists $fields name]} {
            dict set corners [dict get $fields name] $fields
        }
        set fields {}
        if {$line eq {[[corner]]}} {
            dict set fields table corner
        }
        continue
    }
    if {[dict exists $fields table] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
        dict set fields $key $value
    }
}
close $limits
if {![dict exists $corners $corner]} {
    puts stderr "no corner \"$corner\" in signoff/khold.limits.toml"
    exit 1
}
set fields [dict get $corners $corner]
foreach key {process vdd temp} {
    if {![dict exists $fields $key]} {
        puts stderr "corner $corner has no $key"
        exit 1
    }
}
set process [dict get $fields process]
set res [expr {[dict exists $fields res] ? [dict get $fields res] : ""}]
set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : ""}]
set rescap res_[expr {$res eq "" ? "typical" : $res}]__cap_[expr {$cap eq "" ? "typical" : $cap}]
if {$res eq ""} {
    set res nom
}
if {$cap eq ""} {
    set cap nom
}

# the kit is reached through PDK_ROOT only
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
set header {}
foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
    lappend header ".param $name=0"
}
foreach name {corner_factor process_mc_factor mismatch_factor} {
    lappend header ".param $name=1"
}
foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice] {
    set path [file join $kit $file]
    if {![file exists $path]} {
        puts stderr "kit file $path is missing"
        exit 1
    }
    lappend header ".include $path"
}
lappend header ".temp [dict get $fields temp]" ".param vdd=[dict get $fields vdd]"

set source [open [file join $here vcasp.sp]]
set deck [read $source]
close $source
set deck [string map [list "build/cells/" "$root/build/cells/" "spice/khold.spice" "$root/spice/khold.spice" \
    "benches/fixture.spice" "$root/benches/fixture.spice"] $deck]
set lines [split $deck \n]
set deck [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
set path [file join [pwd] vcasp_$corner.sp]
set out [open $path w]
puts $out $deck
close $out
foreach input $inputs {
    file delete [file join [pwd] vcasp_$input.dat]
}

set bias {}
foreach line [split [exec ngspice -b $path 2>@1] \n] {
    if {[string match -nocase "*error*" $line] || [string match "*failed*" $line]} {
        puts stderr "vcasp.sp at $corner: $line"
        exit 1
    }
    if {[lindex $line 0] eq "bias"} {
        set bias [lindex $line 1]
    }
}
if {![string is double -strict $bias]} {
    puts stderr "vcasp.sp gave no bias point at $corner"
    exit 1
}

# margins in mV over the ramp, a list of {vcasp m1 m3} for each input
foreach input $inputs {
    set file [file join [pwd] vcasp_$input.dat]
    if {![file exists $file]} {
        puts stderr "vcasp.sp wrote no record at $input"
        exit 1
    }
    set data [open $file]
    set rows {}
    while {[gets $data line] >= 0} {
        if {[llength $line] != 6} {
            puts stderr "unreadable line in vcasp_$input.dat: $line"
            exit 1
        }
        lassign $line - vcasp vds1 vdsat1 vds3 vdsat3
        lappend rows [list $vcasp [expr {1e3 * (abs($vds1) - abs($vdsat1))}] [expr {1e3 * (abs($vds3) - abs($vdsat3))}]]
    }
    close $data
    if {[llength $rows] < 100} {
        puts stderr "vcasp_$input.dat holds only [llength $rows] points"
        exit 1
    }
    set record($input) $rows
}

proc margins_at {rows vcasp} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $vcasp} {
            if {$previous eq ""} {
                return [lrange $row 1 2]
            }
            lassign $previous v0 a0 b0
            lassign $row v1 a1 b1
            set share [expr {$v1 > $v0 ? ($vcasp - $v0) / ($v1 - $v0) : 0.0}]
            return [list [expr {$a0 + $share * ($a1 - $a0)}] [expr {$b0 + $share * ($b1 - $b0)}]]
        }
        set previous $row
    }
    error "vcasp $vcasp lies beyond the ramp"
}

proc least_at {vcasp} {
    global inputs record
    set least 1e9
    foreach input $inputs {
        foreach margin [margins_at $record($input) $vcasp] {
            set least [expr {min($least, $margin)}]
        }
    }
    return $least
}

puts "vcasp sweep at $corner, track mode; margins Vds - Vdsat in mV"
puts [format "%-7s %8s %8s %8s   %8s %8s %8s   %6s" vcasp "M1 -60u" "M1 0" "M1 +60u" "M3 -60u" "M3 0" "M3 +60u" least]
for {set step -10} {$step <= 10} {incr step} {
    set vcasp [expr {0.01 * round(100 * $bias) + 0.02 * $step}]
    set m1 {}
    set m3 {}
    foreach input $inputs {
        lassign [margins_at $record($input) $vcasp] main cascode
        lappend m1 [format %8.0f $main]
        lappend m3 [format %8.0f $cascode]
    }
    puts [format "%-7.3f %s   %s   %6.0f" $vcasp [join $m1 " "] [join $m3 " "] [least_at $vcasp]]
}

# window where all six margins reach 50 mV, on a 1 mV grid over the ramp
set low {}
set high {}
set first -1e9
set last 1e9
foreach input $inputs {
    set first [expr {max($first, [lindex $record($input) 0 0])}]
    set last [expr {min($last, [lindex $record($input) end 0])}]
}
for {set milli [expr {int(ceil(1e3 * $first))}]} {$milli <= 1e3 * $last} {incr milli} {
    set vcasp [expr {$milli / 1000.0}]
    if {[least_at $vcasp] >= 50} {
        if {$low eq ""} {
            set low $vcasp
        }
        set high $vcasp
    }
}
if {$low eq ""} {
    puts "no vcasp gives both devices 50 mV at every input"
} else {
    set from [format %.3f $low]
    set to [format %.3f $high]
    if {$low - $first < 0.001} {
        set from "below $from"
    }
    if {$last - $high < 0.001} {
        set to "above $to"
    }
    puts "50 mV window: vcasp $from to $to V"
}
puts [format "bias cell: vcasp %.3f V, least margin %.0f mV" $bias [least_at $bias]]
