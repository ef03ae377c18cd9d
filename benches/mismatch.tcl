# mean and spread of the trim bench's figures over a mismatch run, from the
# command log of each sample under FOLDER/spec/trim
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval mismatch {}

# the figures of each sample log, in sample order; every log must hold
# every name, and names defaults to those of the first log
proc mismatch::samples {folder {names {}}} {
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec trim] */command.log]]
    if {[llength $logs] == 0} {
        error "$folder: no sample logs under spec/trim"
    }
    set samples {}
    foreach log $logs {
        set figures [measure::read_figures $log]
        if {[llength $names] == 0} {
            set names [dict keys $figures]
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$log: no $name"
            }
        }
        lappend samples $figures
    }
    return [list $names $samples]
}

proc mismatch::summary {folder} {
    lassign [samples $folder] names samples
    if {[llength $samples] < 2} {
        error "$folder: [llength $samples] sample logs, two at least are needed"
    }

    set lines [list [format "%-28s %12s %12s %12s %12s" figure mean sigma least greatest]]
    foreach name $names {
        set values {}
        foreach figures $samples {
            lappend values [dict get $figures $name]
        }
        lassign [measure::statistics $values] mean sigma least greatest
        dict set spread $name [list $mean $sigma]
        lappend lines [format "%-28s %12.5g %12.5g %12.5g %12.5g" $name $mean $sigma $least $greatest]
    }

    lappend lines "" "samples [llength $samples]"
    foreach {name limit} {gain_err_pct 0.5 offset_ua 1.5} {
        set outside 0
        foreach figures $samples {
            if {abs([dict get $figures $name]) > $limit} {
                incr outside
            }
        }
        lappend lines "$name outside +-$limit: $outside"
    }
    lassign [dict get $spread is_ie_ratio] mean sigma
    lappend lines [format "is_ie_ratio 3 sigma: %.3f %%" [expr {300.0 * $sigma / $mean}]]
    lassign [dict get $spread offset_untrimmed_ua] mean sigma
    lappend lines [format "offset_untrimmed_ua mean %+.3f uA, 3 sigma %.3f uA" $mean [expr {3.0 * $sigma}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: mismatch.tcl FOLDER"
        exit 2
    }
    if {[catch {mismatch::summary [lindex $argv 0]} text]} {
        puts stderr "mismatch: $text"
        exit 1
    }
    puts $text
}
