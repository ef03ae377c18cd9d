# device sizes, which cells/sample_core.sch repeats
set pair_model       nfet_01v8_lvt
set pair_w           4.3
set pair_l           2
set pair_nf          3
set dummy_nf         1

set pswitch_model    pfet_01v8_lvt
set pswitch_w        15
set pswitch_l        0.35
set pswitch_nf       8
set pdummy_nf        4

set nswitch_model    nfet_01v8_lvt
set nswitch_w        5
set nswitch_l        0.35
set nswitch_nf       1

set cascode_model    nfet_01v8_lvt
set cascode_w        20
set cascode_l        0.5
set cascode_nf       24

set mim_side         10.86
set mim_rows         4
set mim_columns      4

# wiring pitch and clearances, um
set bus_w            0.5
set bus_pitch        0.9
set ring_w           0.6
set clearance        0.6
set line_w           0.5

if {[info exists ::env(LAYOUT_OUT)]} {
    set out $::env(LAYOUT_OUT)
} else {
    set out build/gds
}
file mkdir $out

drc off
load sample_core
units microns
box 0 0 0 0

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc tag {name layer x0 y0 x1 y1 {index 0}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc place {cell x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell child 0 0
}

# one generated cell per device size; returns the cell and its channel box
proc device {model w l nf} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model prototype \
        w $w l $l nf $nf guard 0 botc 0 full_metal 1
    set cell [instance list celldef prototype]
    load sample_core
    select cell prototype
    delete
    load $cell
    select top cell
    set whole [box values]
    select clear
    box values {*}$whole
    select area allfets
    set channel [select bbox]
    select clear
    load sample_core
    set width [expr {[lindex $channel 2] - [lindex $channel 0]}]
    if {abs($width - ($nf * $l + ($nf - 1) * 0.29)) > 0.011} {
        error "$model: channel $channel does not hold $nf fingers of $l um"
    }
    return [list $cell $channel $l $nf]
}

# places a device and returns its strip positions and channel edges
proc put {device x y} {
    lassign $device cell channel l nf
    place $cell $x $y
    lassign $channel x0 y0 x1 y1
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $x0 - 0.145 + $k * ($l + 0.29)}]
    }
    return [dict create strips $strips left [expr {$x + $x0}] right [expr {$x + $x1}] \
        bottom [expr {$y + $y0}] top [expr {$y + $y1}]]
}

# gate pads joined by a bar that reaches over every gate-zone bus
proc gate_bar {placed buses} {
    global bus_pitch
    set top [expr {[dict get $placed top] + 0.36 + $buses * $bus_pitch}]
    rect m1 [expr {[dict get $placed left] + 0.02}] [expr {[dict get $placed top] + 0.16}] \
        [expr {[dict get $placed right] - 0.02}] $top
    return $top
}

proc gate_bus_y {placed index} {
    global bus_pitch bus_w
    set y0 [expr {[dict get $placed top] + 0.46 + $index * $bus_pitch}]
    return [list $y0 [expr {$y0 + $bus_w}]]
}

proc gate_via {placed index} {
    lassign [gate_bus_y $placed $index] y0 y1
    set middle [expr {([dict get $placed left] + [dict get $placed right]) / 2.0}]
    set half [expr {min(0.5, ([dict get $placed right] - [dict get $placed left]) / 2.0 - 0.04)}]
    rect via1 [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1
}

# source and drain strips run down through the channel below the device
proc channel_bus_y {bottom index} {
    global bus_pitch bus_w
    set y1 [expr {$bottom - 0.5 - $index * $bus_pitch}]
    return [list [expr {$y1 - $bus_w}] $y1]
}

proc channel_floor {bottom buses} {
    global bus_pitch
    return [expr {$bottom - 0.2 - $buses * $bus_pitch}]
}

proc strip {x top floor} {
    rect m1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] $floor
}

