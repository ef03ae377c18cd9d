# trim bench figures with one device's mismatch term at +1 sigma and every
# other device nominal, one run a device, schematic cells:
#   tclsh devices.tcl PROCESS JOBS [GROUP ...]    from build/sweeps
#   tclsh devices.tcl one JOB_FOLDER    one run, started by the first form
set sweeps [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $sweeps]]
source [file join $sweeps kit.tcl]
source [file join $root trim bench.tcl]

namespace eval devices {
    variable cells {converter sample_core output_mirror trim_dac bias clock_driver}

    # groups of {top instance, cell, device}
    variable groups {
        mc {{xsignal converter XMc} {xreplica converter XMc}}
        converter_sources {
            {xsignal converter XMr1} {xsignal converter XMb1} {xsignal converter XMe1}
            {xreplica converter XMr1} {xreplica converter XMb1} {xreplica converter XMe1}
        }
        pair {{xcore sample_core XM1} {xcore sample_core XM2}}
        mirror {{xmirror output_mirror XM1} {xmirror output_mirror XM2} {xmirror output_mirror XMR}}
        mirror_resistors {{xmirror output_mirror XR1} {xmirror output_mirror XR2}}
        mirror_bias {{xbias bias XMNG} {xbias bias XMNO}}
        tail {{xbias bias XMN1} {xbias bias XMN10} {xbias bias XMP7}}
        tail_share {{xbias bias XMSUB} {xbias bias XMSD} {xbias bias XMP8}}
        nmos_reference {{xbias bias XMN0}}
        converter_references {{xbias bias XMN2} {xbias bias XMN3}}
        bias_pmos {{xbias bias XMP0} {xbias bias XMP1} {xbias bias XMP2} {xbias bias XMP3} {xbias bias XMP4}}
    }

    # mid-code figures, so that no trim step lands in a change
    variable ends {1v7_0c 1v7_85c 1v9_0c 1v9_85c}
    variable figures {offset_untrimmed_ua gain_untrimmed_pct}
    foreach end $ends {
        lappend figures gain_untrimmed_pct_$end offset_untrimmed_ua_$end
    }

    variable kit_files {
        continuous/models_fet.spice continuous/models_resistors.spice
        rescap/sky130_fd_pr__model__res.model.spice
    }
    variable mismatch_term {MC_MM_SWITCH*AGAUSS(0,1.0,1)}
}

# a subckt's lines from its .subckt line to its .ends
proc devices::subckt_lines {text name} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s"]
    if {$start < 0} {
        return {}
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\s*\.ends}]
    if {$end < 0} {
        error "subckt $name has no .ends"
    }
    return [lrange $lines $start $end]
}

proc devices::kit_subckt {name} {
    variable kit_files
    foreach file $kit_files {
        set path [file join [kit_root] $file]
        set lines [subckt_lines [files::read_text $path] $name]
        if {[llength $lines] > 0} {
            return $lines
        }
    }
    error "no kit subckt $name"
}

proc devices::kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# the kit subckt renamed with a _shifted suffix and a nsigma parameter that
# takes the place of its mismatch draws; a wrapper that only places another
# kit subckt passes nsigma down to a shifted copy of it
proc devices::shifted_model {name} {
    variable mismatch_term
    set lines [kit_subckt $name]
    set result {}
    set terms 0
    set copies {}
    foreach line $lines {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set line "[regsub -nocase "(\\.subckt\\s+)[string map {. \\.} $name]\\M" $line "\\1${name}_shifted"] nsigma=0"
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set line ".ends ${name}_shifted"
        } elseif {[regexp -nocase {^\s*x\S*\s.*\m(sky130_fd_pr__\S+)} $line -> inner] && [drawn $inner]} {
            set line "[regsub "\\m[string map {. \\.} $inner]\\M" $line ${inner}_shifted] nsigma=nsigma"
            lappend copies $inner
        }
        incr terms [regsub -all [string map {* \\* ( \\( ) \\) . \\.} $mismatch_term] $line nsigma line]
        lappend result $line
    }
    set text [join $result \n]
    foreach inner $copies {
        lassign [shifted_model $inner] inner_text inner_terms
        append text \n $inner_text
        incr terms $inner_terms
    }
    return [list $text $terms]
}

