package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model transfer.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-transfer-[pid]]
file mkdir $scratch

test chunks-1 {points dealt into decks in their order, the last deck shorter} -body {
    transfer::chunks {a b c d e f g} 3
} -result {{a b c} {d e f} g}

test chunks-2 {one deck holds every point} -body {
    transfer::chunks {a b c} 1
} -result {{a b c}}

test chunks-3 {more decks than points} -body {
    transfer::chunks {a b} 4
} -result {a b}

test chunks-4 {a garbled job count is an error} -body {
    transfer::chunks {a b} 2x
} -returnCodes error -result {jobs must be a positive whole number, not "2x"}

test chunks-5 {no job is an error} -body {
    transfer::chunks {a b} 0
} -returnCodes error -result {jobs must be a positive whole number, not "0"}

test transistors-1 {a run folder without a header is an error} -body {
    transfer::transistors [file join $scratch none] {{32 32 30}} 1
} -returnCodes error -match glob -result {*header.spice: no such file}

test transistors-2 {a header without its supply is an error} -body {
    file mkdir [file join $scratch nosupply]
    files::write_text [file join $scratch nosupply header.spice] ".lib kit tt\n.temp 27\n"
    transfer::transistors [file join $scratch nosupply] {{32 32 30}} 1
} -returnCodes error -match glob -result {*header.spice: no temperature or supply}

test transistors-3 {a run folder without its cells is an error} -body {
    file mkdir [file join $scratch nocells]
    files::write_text [file join $scratch nocells header.spice] ".lib kit tt\n.temp 27\n.param vdd=1.8\n"
    transfer::transistors [file join $scratch nocells] {{32 32 30}} 1
} -returnCodes error -match glob -result {*cells.spice: no such file}

test command-1 {no run folder is a usage error} -body {
    list [catch {exec [info nameofexecutable] [file join $root model transfer.tcl] 2>@1} output] $output
} -match glob -result {1 {transfer: usage: transfer.tcl RUN_FOLDER*}}

file delete -force $scratch
cleanupTests