proc strip_via {x bottom index} {
    lassign [channel_bus_y $bottom $index] y0 y1
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc bus {layer x0 x1 y0 y1} {
    rect $layer $x0 $y0 $x1 $y1
}

proc via2_at {x y0 y1} {
    rect via2 [expr {$x - 0.2}] [expr {$y0 + 0.05}] [expr {$x + 0.2}] [expr {$y1 - 0.05}]
}

# tap ring of width ring_w around an inner box
proc ring {kind xa y0 xb y1} {
    global ring_w
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set ox0 [expr {$x0 - $ring_w}]
    set oy0 [expr {$y0 - $ring_w}]
    set ox1 [expr {$x1 + $ring_w}]
    set oy1 [expr {$y1 + $ring_w}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $oy0 $x0 $oy1] [list $x1 $oy0 $ox1 $oy1]]
    foreach side $sides {
        rect $diffusion {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }
    set inset [expr {($ring_w - 0.17) / 2.0}]
    set cuts [list \
        [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$ox0 + $inset + 0.17}] [expr {$oy1 - $inset}]] \
        [list [expr {$x1 + $inset}] [expr {$oy0 + $inset}] [expr {$x1 + $inset + 0.17}] [expr {$oy1 - $inset}]] \
        [list [expr {$x0 + 0.3}] [expr {$oy0 + $inset}] [expr {$x1 - 0.3}] [expr {$oy0 + $inset + 0.17}]] \
        [list [expr {$x0 + 0.3}] [expr {$y1 + $inset}] [expr {$x1 - 0.3}] [expr {$y1 + $inset + 0.17}]]]
    foreach cut $cuts {
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# device prototypes
set pair_unit [device $pair_model $pair_w $pair_l $pair_nf]
set dummy     [device $pair_model $pair_w $pair_l $dummy_nf]
set pswitch   [device $pswitch_model $pswitch_w $pswitch_l $pswitch_nf]
set pdummy    [device $pswitch_model $pswitch_w $pswitch_l $pdummy_nf]
set nswitch   [device $nswitch_model $nswitch_w $nswitch_l $nswitch_nf]
set cascode   [device $cascode_model $cascode_w $cascode_l $cascode_nf]

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 prototype w $mim_side l $mim_side nx 1 ny 1
set mim_cell [instance list celldef prototype]
load sample_core
select cell prototype
delete
load $mim_cell
select top cell
set whole [box values]
foreach layer {m3 mimcc} {
    select clear
    box values {*}$whole
    select area $layer
    set mim_box($layer) [select bbox]
}
select clear
load sample_core

# cascodes, Mc1 left and Mc2 right, one ring around both
set cascode_gap 3.0
set cascode_half [expr {([lindex $cascode 1 2] - [lindex $cascode 1 0]) / 2.0 + 0.29}]
set cascode_x [expr {$cascode_gap / 2.0 + $cascode_half}]
set floor_y [expr {$ring_w + $clearance}]
set cascode_bottom [expr {$floor_y + 0.2 + 2 * $bus_pitch}]
set cascode_y [expr {$cascode_bottom - [lindex $cascode 1 1]}]
set mc1 [put $cascode [expr {-$cascode_x}] $cascode_y]
set mc2 [put $cascode $cascode_x $cascode_y]
set cascode_top [gate_bar $mc1 1]
gate_bar $mc2 1
gate_via $mc1 0
gate_via $mc2 0

set cascode_ring [ring p [expr {-$cascode_x - $cascode_half - $clearance}] $ring_w \
    [expr {$cascode_x + $cascode_half + $clearance}] [expr {$cascode_top + $clearance}]]

# pair rows, ABBA over BAAB, each with a dummy at both ends
set unit_half [expr {([lindex $pair_unit 1 2] - [lindex $pair_unit 1 0]) / 2.0 + 0.29}]
set dummy_half [expr {([lindex $dummy 1 2] - [lindex $dummy 1 0]) / 2.0 + 0.29}]
set unit_gap 1.0
set unit_pitch [expr {2 * $unit_half + $unit_gap}]
set dummy_x [expr {1.5 * $unit_pitch + $unit_half + $unit_gap + $dummy_half}]
set pair_half [expr {$dummy_x + $dummy_half}]

set pair_floor [lindex $cascode_ring 3]
set row_floor(2) [expr {$pair_floor + $clearance}]
set row_bottom(2) [expr {$row_floor(2) + 0.2 + 3 * $bus_pitch}]
set row_top(2) [expr {$row_bottom(2) + $pair_w}]
set row_bottom(1) [expr {$row_top(2) + 0.36 + 2 * $bus_pitch + 0.6 + 0.2 + 3 * $bus_pitch}]
set row_top(1) [expr {$row_bottom(1) + $pair_w}]
set row_floor(1) [channel_floor $row_bottom(1) 3]

set pair_ring_inner [expr {$pair_half + $clearance}]
set d_line [expr {max([lindex $cascode_ring 2], $pair_ring_inner + $ring_w) + 1.0}]

set row_order(1) {A B B A}
set row_order(2) {B A A B}
# gate buses: hold_signal and hold_replica swap places between the rows, like d1 and d2
set gate_slot(1) {A 1 B 0}
set gate_slot(2) {A 0 B 1}
set channel_slot(1) {A 0 tail 1 B 2}
set channel_slot(2) {A 2 tail 1 B 0}

foreach row {1 2} {
    set unit_y [expr {$row_bottom($row) - [lindex $pair_unit 1 1]}]
    set units {}
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {($i - 1.5) * $unit_pitch}]
        set placed [put $pair_unit $x $unit_y]
        set side [lindex $row_order($row) $i]
        set bar_top [gate_bar $placed 2]
        gate_via $placed [dict get $gate_slot($row) $side]
        set k 0
        foreach x_strip [dict get $placed strips] {
            set position [expr {$i < 2 ? $k : $pair_nf - $k}]
            set role [expr {$position % 2 == 0 ? "tail" : $side}]
            strip $x_strip $row_bottom($row) $row_floor($row)
            strip_via $x_strip $row_bottom($row) [dict get $channel_slot($row) $role]
            incr k
        }
        lappend units $placed
    }

    # dummies: gate, source and drain on the ring
    foreach sign {-1 1} {
        set placed [put $dummy [expr {$sign * $dummy_x}] [expr {$row_bottom($row) - [lindex $dummy 1 1]}]]
        set outer [expr {$sign * $pair_ring_inner}]
        set inner [expr {$sign < 0 ? [dict get $placed right] - 0.02 : [dict get $placed left] + 0.02}]
        rect m1 $inner [expr {$row_top($row) + 0.16}] $outer $bar_top
        foreach x_strip [dict get $placed strips] {
            strip $x_strip $row_bottom($row) $row_floor($row)
        }
        rect m1 [lindex [dict get $placed strips] 0] $row_floor($row) $outer [expr {$row_floor($row) + 0.4}]
        rect m1 [lindex [dict get $placed strips] end] $row_floor($row) $outer [expr {$row_floor($row) + 0.4}]
    }

    set first [lindex [dict get [lindex $units 0] strips] 0]
    set last [lindex [dict get [lindex $units 3] strips] end]
    set gate_row($row) [list [gate_bus_y [lindex $units 0] [dict get $gate_slot($row) A]] \
        [gate_bus_y [lindex $units 0] [dict get $gate_slot($row) B]]]
    set channel_row($row) [list [channel_bus_y $row_bottom($row) [dict get $channel_slot($row) A]] \
        [channel_bus_y $row_bottom($row) [dict get $channel_slot($row) tail]] \
        [channel_bus_y $row_bottom($row) [dict get $channel_slot($row) B]]]
    set top_of_row($row) $bar_top
    lassign $channel_row($row) y_d1 y_tail y_d2
    bus m2 [expr {-$d_line}] [expr {$last + 0.2}] {*}$y_d1
    bus m2 [expr {$first - 0.2}] $d_line {*}$y_d2
    bus m2 [expr {$first - 0.2}] [expr {$last + 0.2}] {*}$y_tail
}

