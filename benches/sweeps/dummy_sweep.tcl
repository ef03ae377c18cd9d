# hold-mode over track-mode dc gain of the whole macro at 1.8 V, 27 C and the
# four ends of supply and temperature, read as the trim bench reads iout
set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]
source [file join [file dirname [file dirname $here]] trim bench.tcl]

set options [measure::options $argv [dict create \
    processes {ss tt ff} cells [file join $bench::root build cells] jobs 2]]
set work [file join [pwd] dummy_sweep]
set nominal {1.8 27}
set points [list $nominal {*}$bench::ends]
set current $bench::test_current_ua
set code $bench::mid_code
set window {5e-9 0.5e-9}

proc cell_list {folder} {
    set lines {}
    foreach cell {converter sample_core output_mirror trim_dac bias clock_driver} {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "$path: no such netlist"
        }
        lappend lines ".include $path"
    }
    return "[join $lines \n]\n"
}

# ngspice can fail with exit status 0, so the log is read too
proc check_log {name log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line] || [string match "*Timestep too small*" $line]
                || [string match "*simulation(s) aborted*" $line]} {
            error "$name: [string trim $line]"
        }
    }
}

proc reading {path changes} {
    global window
    set record [measure::read_columns $path {time clk iout}]
    set times [dict get $record time]
    set clk [dict get $record clk]
    set iout [dict get $record iout]
    set result {}
    foreach t [lmap change $changes {expr {1e-9 * $change}}] {
        lappend result \
            [measure::hold_reading $times $clk $iout $t $bench::cycles] \
            [measure::track_reading $times $clk $iout $t $bench::cycles {*}$window]
    }
    return $result
}

file mkdir $work
set netlist [file join $work cells.spice]
files::write_text $netlist [cell_list [file normalize [dict get $options cells]]]
set plan [bench::schedule [list [list $code $code $current] [list $code $code [expr {-$current}]]]]

# the track reading averages a few ns of iout, where trapezoidal integration
# leaves a step-to-step ringing of about 0.3 uA, so the decks integrate by gear
set jobs {}
foreach process [dict get $options processes] {
    set header [kit::header $process]
    foreach point $points {
        lassign $point vdd temp
        set folder [file join $work ${process}_${vdd}_$temp]
        set title "khold dummy sweep, $process, $vdd V, $temp C"
        set deck [bench::deck $title $header $netlist $vdd $temp $plan [file join $folder run.dat]]
        lappend jobs [list $process/$vdd/$temp $folder [string map {"\n.control\n" "\n.option method=gear\n.control\n"} $deck]]
    }
}
set logs [kit::run_decks $jobs [dict get $options jobs]]

puts [format "%-7s %-4s %-4s %-10s %-10s %-12s %s" process vdd temp hold track hold/track change_pct]
foreach process [dict get $options processes] {
    set worst {}
    foreach point $points {
        lassign $point vdd temp
        set name $process/$vdd/$temp
        check_log $name [dict get $logs $name]
        lassign [reading [file join $work ${process}_${vdd}_$temp run.dat] [dict get $plan changes_ns]] \
            hold_high track_high hold_low track_low
        set hold [expr {($hold_high - $hold_low) / (2e-6 * $current)}]
        set track [expr {($track_high - $track_low) / (2e-6 * $current)}]
        set ratio [measure::mode_ratio $hold_high $hold_low $track_high $track_low]
        if {$point eq $nominal} {
            set reference $ratio
            set change [format %+.2f [expr {100.0 * ($ratio - 1)}]]
        } else {
            set change [expr {100.0 * ($ratio / $reference - 1)}]
            lappend worst $change
            set change [format %+.3f $change]
        }
        puts [format "%-7s %-4s %-4s %-10.5f %-10.5f %-12.5f %s" $process $vdd $temp $hold $track $ratio $change]
    }
    puts [format "%-7s worst change at the ends %+.3f %%" $process [measure::worst $worst abs]]
}
