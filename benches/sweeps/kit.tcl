namespace eval kit {}

# model section of the kit for a process corner, with the resistors and
# capacitors of the locked corners of that process
proc kit::header {process} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        error "$combined: no such folder"
    }
    switch -- $process {
        tt {set res nom; set cap nom; set rescap res_typical__cap_typical}
        ss {set res high; set cap high; set rescap res_high__cap_high}
        ff {set res low; set cap low; set rescap res_low__cap_low}
        default {error "process \"$process\" is not tt, ss or ff"}
    }
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap] {
        lappend lines ".include [file join $combined continuous $file.spice]"
    }
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include [file join $combined continuous models_$part.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]"
    lappend lines ".include [file join $combined corners $process specialized_cells.spice]"
    lappend lines ".include [file join $combined rescap $rescap.spice]"
    lappend lines ".include [file join $combined rescap ${rescap}__lin.spice]"
    return [join $lines \n]
}

# runs decks in parallel, at most count at a time, each in its own folder;
# jobs are {name folder deck}, and the result maps each name to its log
proc kit::run_decks {jobs count} {
    set pending $jobs
    set running {}
    set logs [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $count} {
            set pending [lassign $pending job]
            lassign $job name folder deck
            file mkdir $folder
            set channel [open [file join $folder .spiceinit] w]
            puts $channel "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"
            close $channel
            set channel [open [file join $folder run.sp] w]
            puts $channel $deck
            close $channel
            set pipe [open "|sh -c {cd [list $folder] && exec ngspice -b run.sp 2>&1}" r]
            dict set running $name $pipe
        }
        set name [lindex [dict keys $running] 0]
        set pipe [dict get $running $name]
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            error "$name: ngspice failed: [string range $message 0 300]"
        }
        dict unset running $name
        dict set logs $name $log
    }
    return $logs
}

# the value printed as "row NAME value" in a log
proc kit::row_value {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "row" && [lindex $line 1] eq $name} {
            lappend found [lindex $line 2]
        }
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "no single value of $name in the log"
    }
    return [lindex $found 0]
}