set pair_ring [ring p [expr {-$pair_ring_inner}] $pair_floor $pair_ring_inner \
    [expr {$top_of_row(1) + $clearance}]]

# hold capacitors: checkerboard of units, A top plates on hold_signal, B on hold_replica
set margin 2.0
set mim_w [expr {[lindex $mim_box(m3) 2] - [lindex $mim_box(m3) 0]}]
set mim_h [expr {[lindex $mim_box(m3) 3] - [lindex $mim_box(m3) 1]}]
set mim_pitch_x [expr {$mim_w + 0.6}]
set mim_pitch_y [expr {$mim_h + 1.6}]
set sheet_x [expr {($mim_columns * $mim_pitch_x - 0.6) / 2.0 + $margin}]
set sheet_bottom [expr {[lindex $pair_ring 3] - 1.4}]
set sheet_top [expr {$sheet_bottom + 2 * $margin + $mim_rows * $mim_pitch_y - 1.6}]
rect m3 [expr {-$sheet_x}] $sheet_bottom $sheet_x $sheet_top

set spine_x0 [expr {$sheet_x + 1.0}]
set spine_x1 [expr {$sheet_x + 2.5}]
set plate_x0 [lindex $mim_box(mimcc) 0]
set plate_x1 [lindex $mim_box(mimcc) 2]
set plate_y1 [lindex $mim_box(mimcc) 3]
set tab_half 1.5
for {set r 0} {$r < $mim_rows} {incr r} {
    set yc [expr {$sheet_top - $margin - $mim_h / 2.0 - $r * $mim_pitch_y}]
    for {set c 0} {$c < $mim_columns} {incr c} {
        set xc [expr {-$sheet_x + $margin + $mim_w / 2.0 + $c * $mim_pitch_x}]
        place $mim_cell [expr {$xc - ([lindex $mim_box(m3) 0] + [lindex $mim_box(m3) 2]) / 2.0}] \
            [expr {$yc - ([lindex $mim_box(m3) 1] + [lindex $mim_box(m3) 3]) / 2.0}]
        set side [expr {($r + $c) % 2 == 0 ? "A" : "B"}]
        # A plates of even rows and B plates of odd rows reach up, so each channel holds one bus
        set up [expr {($side eq "A") == ($r % 2 == 0)}]
        set channel [expr {$up ? $r : $r + 1}]
        set tab_x [expr {$xc - ([lindex $mim_box(m3) 0] + [lindex $mim_box(m3) 2]) / 2.0 + ($plate_x0 + $plate_x1) / 2.0}]
        set plate_edge [expr {$yc + ($up ? 1 : -1) * $plate_y1}]
        set bus_y [expr {$yc + ($up ? 1 : -1) * ($mim_pitch_y / 2.0)}]
        rect m4 [expr {$tab_x - $tab_half}] $plate_edge [expr {$tab_x + $tab_half}] $bus_y
        lappend channel_x($channel) [expr {$tab_x - $tab_half}] [expr {$tab_x + $tab_half}]
        set channel_side($channel) $side
    }
}
for {set channel 0} {$channel <= $mim_rows} {incr channel} {
    set y [expr {$sheet_top - $margin + 0.8 - $channel * $mim_pitch_y}]
    set xs [lsort -real $channel_x($channel)]
    if {$channel_side($channel) eq "A"} {
        rect m4 [expr {-$spine_x1}] [expr {$y - 0.4}] [lindex $xs end] [expr {$y + 0.4}]
    } else {
        rect m4 [lindex $xs 0] [expr {$y - 0.4}] $spine_x1 [expr {$y + 0.4}]
    }
}

