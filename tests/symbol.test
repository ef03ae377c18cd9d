package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root trim files.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-symbol-[pid]]
file mkdir $scratch

set ports [list vdd vss iin iout clk iref gain0 gain1 gain2 gain3 gain4 gain5 \
    offset0 offset1 offset2 offset3 offset4 offset5]

# spice lines, each as its list of fields

proc joined_lines {text} {
    regsub -all {\n\+} $text { } text
    return [lmap line [split $text \n] {regexp -all -inline {\S+} $line}]
}

proc subckt_ports {path name} {
    foreach line [joined_lines [files::read_text $path]] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            set result {}
            foreach field [lrange $line 2 end] {
                if {[string match *=* $field]} {
                    break
                }
                lappend result $field
            }
            return $result
        }
    }
    error "$path: no .subckt $name"
}

proc instance_line {text name} {
    set found {}
    foreach line [joined_lines $text] {
        if {[lindex $line 0] eq $name} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instance lines named $name, expected one"
    }
    return [lindex $found 0]
}

proc included_files {text} {
    set result {}
    foreach line [joined_lines $text] {
        if {[string tolower [lindex $line 0]] eq ".include"} {
            lappend result [lindex $line 1]
        }
    }
    return $result
}

# symbol pins in file order, each {name dir}
proc symbol_pins {path} {
    set result {}
    foreach line [split [files::read_text $path] \n] {
        if {[regexp {^B 5 (?:\S+ ){4}\{(.*)\}\s*$} $line -> attributes]} {
            if {![regexp {\mname=(\S+)} $attributes -> name] || ![regexp {\mdir=(\S+)} $attributes -> dir]} {
                error "$path: pin without a name or a direction: $line"
            }
            lappend result [list $name $dir]
        }
    }
    if {[llength $result] == 0} {
        error "$path: no pins"
    }
    return $result
}

# netlist of the placement schematic

# same command line as the netlist rule of the Makefile, with the macro's
# cells folder on the library path as a chip would have it
proc placement_netlist {} {
    global root scratch env
    if {[auto_execok xschem] eq ""} {
        error "xschem is not installed"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "$rcfile: no such file"
    }

    set home [file join $scratch home]
    file mkdir [file join $home .xschem]
    set netlist [file join $scratch khold_place.spice]
    set log [file join $scratch khold_place.log]
    file delete -force $netlist

    # xschem can exit non-zero after a good netlist, so the file is judged instead
    set status [catch {
        exec env HOME=$home XSCHEM_USER_LIBRARY_PATH=[file join $root cells] \
            xschem -n -s -q -x --rcfile $rcfile -o $scratch \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            [file join $root tests cases khold_place.sch] > $log 2>@1
    } message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "xschem could not be run: $message"
    }
    if {![file isfile $netlist]} {
        error "xschem wrote no netlist: [string trim [files::read_text $log]]"
    }
    return [files::read_text $netlist]
}

# interface

test symbol-1.1 {the top netlist has the pins of the pin table} -body {
    subckt_ports [file join $root spice khold.spice] khold
} -result $ports

test symbol-1.2 {the symbol has the same pins in the same order} -body {
    lmap pin [symbol_pins [file join $root cells khold.sym]] {lindex $pin 0}
} -result $ports

test symbol-1.3 {pin directions follow the pin table} -body {
    symbol_pins [file join $root cells khold.sym]
} -result [lmap port $ports {
    list $port [expr {$port in {vdd vss} ? "inout" : $port eq "iout" ? "out" : "in"}]
}]

# placement

test symbol-2.1 {the placed symbol netlists as one khold instance with every pin in order} -body {
    instance_line [placement_netlist] xkhold
} -result [list xkhold {*}$ports khold]

test symbol-2.2 {the netlist includes the top netlist of the macro} -body {
    set included [included_files [placement_netlist]]
    list [llength $included] [file normalize [lindex $included 0]] [file isfile [lindex $included 0]]
} -result [list 1 [file join $root spice khold.spice] 1]

# garbled inputs

test symbol-3.1 {a missing netlist fails} -body {
    subckt_ports [file join $cases no_such_file.spice] khold
} -returnCodes error -match glob -result {*no such file}

test symbol-3.2 {a netlist without the subcircuit fails} -body {
    subckt_ports [file join $cases empty.dat] khold
} -returnCodes error -match glob -result {*no .subckt khold}

test symbol-3.3 {a netlist without the instance fails} -body {
    instance_line ".subckt khold_place\n.ends\n" xkhold
} -returnCodes error -result {0 instance lines named xkhold, expected one}

test symbol-3.4 {a pin without a direction fails} -body {
    set path [file join $scratch nodir.sym]
    files::write_text $path "B 5 -2.5 -2.5 2.5 2.5 {name=vdd}\n"
    symbol_pins $path
} -returnCodes error -match glob -result {*pin without a name or a direction*}

file delete -force $scratch
cleanupTests
