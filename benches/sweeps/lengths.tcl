# length sweep of Mc and the pair in the whole macro: hold-mode gain at mid
# codes at the trim bench's five supply and temperature points at tt, ss and
# ff, acquisition at slow_hot, and each device's threshold mismatch and area
source [file join [file dirname [file normalize [info script]]] kit.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim bench.tcl]

set work [file join [pwd] lengths]
set points {{1.8 27} {1.7 0} {1.7 85} {1.9 0} {1.9 85}}
set nominal {1.8 27}

# threshold mismatch in mV um, from the kit's mismatch models
set avt [dict create nfet_01v8 3.36 nfet_01v8_lvt 5.46]

# {model Mc_l Mc_w Mc_nf pair_l pair_w pair_nf}
set candidates {
    {nfet_01v8     1.5 27 6  2 57  12}
    {nfet_01v8_lvt 1.5 27 6  4 136 24}
    {nfet_01v8_lvt 2   30 7  3 69  12}
    {nfet_01v8_lvt 2   30 8  3 69  12}
    {nfet_01v8_lvt 2   30 6  3 69  12}
    {nfet_01v8_lvt 3   42 8  4 112 20}
}

# the Mc copies that bias Mf and vcasn follow Mc's type, length and density
proc cells {candidate} {
    global root
    lassign $candidate model mc_l mc_w mc_nf pair_l pair_w pair_nf
    set device "sky130_fd_pr__$model"
    set text ""
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        append text [files::read_text [file join $root build cells $cell.spice]] \n
    }
    set changes [list \
        {(XMc in gate vss vss) \S+ L=\S+ W=\S+ nf=\S+} "\\1 $device L=$mc_l W=$mc_w nf=$mc_nf" \
        {(XMb xb xb vss vss) \S+ L=\S+ W=\S+} "\\1 $device L=$mc_l W=[format %.2f [expr {0.2527 * $mc_w}]]" \
        {(XMsk casc xb vss vss) \S+ L=\S+ W=\S+} "\\1 $device L=$mc_l W=[format %.2f [expr {0.5053 * $mc_w}]]" \
        {(XMN9 gate_copy gate_copy vss vss) \S+ L=\S+ W=\S+} "\\1 $device L=$mc_l W=[format %.2f [expr {max(0.42, 0.035 * $mc_w)}]]" \
        {(XM1 d1 hold_signal tail vss) \S+ L=\S+ W=\S+ nf=\S+} "\\1 $device L=$pair_l W=$pair_w nf=$pair_nf" \
        {(XM2 d2 hold_replica tail vss) \S+ L=\S+ W=\S+ nf=\S+} "\\1 $device L=$pair_l W=$pair_w nf=$pair_nf"]
    foreach {pattern replacement} $changes {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "no single line matches \"$pattern\""
        }
    }
    return $text
}

proc step_deck {header netlist} {
    global root
    set deck [files::read_text [file join $root benches step.sp]]
    set deck [string map [list \
        ".include spice/khold.spice" "$header\n.temp 85\n.include $netlist\n.include [file join $root spice khold.spice]" \
        ".include benches/fixture.spice" ".include [file join $root benches fixture.spice]" \
        ".param vdd=1.8" ".param vdd=1.7"] $deck]
    return $deck
}

# seven-point track-mode curve at 1.8 V for each candidate, from the gm drift
# sweep's deck, and nothing else
if {[lindex $argv 0] eq "curve"} {
    set lengths_work $work
    source [file join $root benches sweeps gm_drift.tcl]
    set work $lengths_work
    set candidates {
        {nfet_01v8_lvt 2 30 7 3 69   12}
        {nfet_01v8_lvt 2 30 7 2 60   14}
        {nfet_01v8_lvt 2 30 7 2 60   16}
        {nfet_01v8_lvt 2 30 7 2 58.8 12}
        {nfet_01v8_lvt 2 30 7 2 51.4 12}
        {nfet_01v8_lvt 2 30 7 2 68.6 16}
    }
    set jobs {}
    foreach candidate $candidates {
        set name [join $candidate _]
        set folder [file join $work curve $name]
        file mkdir $folder
        files::write_text [file join $folder cells.spice] [cells $candidate]
        lappend jobs {*}[curve_jobs $name $folder [list [file join $folder cells.spice]]]
    }
    set logs [kit::run_decks $jobs 2]
    foreach candidate $candidates {
        set name [join $candidate _]
        puts "$name, track-mode curve at 1.8 V, % from 27 C"
        puts [format "%-4s %-4s %-8s %-8s %-8s %-9s %-9s %s" process temp ratio is_ie gain ratio_pct is_ie_pct gain_pct]
        puts [join [curve_lines $name $logs] \n]
        puts ""
    }
    exit 0
}