# switches: NMOS, PMOS and PMOS dummy side by side, signal at the left and replica mirrored at the right
set switch_top [expr {$sheet_top - $ring_w - $clearance - 0.36 - 2 * $bus_pitch}]
set nswitch_half [expr {([lindex $nswitch 1 2] - [lindex $nswitch 1 0]) / 2.0 + 0.29}]
set pswitch_half [expr {([lindex $pswitch 1 2] - [lindex $pswitch 1 0]) / 2.0 + 0.29}]
set nswitch_x [expr {$spine_x1 + 1.0 + $ring_w + $clearance + $nswitch_half}]
set nring_outer [expr {$nswitch_x + $nswitch_half + $clearance + $ring_w}]
set pswitch_x [expr {$nring_outer + 1.5 + 0.4 + $ring_w + $clearance + $pswitch_half}]
set pdummy_half [expr {([lindex $pdummy 1 2] - [lindex $pdummy 1 0]) / 2.0 + 0.29}]
# the two n-wells overlap, so both tap rings sit in one well
set pdummy_x [expr {$pswitch_x + $pswitch_half + 2 * ($clearance + $ring_w) + 0.6 + $pdummy_half}]
set switch_bottom [expr {$switch_top - $pswitch_w}]
set switch_floor [channel_floor $switch_bottom 2]
set edge_x [expr {$pdummy_x + $pdummy_half + $clearance + $ring_w + 0.9}]

