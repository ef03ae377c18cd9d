# plot of the typical sine run: input, output and held samples
# usage: tclsh doc/plots/plot_sine.tcl DATA.dat OUT.png
source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

lassign $argv data_path png_path
if {$png_path eq ""} {
    puts stderr "usage: plot_sine.tcl DATA.dat OUT.png"
    exit 1
}
set data [measure::read_columns $data_path {time clk iin iout}]
set times [dict get $data time]
set samples [measure::held_samples $times [dict get $data clk] [dict get $data iout] -from 1.5e-6 -count 40]

set work [file rootname $png_path]
set out [open $work.wave w]
foreach t $times i [dict get $data iin] o [dict get $data iout] {
    if {$t >= 1.5e-6} {
        puts $out "[expr {$t * 1e6}] [expr {$i * 1e6}] [expr {$o * 1e6}]"
    }
}
close $out
set out [open $work.held w]
foreach sample $samples {
    lassign $sample edge value
    puts $out "[expr {$edge * 1e6}] [expr {$value * 1e6}]"
}
close $out

set script [open $work.gp w]
puts $script "set terminal pngcairo size 800,420 font ',10'
set output '$png_path'
set xlabel 'time (us)'
set ylabel 'current (uA)'
set key bottom right
set grid
plot '$work.wave' using 1:2 with lines lw 1 title 'input', \\
     '$work.wave' using 1:3 with lines lw 1 title 'output', \\
     '$work.held' using 1:2 with points pt 7 ps 0.6 title 'held samples'"
close $script
exec gnuplot $work.gp
file delete $work.wave $work.held $work.gp
