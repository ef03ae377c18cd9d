package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches sweeps devices.tcl]

set cells ".subckt other a b
XMc a b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt converter vdd vss in out gate ref
XMr1 x1 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=2
XMc in gate vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=7
+ ps=1 nrd=1
Cw1 in vss 5f m=1
.ends"

test cell-1 {the device's statement moves to the shifted model, continuation included} -body {
    lassign [devices::shifted_cell $cells converter XMc] text model
    list $model $text
} -result {sky130_fd_pr__nfet_01v8_lvt {.subckt converter_shifted vdd vss in out gate ref
XMr1 x1 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=2
XMc in gate vss vss sky130_fd_pr__nfet_01v8_lvt_shifted L=2 W=30 nf=7
+ ps=1 nrd=1 nsigma=1
Cw1 in vss 5f m=1
.ends converter_shifted}}

test cell-2 {a device of another name is left alone} -body {
    lindex [devices::shifted_cell $cells converter XMr1] 0
} -match glob -result {*XMr1 x1 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt_shifted L=2 W=80 nf=2 nsigma=1
XMc in gate vss vss sky130_fd_pr__nfet_01v8_lvt L=2*}

test cell-3 {a missing device is an error} -body {
    devices::shifted_cell $cells converter XMq
} -returnCodes error -result {no device XMq in converter}

test cell-4 {a missing cell is an error} -body {
    devices::shifted_cell $cells mirror XMc
} -returnCodes error -result {no subckt mirror in the cells}

test cell-5 {a device that is not from the kit is an error} -body {
    devices::shifted_cell $cells converter Cw1
} -returnCodes error -result {Cw1 in converter is not a kit device}

set top "* top
xsignal vdd vss iin conv_out conv_gate ref_converter converter
xreplica vdd vss replica_in replica_out replica_gate ref_converter converter"

test top-1 {only the named instance moves to the shifted cell} -body {
    devices::shifted_top $top xreplica converter
} -result {* top
xsignal vdd vss iin conv_out conv_gate ref_converter converter
xreplica vdd vss replica_in replica_out replica_gate ref_converter converter_shifted}

test top-2 {an instance of another cell is an error} -body {
    devices::shifted_top $top xsignal bias
} -returnCodes error -result {xsignal is not an instance of bias on one line}

test top-3 {a missing instance is an error} -body {
    devices::shifted_top $top xcore sample_core
} -returnCodes error -result {no instance xcore in the level above}

test model-1 {the kit's threshold draw becomes nsigma} -body {
    lassign [devices::shifted_model sky130_fd_pr__nfet_01v8_lvt] text terms
    list $terms [string match "*.subckt*sky130_fd_pr__nfet_01v8_lvt_shifted*nsigma=0*" $text] \
        [string match "*AGAUSS*" $text] [string match "*.ends sky130_fd_pr__nfet_01v8_lvt_shifted" $text]
} -result {1 1 0 1}

test model-2 {a wrapper passes nsigma to a shifted copy of the resistor it places} -body {
    lassign [devices::shifted_model sky130_fd_pr__res_high_po_5p73] text terms
    list $terms [string match "*sky130_fd_pr__res_high_po_shifted * nsigma=nsigma*" $text] [string match "*AGAUSS*" $text]
} -result {2 1 0}

test model-3 {a name the kit does not have is an error} -body {
    devices::shifted_model sky130_fd_pr__nfet_nokit
} -returnCodes error -result {no kit subckt sky130_fd_pr__nfet_nokit}

set devices::groups {first {{xa cell A} {xb cell B}} second {{xc cell C}}}
set devices::figures {one two}

test rows-1 {changes from nominal and the root sum of squares of each group} -body {
    set runs [dict create {xa cell A} {13.0 -1.0} {xb cell B} {14.0 1.0} {xc cell C} {10.0 0.5}]
    lmap row [devices::group_rows {10.0 0.0} $runs] {
        lmap value $row {if {[string is double -strict $value]} {format %.4f $value} else {set value}}
    }
} -result {{first xa.A 3.0000 -1.0000} {first xb.B 4.0000 1.0000} {first rss 5.0000 1.4142} {second xc.C 0.0000 0.5000} {second rss 0.0000 0.5000}}

test rows-2 {the members in the other order give the same group figure} -body {
    set devices::groups {first {{xb cell B} {xa cell A}}}
    set runs [dict create {xa cell A} {13.0 -1.0} {xb cell B} {14.0 1.0}]
    format %.4f [lindex [devices::group_rows {10.0 0.0} $runs] end 2]
} -result 5.0000

test drifts-1 {each end less the 1.8 V, 27 C figure, in the figures' order} -body {
    set devices::figures {offset_untrimmed_ua gain_untrimmed_pct a b c d}
    lmap value [devices::drifts {1.0 0.5 0.75 1.5 0.25 -1.0}] {format %.4f $value}
} -result {1.0000 0.5000 0.2500 0.5000 -0.2500 -2.0000}

test drifts-2 {a short list is an error} -body {
    set devices::figures {offset_untrimmed_ua gain_untrimmed_pct a b}
    devices::drifts {1.0 0.5 0.75}
} -returnCodes error -result {3 figures, expected 4}

set devices::figures {one two}

test figures-1 {figures read from a run's output} -body {
    devices::figures_of "one = 1.5\nother = 3\ntwo = -2e-3\n"
} -result {1.5 -2e-3}

test figures-2 {a missing figure is an error} -body {
    devices::figures_of "one = 1.5\n"
} -returnCodes error -result {no figure two in the log}

test figures-3 {a garbled figure is an error} -body {
    devices::figures_of "one = 1.5\ntwo = 2,0\n"
} -returnCodes error -result {no figure two in the log}

test command-1 {a wrong job count is a usage error} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches sweeps devices.tcl] tt x 2>@1} output] $output
} -match glob -result {1 {devices: usage: devices.tcl PROCESS JOBS*}}

test command-2 {an unknown group is an error} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches sweeps devices.tcl] tt 1 spare 2>@1} output] $output
} -match glob -result {1 {devices: no device group spare*}}

cleanupTests