foreach sign {-1 1} net {signal replica} {
    set pmos [put $pswitch [expr {$sign * $pswitch_x}] [expr {$switch_top - [lindex $pswitch 1 3]}]]
    set dummy_switch [put $pdummy [expr {$sign * $pdummy_x}] [expr {$switch_top - [lindex $pdummy 1 3]}]]
    set nmos [put $nswitch [expr {$sign * $nswitch_x}] [expr {$switch_top - [lindex $nswitch 1 3]}]]
    set bar_top [gate_bar $pmos 2]
    gate_bar $nmos 2
    gate_bar $dummy_switch 2
    gate_via $pmos 1
    gate_via $nmos 0
    gate_via $dummy_switch 0
    set k 0
    foreach x_strip [dict get $pmos strips] {
        strip $x_strip $switch_bottom $switch_floor
        strip_via $x_strip $switch_bottom [expr {$k % 2 == 0 ? 0 : 1}]
        incr k
    }
    set k 0
    foreach x_strip [dict get $nmos strips] {
        strip $x_strip [dict get $nmos bottom] $switch_floor
        strip_via $x_strip $switch_bottom [expr {($sign < 0) == ($k == 0) ? 0 : 1}]
        incr k
    }
    foreach x_strip [dict get $dummy_switch strips] {
        strip $x_strip $switch_bottom $switch_floor
        strip_via $x_strip $switch_bottom 1
    }
    lassign [channel_bus_y $switch_bottom 0] in_y0 in_y1
    lassign [channel_bus_y $switch_bottom 1] hold_y0 hold_y1
    set inner_strip [lindex [lsort -real [concat [dict get $nmos strips] [dict get $pmos strips]]] \
        [expr {$sign < 0 ? "end" : 0}]]
    set outer_strip [lindex [lsort -real [dict get $dummy_switch strips]] [expr {$sign < 0 ? 0 : "end"}]]
    bus m2 [expr {$sign * $edge_x}] [expr {$inner_strip - $sign * 0.2}] $in_y0 $in_y1
    bus m2 [expr {$outer_strip + $sign * 0.2}] [expr {$sign * $spine_x0}] $hold_y0 $hold_y1
    tag in_$net m2 [expr {$sign * $edge_x}] $in_y0 [expr {$sign * ($edge_x - 0.5)}] $in_y1 [expr {$sign < 0 ? 3 : 4}]

    # hold node from the switch channel to the spine
    rect via2 [expr {$sign * $spine_x0 + $sign * 0.3}] [expr {$hold_y0 + 0.05}] [expr {$sign * $spine_x1 - $sign * 0.3}] [expr {$hold_y1 - 0.05}]
    rect m3 [expr {$sign * $spine_x0}] [expr {$hold_y0 - 0.3}] [expr {$sign * $spine_x1}] [expr {$hold_y1 + 0.3}]
    rect via3 [expr {$sign * $spine_x0 + $sign * 0.2}] [expr {$hold_y0 - 0.2}] [expr {$sign * $spine_x1 - $sign * 0.2}] [expr {$hold_y1 + 0.2}]

    set pring [ring n [expr {$sign * ($pswitch_x - $pswitch_half - $clearance)}] [expr {$switch_floor - $clearance}] \
        [expr {$sign * ($pswitch_x + $pswitch_half + $clearance)}] [expr {$bar_top + $clearance}]]
    rect nwell [expr {[lindex $pring 0] - 0.4}] [expr {[lindex $pring 1] - 0.4}] \
        [expr {[lindex $pring 2] + 0.4}] [expr {[lindex $pring 3] + 0.4}]
    set dring [ring n [expr {$sign * ($pdummy_x - $pdummy_half - $clearance)}] [expr {$switch_floor - $clearance}] \
        [expr {$sign * ($pdummy_x + $pdummy_half + $clearance)}] [expr {$bar_top + $clearance}]]
    rect nwell [expr {[lindex $dring 0] - 0.4}] [expr {[lindex $dring 1] - 0.4}] \
        [expr {[lindex $dring 2] + 0.4}] [expr {[lindex $dring 3] + 0.4}]
    ring p [expr {$sign * ($nswitch_x - $nswitch_half - $clearance)}] [expr {$switch_floor - $clearance}] \
        [expr {$sign * ($nswitch_x + $nswitch_half + $clearance)}] [expr {$bar_top + $clearance}]

    # nmos ring to the sheet
    set strap_y [expr {([dict get $nmos bottom] + [dict get $nmos top]) / 2.0}]
    rect m1 [expr {$sign * ($nswitch_x - $nswitch_half - $clearance)}] [expr {$strap_y - 0.3}] \
        [expr {$sign * ($sheet_x - 1.0)}] [expr {$strap_y + 0.3}]
    rect via1 [expr {$sign * ($sheet_x - 1.8)}] [expr {$strap_y - 0.25}] [expr {$sign * ($sheet_x - 1.0)}] [expr {$strap_y + 0.25}]
    rect via2 [expr {$sign * ($sheet_x - 1.8)}] [expr {$strap_y - 0.25}] [expr {$sign * ($sheet_x - 1.0)}] [expr {$strap_y + 0.25}]

    set gate_y($net) [list [gate_bus_y $pmos 1] [gate_bus_y $pmos 0]]
    set ring_top $pring
}

