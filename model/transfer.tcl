# held dc transfer of the transistors against the model's, on one model run:
#   tclsh model/transfer.tcl RUN_FOLDER [JOBS]
set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir records.tcl]
source [file join [file dirname $model_dir] benches sweeps kit.tcl]

namespace eval transfer {}

# the points of records::transfer, dealt into count decks
proc transfer::chunks {points count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "jobs must be a positive whole number, not \"$count\""
    }
    set size [expr {([llength $points] + $count - 1) / $count}]
    set result {}
    for {set first 0} {$first < [llength $points]} {incr first $size} {
        lappend result [lrange $points $first [expr {$first + $size - 1}]]
    }
    return $result
}

# the model run's header and cells, so the core is the one the model was fitted on
proc transfer::transistors {folder points jobs} {
    set text [files::read_text [file join $folder header.spice]]
    if {![regexp -nocase -line {^\s*\.temp\s+(\S+)\s*$} $text -> temp] || ![measure::finite $temp]
            || ![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd] || ![measure::finite $vdd]} {
        error "[file join $folder header.spice]: no temperature or supply"
    }
    set header [bench::filter_header $text]
    set netlist [file join $folder cells.spice]
    if {![file isfile $netlist]} {
        error "$netlist: no such file"
    }
    set work [file join $folder transfer_transistors]
    file delete -force $work
    set decks {}
    set plans {}
    set index 0
    foreach chunk [chunks $points $jobs] {
        set plan [bench::schedule $chunk]
        set deck_folder [file join $work part$index]
        set data [file join $deck_folder transfer.dat]
        lappend decks [list part$index $deck_folder \
            [bench::deck "khold transistor transfer, part $index" $header $netlist $vdd $temp $plan $data]]
        lappend plans part$index [list $plan $data]
        incr index
    }
    kit::run_decks $decks $jobs

    set outputs {}
    foreach {name entry} $plans {
        lassign $entry plan data
        lappend outputs {*}[bench::readings $data [dict get $plan changes_ns]]
    }
    return $outputs
}

proc transfer::main {arguments} {
    lassign $arguments folder jobs
    if {$folder eq "" || [llength $arguments] > 2} {
        error "usage: transfer.tcl RUN_FOLDER \[JOBS\]"
    }
    if {$jobs eq ""} {
        set jobs 4
    }
    set folder [file normalize $folder]

    lassign [records::transfer $folder] inputs modelled
    set points [lmap current $inputs {list $model::mid_code $model::mid_code $current}]
    set measured [transistors $folder $points $jobs]
    set model_fit [records::linearity $inputs $modelled]
    set transistor_fit [records::linearity $inputs $measured]

    puts [format "%8s %12s %12s %14s %14s %12s" iin_ua transistor_ua model_ua transistor_pct model_pct difference]
    foreach in $inputs out $measured model $modelled \
            deviation [dict get $transistor_fit deviations] model_deviation [dict get $model_fit deviations] {
        puts [format "%8.1f %12.4f %12.4f %14.4f %14.4f %+12.4f" $in $out $model $deviation $model_deviation \
            [expr {$model_deviation - $deviation}]]
    }
    foreach name {transistor model} fitted [list $transistor_fit $model_fit] {
        puts "${name}_gain = [format %.6f [dict get $fitted gain]]"
        puts "${name}_offset_ua = [format %.4f [dict get $fitted offset_ua]]"
        puts "${name}_inl_pct_fs = [format %.4f [dict get $fitted inl_pct_fs]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transfer::main $argv} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
