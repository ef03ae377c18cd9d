# the step bench at slow_hot on the cells as built and with one cascode gate
# line at a time given several times its decoupling, which cuts the memory
# that a step leaves on it: acquisition shows whether the output depends on it
source [file join [file dirname [file normalize [info script]]] kit.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure.tcl]

set work [file join [pwd] bias_lines]
set junctions {ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'}

# {name capacitor added to the top level}
set variants [list \
    [list built {}] \
    [list vcasp "xextra vdd vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=400 nf=40 $junctions"] \
    [list vcasn "xextra vss vcasn vss vss sky130_fd_pr__nfet_01v8 L=8 W=900 nf=90 $junctions"]]

proc deck {extra folder} {
    global root
    set top [files::read_text [file join $root spice khold.spice]]
    if {$extra ne ""} {
        if {[string first ".ends khold_open" $top] < 0} {
            error "no khold_open in the top level"
        }
        set top [string map [list ".ends khold_open" "$extra\n.ends khold_open"] $top]
    }
    files::write_text [file join $folder khold.spice] $top

    set cells ""
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        append cells [files::read_text [file join $root build cells $cell.spice]] \n
    }
    files::write_text [file join $folder cells.spice] $cells

    set text [files::read_text [file join $root benches step.sp]]
    foreach line {".include spice/khold.spice" ".include benches/fixture.spice" ".param vdd=1.8"} {
        if {[string first $line $text] < 0} {
            error "the step bench has no line \"$line\""
        }
    }
    return [string map [list \
        ".include spice/khold.spice" "[kit::header ss]\n.temp 85\n.include cells.spice\n.include khold.spice" \
        ".include benches/fixture.spice" ".include [file join $root benches fixture.spice]" \
        ".param vdd=1.8" ".param vdd=1.7"] $text]
}

set jobs {}
foreach variant $variants {
    lassign $variant name extra
    set folder [file join $work $name]
    file mkdir $folder
    lappend jobs [list $name $folder [deck $extra $folder]]
}
kit::run_decks $jobs 3

set names {vcasn vcasp tail_gate mirror_gate casc}
puts [format "%-8s %8s %8s %s" variant rise_ns fall_ns [join [lmap name $names {format %11s ${name}_mv}]]]
foreach variant $variants {
    set name [lindex $variant 0]
    set folder [file join $work $name]
    set data [measure::read_columns [file join $folder step.dat] {time clk input iout}]
    set lines [measure::read_columns [file join $folder lines.dat] [list time {*}$names]]
    set times [dict get $data time]
    if {[dict get $lines time] ne $times} {
        error "$name: lines.dat and step.dat hold different time points"
    }
    set acquisition {}
    foreach entry [measure::settling $times [dict get $data clk] [dict get $data input] [dict get $data iout] 0.005] {
        lappend acquisition [format %8.2f [expr {1e9 * [lindex $entry 2]}]]
    }
    if {[llength $acquisition] != 2} {
        error "$name: [llength $acquisition] steps, not 2"
    }
    set memory {}
    foreach line $names {
        set worst [measure::worst [lmap entry [measure::memory $times [dict get $data clk] [dict get $data input] [dict get $lines $line]] {
            lindex $entry 1
        }] abs]
        lappend memory [format %+11.3f [expr {1e3 * $worst}]]
    }
    puts [format "%-8s %s %s" $name [join $acquisition] [join $memory]]
}