# clock lines across the core, under the sheet
lassign $gate_y(signal) track_b_y track_y
set clock_x [expr {$pswitch_x + $pswitch_half - 0.02}]
set dummy_clock_x [expr {$pdummy_x + $pdummy_half - 0.02}]
bus m2 [expr {-$clock_x}] $clock_x {*}$track_b_y
bus m2 [expr {-$dummy_clock_x}] $dummy_clock_x {*}$track_y
tag track m2 -0.5 {*}[lindex $track_y 0] 0.5 [lindex $track_y 1] 5
tag track_b m2 -0.5 {*}[lindex $track_b_y 0] 0.5 [lindex $track_b_y 1] 6

# vdd on the top side of the n-tap rings
set vdd_y0 [expr {[lindex $ring_top 3] - $ring_w}]
set vdd_y1 [lindex $ring_top 3]
bus m2 [expr {-$pdummy_x - $pdummy_half}] [expr {$pdummy_x + $pdummy_half}] $vdd_y0 $vdd_y1
foreach sign {-1 1} {
    foreach x [list $pswitch_x $pdummy_x] half [list $pswitch_half $pdummy_half] {
        rect via1 [expr {$sign * ($x - $half)}] [expr {$vdd_y0 + 0.05}] \
            [expr {$sign * ($x + $half)}] [expr {$vdd_y1 - 0.05}]
    }
}
tag vdd m2 -0.5 $vdd_y0 0.5 $vdd_y1 1

# sheet to the pair ring
set tie_y0 [expr {[lindex $pair_ring 3] - $ring_w + 0.05}]
set tie_y1 [expr {[lindex $pair_ring 3] - 0.05}]
foreach x [list [expr {1.5 - $pair_ring_inner}] -4.0 4.0 [expr {$pair_ring_inner - 1.5}]] {
    rect via1 [expr {$x - 0.5}] $tie_y0 [expr {$x + 0.5}] $tie_y1
    rect via2 [expr {$x - 0.5}] $tie_y0 [expr {$x + 0.5}] $tie_y1
}
tag vss m1 -1.0 [lindex $cascode_ring 1] 1.0 [expr {[lindex $cascode_ring 1] + $ring_w}] 2