# whether a kit subckt draws mismatch in a line of its own
proc devices::drawn {name} {
    variable mismatch_term
    if {[catch {kit_subckt $name} lines]} {
        return 0
    }
    foreach line $lines {
        if {![regexp {^\s*\*} $line] && [string first $mismatch_term $line] >= 0} {
            return 1
        }
    }
    return 0
}

# a cell's lines with one device moved to the shifted model at nsigma 1
proc devices::shifted_cell {text cell device} {
    set lines [subckt_lines $text $cell]
    if {[llength $lines] == 0} {
        error "no subckt $cell in the cells"
    }
    set lines [lreplace $lines 0 0 [regsub -nocase "(\\.subckt\\s+)$cell\\M" [lindex $lines 0] "\\1${cell}_shifted"]]
    set lines [lreplace $lines end end ".ends ${cell}_shifted"]
    set first [lsearch -regexp $lines "(?i)^\\s*$device\\s"]
    if {$first < 0} {
        error "no device $device in $cell"
    }
    set last $first
    while {[regexp {^\s*\+} [lindex $lines $last+1]]} {
        incr last
    }
    set statement [join [lrange $lines $first $last] \n]
    if {![regexp {\m(sky130_fd_pr__\w+)\M} $statement -> model]} {
        error "$device in $cell is not a kit device"
    }
    set statement "[regsub "\\m$model\\M" $statement ${model}_shifted] nsigma=1"
    return [list [join [lreplace $lines $first $last $statement] \n] $model]
}

# the level above with one top instance moved to the shifted cell
proc devices::shifted_top {text top cell} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines "(?i)^\\s*$top\\s"]
    if {$index < 0} {
        error "no instance $top in the level above"
    }
    set line [lindex $lines $index]
    if {[lindex $line end] ne $cell} {
        error "$top is not an instance of $cell on one line"
    }
    return [join [lreplace $lines $index $index "[regsub "\\m$cell\\s*$" $line ${cell}_shifted]"] \n]
}

# a folder with its own copy of the level above, the fixture and the trim
# procedure, since the trim bench takes them from its root
proc devices::prepare {folder process device} {
    variable cells
    global root
    file delete -force $folder
    file mkdir [file join $folder root spice] [file join $folder root benches] [file join $folder root trim]
    foreach path {benches/fixture.spice trim/trim.tcl trim/files.tcl} {
        file copy [file join $root $path] [file join $folder root $path]
    }
    set text ""
    foreach cell $cells {
        append text [files::read_text [file join $root build cells $cell.spice]] \n
    }
    set top [files::read_text [file join $root spice khold.spice]]
    if {$device ne ""} {
        lassign $device instance cell name
        lassign [shifted_cell $text $cell $name] cell_text model
        lassign [shifted_model $model] model_text terms
        if {$terms < 1} {
            error "$model has no mismatch term"
        }
        append text $cell_text \n $model_text \n
        set top [shifted_top $top $instance $cell]
    }
    files::write_text [file join $folder root spice khold.spice] $top
    files::write_text [file join $folder cells.spice] $text
    files::write_text [file join $folder header.spice] "[kit::header $process]\n"
    files::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
}

proc devices::one {folder} {
    set folder [file normalize $folder]
    set bench::root [file join $folder root]
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) devices
    unset -nocomplain ::env(SIGNOFF_SEED)
    return [bench::main]
}

# each job is {name folder}; a run that fails stops the sweep
proc devices::run_jobs {jobs count} {
    global sweeps
    set pending $jobs
    set running {}
    set logs [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $count} {
            set pending [lassign $pending job]
            lassign $job name folder
            set command [list [info nameofexecutable] [file join $sweeps devices.tcl] one $folder]
            dict set running $name [open "|$command 2>@1" r]
        }
        set name [lindex [dict keys $running] 0]
        set pipe [dict get $running $name]
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            error "$name: [string range $log end-400 end]"
        }
        dict unset running $name
        dict set logs $name $log
    }
    return $logs
}