# the same curve for variants of the tail share that the sink near threshold
# subtracts: {name MP7_fingers MN10_w {MSUB_l MSUB_w MSUB_nf ...}}, the first
# without it
proc tail_cells {variant} {
    global root
    lassign $variant name sources n10_w subtracted
    set text ""
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        append text [files::read_text [file join $root build cells $cell.spice]] \n
    }
    set width [expr {4.8 * $sources}]
    set changes [list \
        {(XMP7 pa7 pbias vdd vdd \S+) L=2 W=\S+ nf=\S+} "\\1 L=2 W=$width nf=$sources" \
        {(XMP7C vgt iref pa7 vdd \S+) L=0.5 W=\S+ nf=\S+} "\\1 L=0.5 W=$width nf=$sources" \
        {(XMN10 na10 vgt vss vss \S+) L=2 W=\S+} "\\1 L=2 W=$n10_w"]
    foreach {pattern replacement} $changes {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "no single line matches \"$pattern\""
        }
    }
    if {![regexp -line {^XMSUB vgt vsh vss vss (\S+) L=\S+ W=\S+ nf=\S+ (.*)$} $text line model rest]} {
        error "no MSUB line in the bias cell"
    }
    set devices {}
    set index 0
    foreach {l w nf} $subtracted {
        lappend devices "XMSUB$index vgt vsh vss vss $model L=$l W=$w nf=$nf $rest"
        incr index
    }
    regsub -line {^XMSUB vgt vsh vss vss .*$} $text [join $devices \n] text
    return $text
}

if {[lindex $argv 0] eq "tail"} {
    set lengths_work $work
    source [file join $root benches sweeps gm_drift.tcl]
    set work $lengths_work
    set variants {
        {unshaped 64 284.16 {}}
        {l2       80 299.2  {2 112 56}}
        {l4       96 301.6  {4 343.2 80}}
        {l2_l4    88 299.2  {2 64 32 4 171.6 40}}
    }
    set jobs {}
    foreach variant $variants {
        set name [lindex $variant 0]
        set folder [file join $work tail $name]
        file mkdir $folder
        files::write_text [file join $folder cells.spice] [tail_cells $variant]
        lappend jobs {*}[curve_jobs $name $folder [list [file join $folder cells.spice]]]
    }
    set logs [kit::run_decks $jobs 2]
    foreach variant $variants {
        set name [lindex $variant 0]
        puts "tail share $name, track-mode curve at 1.8 V, % from 27 C"
        puts [format "%-4s %-4s %-8s %-8s %-8s %-9s %-9s %s" process temp ratio is_ie gain ratio_pct is_ie_pct gain_pct]
        puts [join [curve_lines $name $logs] \n]
        puts ""
    }
    exit 0
}

set jobs {}
set plans {}
foreach candidate $candidates {
    set name [join $candidate _]
    set folder [file join $work $name]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    files::write_text $netlist [cells $candidate]
    foreach process {tt ss ff} {
        set header [kit::header $process]
        foreach point $points {
            lassign $point vdd temp
            set job_folder [file join $folder ${process}_${vdd}_$temp]
            set plan [bench::schedule {{32 32 30} {32 32 -30}}]
            dict set plans $name/$process/$point [list $plan [file join $job_folder hold.dat]]
            lappend jobs [list $name/$process/$point $job_folder \
                [bench::deck "khold length sweep, $name, $process" $header $netlist $vdd $temp $plan [file join $job_folder hold.dat]]]
        }
    }
    lappend jobs [list $name/step [file join $folder step] [step_deck [kit::header ss] $netlist]]
}
kit::run_decks $jobs 6

puts [format "%-30s %-3s %8s %8s %8s %8s %8s" candidate process gain 1v7_0c 1v7_85c 1v9_0c 1v9_85c]
set summary {}
foreach candidate $candidates {
    set name [join $candidate _]
    set worst 0.0
    foreach process {tt ss ff} {
        foreach point $points {
            lassign [dict get $plans $name/$process/$point] plan data
            lassign [bench::readings $data [dict get $plan changes_ns]] plus minus
            set gain($point) [expr {($plus - $minus) / 60.0}]
        }
        set line [format "%-30s %-3s %8.4f" $name $process $gain($nominal)]
        foreach point [lrange $points 1 end] {
            set drift [expr {100.0 * ($gain($point) / $gain($nominal) - 1)}]
            set worst [expr {max($worst, abs($drift))}]
            append line [format " %+8.2f" $drift]
        }
        puts $line
    }

    set record [measure::read_columns [file join $work $name step step.dat] {time clk input iout}]
    set acquisition 0.0
    foreach phase [measure::settling [dict get $record time] [dict get $record clk] [dict get $record input] [dict get $record iout] 0.005] {
        set acquisition [expr {max($acquisition, 1e9 * [lindex $phase 2])}]
    }
    lassign $candidate model mc_l mc_w mc_nf pair_l pair_w pair_nf
    lappend summary [format "%-30s %9.2f %8.2f %9.2f %9.2f %8.0f %8.0f" $name $worst $acquisition \
        [expr {[dict get $avt $model] / sqrt($mc_l * $mc_w)}] [expr {[dict get $avt $model] / sqrt($pair_l * $pair_w)}] \
        [expr {$mc_l * $mc_w}] [expr {$pair_l * $pair_w}]]
}
puts ""
puts [format "%-30s %9s %8s %9s %9s %8s %8s" candidate worst_pct acq_ns sigma_mc sigma_m1 area_mc area_m1]
puts [join $summary \n]