# hold lines from the spines down to the pair gate buses
foreach sign {-1 1} index {0 1} name {hold_signal hold_replica} {
    set low [lindex $gate_row(2) $index]
    set high [lindex $gate_row(1) $index]
    bus m2 [expr {$sign * $spine_x1}] [expr {-$sign * ($pair_ring_inner - 0.5)}] {*}$low
    bus m2 [expr {$sign * $spine_x1}] [expr {-$sign * ($pair_ring_inner - 0.5)}] {*}$high
    rect m3 [expr {$sign * $spine_x0}] [expr {[lindex $low 0] - 0.1}] [expr {$sign * $spine_x1}] [expr {[lindex $high 1] + 0.3}]
    foreach y [list $low $high] {
        rect via2 [expr {$sign * $spine_x0 + $sign * 0.3}] [expr {[lindex $y 0] + 0.05}] \
            [expr {$sign * $spine_x1 - $sign * 0.3}] [expr {[lindex $y 1] - 0.05}]
    }
    rect via3 [expr {$sign * $spine_x0 + $sign * 0.2}] [expr {[lindex $high 0] - 0.2}] \
        [expr {$sign * $spine_x1 - $sign * 0.2}] [expr {[lindex $high 1] + 0.2}]
    rect m4 [expr {$sign * $spine_x0}] [expr {[lindex $high 0] - 0.3}] [expr {$sign * $spine_x1}] \
        [expr {$sheet_top - $margin + 1.2}]
    tag $name m4 [expr {$sign * $spine_x0}] [expr {[lindex $high 0] - 0.3}] [expr {$sign * $spine_x1}] [expr {[lindex $high 1] + 0.3}]
}

# d1 and d2 from the pair channels down to the cascode sources
lassign [channel_bus_y $cascode_bottom 0] source_y0 source_y1
lassign [channel_bus_y $cascode_bottom 1] drain_y0 drain_y1
foreach sign {-1 1} placed [list $mc1 $mc2] index {0 2} name {d1 d2} port {drain1 drain2} {
    set k 0
    foreach x_strip [dict get $placed strips] {
        strip $x_strip [dict get $placed bottom] $floor_y
        strip_via $x_strip $cascode_bottom [expr {$k % 2 == 0 ? 0 : 1}]
        incr k
    }
    set strips [lsort -real [dict get $placed strips]]
    set inner [expr {$sign < 0 ? [lindex $strips end] : [lindex $strips 0]}]
    bus m2 [expr {$sign * $d_line}] [expr {$inner - $sign * 0.2}] $source_y0 $source_y1
    bus m2 [expr {$sign * $edge_x}] [expr {$inner - $sign * 0.2}] $drain_y0 $drain_y1
    set x_line [expr {$sign * $d_line}]
    set top_y [lindex $channel_row(1) $index]
    rect m3 [expr {$x_line - $line_w / 2.0}] [expr {$source_y0 - 0.1}] [expr {$x_line + $line_w / 2.0}] [expr {[lindex $top_y 1] + 0.1}]
    via2_at $x_line $source_y0 $source_y1
    via2_at $x_line {*}[lindex $channel_row(2) $index]
    via2_at $x_line {*}$top_y
    tag $name m3 [expr {$x_line - $line_w / 2.0}] [expr {$source_y1 + 1.0}] [expr {$x_line + $line_w / 2.0}] [expr {$source_y1 + 1.5}]
    tag $port m2 [expr {$sign * $edge_x}] $drain_y0 [expr {$sign * ($edge_x - 0.5)}] $drain_y1 [expr {$sign < 0 ? 8 : 9}]
}

# vcasn across both cascode gates
lassign [gate_bus_y $mc1 0] vcasn_y0 vcasn_y1
bus m2 [dict get $mc1 left] [dict get $mc2 right] $vcasn_y0 $vcasn_y1
tag vcasn m2 [expr {-$cascode_gap / 2.0 - 1.0}] $vcasn_y0 [expr {-$cascode_gap / 2.0}] $vcasn_y1 10

# tail down the axis
set tail_top [lindex $channel_row(1) 1]
set tail_bottom [expr {[lindex $cascode_ring 1] - 1.0}]
rect m3 [expr {-$line_w / 2.0}] $tail_bottom [expr {$line_w / 2.0}] [expr {[lindex $tail_top 1] + 0.1}]
via2_at 0 {*}$tail_top
via2_at 0 {*}[lindex $channel_row(2) 1]
tag tail m3 [expr {-$line_w / 2.0}] $tail_bottom [expr {$line_w / 2.0}] [expr {$tail_bottom + 0.5}] 7

select top cell
gds write $out/sample_core.gds
quit -noprompt