proc devices::figures_of {log} {
    variable figures
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result {}
    foreach name $figures {
        if {![dict exists $found $name] || ![measure::finite [dict get $found $name]]} {
            error "no figure $name in the log"
        }
        lappend result [dict get $found $name]
    }
    return $result
}

# offset and gain at 1.8 V, 27 C, then each end's gain and offset less those
proc devices::drifts {values} {
    variable figures
    if {[llength $values] != [llength $figures]} {
        error "[llength $values] figures, expected [llength $figures]"
    }
    set values [lassign $values offset gain]
    set result [list $offset $gain]
    foreach {end_gain end_offset} $values {
        lappend result [expr {$end_gain - $gain}] [expr {$end_offset - $offset}]
    }
    return $result
}

proc devices::columns {} {
    variable ends
    set result {offset_ua gain_pct}
    foreach end $ends {
        lappend result gain_$end offset_$end
    }
    return $result
}

# rows are {group device changes...}; the group row is the root sum of squares
proc devices::group_rows {nominal runs} {
    variable groups
    set rows {}
    foreach {group members} $groups {
        set squares [lrepeat [llength $nominal] 0.0]
        foreach member $members {
            set changes [lmap value [dict get $runs $member] base $nominal {expr {$value - $base}}]
            lappend rows [list $group [join [lrange $member 0 0] ""].[lindex $member 2] {*}$changes]
            set squares [lmap square $squares change $changes {expr {$square + $change * $change}}]
        }
        lappend rows [list $group rss {*}[lmap square $squares {expr {sqrt($square)}}]]
    }
    return $rows
}

proc devices::main {arguments} {
    variable groups
    variable figures
    if {[lindex $arguments 0] eq "one"} {
        if {[llength $arguments] != 2} {
            error "usage: devices.tcl one JOB_FOLDER"
        }
        return [one [lindex $arguments 1]]
    }
    set chosen [lassign $arguments process jobs]
    if {[llength $arguments] < 2 || ![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: devices.tcl PROCESS JOBS \[GROUP ...\]"
    }
    if {[llength $chosen] > 0} {
        foreach group $chosen {
            if {![dict exists $groups $group]} {
                error "no device group $group"
            }
        }
        set groups [dict filter $groups script {group members} {expr {$group in $chosen}}]
    }
    set work [file join [pwd] devices_$process]
    set list [list [list nominal [file join $work nominal]]]
    prepare [file join $work nominal] $process {}
    foreach {group members} $groups {
        foreach member $members {
            set folder [file join $work [join $member _]]
            prepare $folder $process $member
            lappend list [list $member $folder]
        }
    }
    set logs [run_jobs $list $jobs]
    set nominal [drifts [figures_of [dict get $logs nominal]]]
    set runs [dict create]
    dict for {name log} $logs {
        if {$name ne "nominal"} {
            dict set runs $name [drifts [figures_of $log]]
        }
    }

    puts "process $process, mid codes: offset and gain at 1.8 V, 27 C, and each end's gain (%) and offset (uA) less them"
    puts "rows below nominal: change with one device at +1 sigma, then the root sum of squares of the group"
    puts [format "%-22s %-16s %s" group device [join [lmap name [columns] {format %12s $name}]]]
    puts [format "%-22s %-16s %s" - nominal [join [lmap value $nominal {format %12.4f $value}]]]
    foreach row [group_rows $nominal $runs] {
        puts [format "%-22s %-16s %s" [lindex $row 0] [lindex $row 1] [join [lmap value [lrange $row 2 end] {format %+12.4f $value}]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "one"} {
        measure::post trim {devices::main $argv}
    }
    if {[catch {devices::main $argv} message]} {
        puts stderr "devices: $message"
        exit 1
    }
}
