# records too long for the model bench, on the models that it built:
#   tclsh model/records.tcl linearity RUN_FOLDER
#   tclsh model/records.tcl spectrum RUN_FOLDER [PLOT.png]
set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir bench.tcl]
source [file join [file dirname $model_dir] doc plots gnuplot.tcl]

namespace eval records {
    variable full_scale_ua 60
    variable transfer_step_ua 2
    variable spectrum_samples 65536
    variable spectrum_bin 3277
    variable spectrum_write_ns 5
}

proc records::binary {folder variant} {
    set path [file join $folder $variant obj_dir khold_model]
    if {![file executable $path]} {
        error "$path: no model; run the model bench at this corner first"
    }
    return $path
}

# dc transfer over full scale at mid codes, read as the trim bench reads iout
proc records::transfer {folder} {
    variable full_scale_ua
    variable transfer_step_ua
    set points {}
    for {set current -$full_scale_ua} {$current <= $full_scale_ua} {incr current $transfer_step_ua} {
        lappend points [list $model::mid_code $model::mid_code $current]
    }
    set plan [bench::schedule $points]
    set stimulus [file join $folder transfer_points.txt]
    set data [file join $folder transfer.dat]
    files::write_text $stimulus [model::points_text $plan $points]
    file delete -force $data
    model::simulate [binary $folder quiet] +points=$stimulus +stop_ns=[dict get $plan stop_ns] \
        +write_ns=0.1 +out=$data
    set outputs [bench::readings $data [dict get $plan changes_ns]]
    return [list [lmap point $points {lindex $point 2}] $outputs]
}

# best straight line and the deviation from it, in % of full scale
proc records::linearity {inputs outputs} {
    variable full_scale_ua
    lassign [fit::polynomial $inputs $outputs 1] offset gain
    set deviations {}
    foreach in $inputs out $outputs {
        lappend deviations [expr {100.0 * ($out - $offset - $gain * $in) / $full_scale_ua}]
    }
    return [dict create gain $gain offset_ua $offset deviations $deviations \
        inl_pct_fs [measure::worst $deviations abs]]
}

proc records::spectrum {folder} {
    variable spectrum_samples
    variable spectrum_bin
    variable spectrum_write_ns
    set data [file join $folder spectrum.dat]
    file delete -force $data
    model::simulate [binary $folder noisy] +sine=$model::sine_amplitude +bin=$spectrum_bin \
        +samples=$spectrum_samples +settle=$model::sine_settle +write_ns=$spectrum_write_ns +out=$data
    set record [measure::read_columns $data {time clk iout}]
    set from [expr {$model::sine_settle * 1e-9 * $bench::period}]
    set samples [lmap sample [measure::held_samples [dict get $record time] [dict get $record clk] \
        [dict get $record iout] -from $from -count $spectrum_samples] {lindex $sample 1}]
    set powers [measure::power_spectrum $samples]
    return [dict create powers $powers sndr_db [measure::sndr_db $samples $spectrum_bin] \
        sfdr_db [measure::sfdr_db $samples $spectrum_bin]]
}

proc records::plot_spectrum {powers png} {
    variable spectrum_bin
    set fundamental [lindex $powers $spectrum_bin-1]
    set count [expr {2 * [llength $powers]}]
    set rows {}
    set k 1
    foreach power $powers {
        lappend rows [list [expr {20.0 * $k / $count}] [expr {$power > 0 ? 10.0 * log10($power / $fundamental) : -200.0}]]
        incr k
    }
    gnuplot::draw $png {
set xlabel 'frequency (MHz)'
set ylabel 'power (dBc)'
set yrange [-140:5]
set grid
plot '@spectrum@' using 1:2 with lines lw 1 notitle} [list spectrum $rows]
}

proc records::main {arguments} {
    lassign $arguments record folder png
    if {$folder eq "" || $record ni {linearity spectrum}} {
        error "usage: records.tcl linearity|spectrum RUN_FOLDER \[PLOT.png\]"
    }
    set folder [file normalize $folder]
    switch -- $record {
        linearity {
            lassign [transfer $folder] inputs outputs
            set result [linearity $inputs $outputs]
            puts [format "%10s %12s %14s" iin_ua iout_ua deviation_pct]
            foreach in $inputs out $outputs deviation [dict get $result deviations] {
                puts [format "%10.1f %12.4f %14.4f" $in $out $deviation]
            }
            puts "gain = [format %.6f [dict get $result gain]]"
            puts "offset_ua = [format %.4f [dict get $result offset_ua]]"
            puts "inl_pct_fs = [format %.4f [dict get $result inl_pct_fs]]"
        }
        spectrum {
            set result [spectrum $folder]
            puts "samples = $records::spectrum_samples"
            puts "bin = $records::spectrum_bin"
            puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
            puts "sfdr_db = [format %.2f [dict get $result sfdr_db]]"
            if {$png ne ""} {
                plot_spectrum [dict get $result powers] $png
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
