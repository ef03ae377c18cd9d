package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-model-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    files::write_text $path $text
    return $path
}

# polynomial

test polynomial-1 {a quadratic is recovered} -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {1.0 + 2.0 * $x - 3.0 * $x * $x}}]
    lmap c [fit::polynomial $xs $ys 2] {format %.6f $c}
} -result {1.000000 2.000000 -3.000000}

test polynomial-2 {small abscissae, as currents in amperes} -body {
    set xs {-60e-6 -30e-6 0 30e-6 60e-6}
    set ys [lmap x $xs {expr {0.01 + 400.0 * $x + 2e5 * $x * $x}}]
    lassign [fit::polynomial $xs $ys 2] c0 c1 c2
    list [near $c0 0.01 1e-9] [near $c1 400.0 1e-9] [near $c2 2e5 1e-6]
} -result {1 1 1}

test polynomial-3 {too few distinct points} -body {
    fit::polynomial {1 1 2} {1 2 3} 2
} -returnCodes error -result {fewer than 3 distinct abscissae}

test polynomial-4 {a garbled value} -body {
    fit::polynomial {1 2 3} {1 nan 3} 1
} -returnCodes error -result {"nan" is not a number}

test polynomial-5 {unequal lengths} -body {
    fit::polynomial {1 2 3} {1 2} 1
} -returnCodes error -result {3 abscissae but 2 values}

# converter and pair shapes

proc converter_record {offset gm curve} {
    set currents {-60e-6 -40e-6 -20e-6 0 20e-6 40e-6 60e-6}
    set voltages [lmap i $currents {expr {$offset + [fit::converter_shape $curve $i] / $gm}}]
    list $currents $voltages
}

test converter-1 {square law about 600 uA} -body {
    lassign [converter_record 0.002 2.5e-3 [expr {1.0 / 600e-6}]] currents voltages
    set result [fit::converter $currents $voltages]
    list [near [dict get $result gm] 2.5e-3 1e-4] [near [dict get $result curve_per_a] [expr {1.0 / 600e-6}] 1e-3] \
        [near [dict get $result offset_v] 0.002 1e-4]
} -result {1 1 1}

test converter-2 {twice the gm halves the voltages and is found} -body {
    lassign [converter_record 0.0 5e-3 [expr {1.0 / 600e-6}]] currents voltages
    near [dict get [fit::converter $currents $voltages] gm] 5e-3 1e-4
} -result 1

test converter-3 {opposite curvature gives a negative curve} -body {
    lassign [converter_record 0.0 2.5e-3 [expr {-1.0 / 900e-6}]] currents voltages
    near [dict get [fit::converter $currents $voltages] curve_per_a] [expr {-1.0 / 900e-6}] 1e-3
} -result 1

test converter-4 {a voltage that falls with the input is an error} -body {
    lassign [converter_record 0.0 2.5e-3 [expr {1.0 / 600e-6}]] currents voltages
    fit::converter $currents [lmap v $voltages {expr {-$v}}]
} -returnCodes error -result {the converter's voltage falls as its input rises}

test pair-1 {square-law pair with a 0.4 V limit} -body {
    set voltages {-0.03 -0.015 0 0.015 0.03}
    set currents [lmap v $voltages {expr {1e-6 + 2.4e-3 * [fit::pair_shape [expr {1.0 / 0.16}] $v]}}]
    set result [fit::pair $voltages $currents]
    list [near [dict get $result gm] 2.4e-3 1e-4] [near [dict get $result compression_per_v2] 6.25 1e-2] \
        [near [dict get $result offset_a] 1e-6 1e-3]
} -result {1 1 1}

test pair-2 {swapped sign is an error} -body {
    fit::pair {-0.03 0 0.03} {3e-5 0 -3e-5}
} -returnCodes error -result {the pair's current difference falls as its input rises}

# exponent, proportion, time constant

test exponent-1 {square law, either order} -body {
    list [format %.4f [fit::exponent {540e-6 660e-6} [list [expr {sqrt(540.0)}] [expr {sqrt(660.0)}]]]] \
        [format %.4f [fit::exponent {660e-6 540e-6} [list [expr {sqrt(660.0)}] [expr {sqrt(540.0)}]]]]
} -result {0.5000 0.5000}

test exponent-2 {linear law} -body {
    format %.4f [fit::exponent {1 2} {3 6}]
} -result 1.0000

test exponent-3 {a negative gm is an error} -body {
    fit::exponent {1 2} {3 -6}
} -returnCodes error -result {tail currents and gms must be positive, not -6}

test proportion-1 {slope through the origin} -body {
    format %.4f [fit::proportion {-2 1 3} {-0.1 0.05 0.15}]
} -result 0.0500

test proportion-2 {all zero abscissae} -body {
    fit::proportion {0 0} {1 2}
} -returnCodes error -result {all abscissae are zero}

proc settling {tau start final} {
    set times {}
    set values {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {1e-6 + $k * 0.1e-9}]
        lappend times $t
        lappend values [expr {$final + ($start - $final) * exp(-($t - 1e-6) / $tau)}]
    }
    list $times $values
}

test tau-1 {rising record, 3 ns} -body {
    lassign [settling 3e-9 -0.02 0.02] times values
    format %.3f [expr {1e9 * [fit::time_constant $times $values 0.02]}]
} -result 3.000

test tau-2 {falling record, 1.5 ns} -body {
    lassign [settling 1.5e-9 0.02 -0.01] times values
    format %.3f [expr {1e9 * [fit::time_constant $times $values -0.01]}]
} -result 1.500

test tau-3 {a record that moves away is an error} -body {
    lassign [settling -3e-9 0.0 0.001] times values
    fit::time_constant $times $values 0.001
} -returnCodes error -match glob -result {*points between*}

# spectrum

proc tones {count list} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $list {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

test fft-1 {fft and dft agree} -body {
    set samples [tones 64 {3 1.0 0.2 7 0.3 1.0 32 0.01 0.0}]
    lassign [measure::fft $samples] fr fi
    lassign [measure::dft $samples] dr di
    set worst 0.0
    foreach a $fr b $dr c $fi d $di {
        set worst [expr {max($worst, abs($a - $b), abs($c - $d))}]
    }
    expr {$worst < 1e-9}
} -result 1

test sndr-1 {two spurs add, dc is left out} -body {
    set samples [tones 4096 [list 205 1.0 0.3 410 [expr {pow(10, -40 / 20.0)}] 0.1 615 [expr {pow(10, -46 / 20.0)}] 0.5]]
    set samples [lmap value $samples {expr {$value + 0.25}}]
    format %.3f [measure::sndr_db $samples 205]
} -result [format %.3f [expr {-10.0 * log10(1e-4 + pow(10, -4.6))}]]

test sndr-2 {sfdr of the same record takes the larger spur alone} -body {
    set samples [tones 4096 [list 205 1.0 0.3 410 [expr {pow(10, -40 / 20.0)}] 0.1 615 [expr {pow(10, -46 / 20.0)}] 0.5]]
    format %.3f [measure::sfdr_db $samples 205]
} -result 40.000

test sndr-3 {a pure tone has nothing else} -body {
    measure::sndr_db [lrepeat 16 0.0] 3
} -returnCodes error -result {no signal in bin 3}

test sndr-4 {a garbled sample} -body {
    measure::sndr_db [list {*}[lrepeat 15 0.0] x] 3
} -returnCodes error -result {sample "x" is not a number}

# model bench pieces

test points-1 {testbench points sit in the middle of each ramp} -body {
    set points {{32 32 30} {32 32 -30}}
    model::points_text [bench::schedule $points] $points
} -result "0.0000 3.000000000e-05 32 32\n488.0000 -3.000000000e-05 32 32\n"

test parameters-1 {a parameter that is not a number} -body {
    model::parameter_list {PAIR_GM 2e-3 CONV_GM nan}
} -returnCodes error -result {parameter CONV_GM is "nan"}

test parameters-2 {the parameter list} -body {
    model::parameter_list {PAIR_GM 2e-3 SEED 7}
} -result "// written by model/bench.tcl from the block runs of one corner\n    .PAIR_GM(2.000000000e-03),\n    .SEED(7)\n"

test sweep-1 {a sweep file with another column} -body {
    model::sweep_columns [write sweep.dat " v-sweep  vother\n 0 1\n 1 2\n"] vconv
} -returnCodes error -match glob -result {*columns "v-sweep vother", expected the scale and vconv}

test sweep-2 {a missing sweep file} -body {
    model::converter_result [file join $scratch none.dat]
} -returnCodes error -match glob -result {*none.dat: no such file}

test converter-result-1 {the converter's sweep is fitted} -body {
    lassign [converter_record 0.001 2.5e-3 [expr {1.0 / 600e-6}]] currents voltages
    set text " i-sweep vconv\n"
    foreach i $currents v $voltages {
        append text "$i $v\n"
    }
    set result [model::converter_result [write converter.dat $text]]
    near [dict get $result gm] 2.5e-3 1e-4
} -result 1

test output-result-1 {output stage: gain, common term, offset step and drain voltages} -body {
    set text " v-sweep iout_pin vdrain1 vdrain2\n"
    foreach d {-60e-6 -40e-6 -20e-6 0 20e-6 40e-6 60e-6} {
        append text "$d [expr {-0.5e-6 + 0.99 * $d + 100.0 * $d * $d}] [expr {0.98 - 400.0 * $d}] [expr {0.9 + 250.0 * $d}]\n"
    }
    set log [write output.log "iout_tail_low = -0.5e-6\niout_tail_high = -0.62e-6\niout_code_0 = 23.5e-6\niout_code_63 = -23.75e-6\n"]
    set result [model::output_result [write output.dat $text] $log]
    list [format %.4f [dict get $result gain]] [format %.4e [dict get $result common]] \
        [format %.4f [expr {1e6 * [dict get $result offset_step_a]}]] [dict get $result drain1_v] \
        [format %.1f [dict get $result drain1_ohm]] [format %.1f [dict get $result drain2_ohm]]
} -result {0.9900 -1.0000e-03 0.7500 0.98 800.0 500.0}

test output-result-2 {an offset dac that rises with the code is an error} -body {
    set text " v-sweep iout_pin vdrain1 vdrain2\n-1e-5 -1e-5 1.01 0.89\n0 0 1 0.9\n1e-5 1e-5 0.99 0.91\n"
    set log [write output.log "iout_tail_low = 0\niout_tail_high = 0\niout_code_0 = -23.5e-6\niout_code_63 = 23.75e-6\n"]
    model::output_result [write output.dat $text] $log
} -returnCodes error -match glob -result {*iout does not fall as the offset code rises}

test output-result-4 {a diode side that rises with its current} -body {
    set text " v-sweep iout_pin vdrain1 vdrain2\n-1e-5 -1e-5 0.99 0.89\n0 0 1 0.9\n1e-5 1e-5 1.01 0.91\n"
    set log [write output.log "iout_tail_low = 0\niout_tail_high = 0\niout_code_0 = 23.5e-6\niout_code_63 = -23.75e-6\n"]
    model::output_result [write output.dat $text] $log
} -returnCodes error -match glob -result {*drain1 does not fall as its current rises}

test output-result-3 {a log without the offset readings} -body {
    set text " v-sweep iout_pin vdrain1 vdrain2\n-1e-5 -1e-5 1 0.9\n0 0 1 0.9\n1e-5 1e-5 1 0.9\n"
    model::output_result [write output.dat $text] [write output.log "iout_tail_low = 0\n"]
} -returnCodes error -match glob -result {*0 values of iout_tail_high, expected one}

# a synthetic front-end record with known pedestal, pair, droop,
# feedthrough, acquisition and gain dac, read back by front_result
proc front_record {path} {
    set converter 400.0
    set tau 2e-9
    set pedestal_v -0.002
    set pedestal_slope 0.03
    set droop 1e4
    set feedthrough 0.01
    set gm 2.5e-3
    set points $model::front_points
    set plan [bench::schedule $points]
    set changes [lmap t [dict get $plan changes_ns] {expr {1e-9 * $t}}]
    set stop [expr {1e-9 * [dict get $plan stop_ns]}]

    set lines [list "time clk vconv vhold difference tail"]
    set node 0.0
    set held 0.0
    set sampled_at 0.0
    set converter_at_sample 0.0
    set tracking 1
    set index -1
    for {set k 0} {1} {incr k} {
        set t [expr {$k * 0.1e-9}]
        if {$t > $stop} {
            break
        }
        while {$index + 1 < [llength $changes] && $t >= [lindex $changes $index+1]} {
            incr index
        }
        lassign [lindex $points [expr {max($index, 0)}]] code - current
        set vconv [expr {$converter * 1e-6 * $current}]
        set phase [expr {fmod($t, 50e-9)}]
        set clk [expr {$phase < 25e-9 ? 1 : 0}]
        if {$clk} {
            if {!$tracking} {
                set node [expr {$held + $droop * ($t - $sampled_at) + $feedthrough * ($vconv - $converter_at_sample)}]
            }
            set node [expr {$vconv + ($node - $vconv) * exp(-0.1e-9 / $tau)}]
            set vhold $node
        } else {
            if {$tracking} {
                set held [expr {$node + $pedestal_v + $pedestal_slope * $node}]
                set sampled_at $t
                set converter_at_sample $vconv
            }
            set vhold [expr {$held + $droop * ($t - $sampled_at) + $feedthrough * ($vconv - $converter_at_sample)}]
        }
        set tracking $clk
        set tail [expr {600e-6 + 1.875e-6 * ($code - 32)}]
        set difference [expr {$gm * sqrt($tail / 600e-6) * $vhold}]
        lappend lines [format "%.4e %.1f %.9e %.9e %.9e %.9e" $t [expr {$clk ? 1.8 : 0.0}] $vconv $vhold $difference $tail]
    }
    files::write_text $path "[join $lines \n]\n"
    return [dict get $plan changes_ns]
}

test front-1 {front end parameters from a known record} -body {
    set path [file join $scratch front.dat]
    set changes [front_record $path]
    set result [model::front_result $path $changes $model::front_points]
    lassign [dict get $result pedestal] p0 p1 p2
    set pair [dict get $result pair]
    list [format %.2f [expr {1e3 * $p0}]] [format %.3f $p1] \
        [format %.3f [expr {1e3 * [dict get $pair gm]}]] \
        [format %.3f [dict get $result exponent]] \
        [format %.4f [expr {1e6 * [dict get $result gain_step]}]] \
        [format %.1f [expr {1e-3 * [dict get $result droop]}]] \
        [format %.4f [dict get $result feedthrough]] \
        [format %.2f [expr {1e9 * [dict get $result tau]}]]
} -result {-2.00 0.030 2.500 0.500 1.8750 10.0 0.0100 2.00}

test front-2 {a record without the tail column} -body {
    model::front_result [write front_bad.dat "time clk vconv vhold difference\n0 1 0 0 0\n1e-9 1 0 0 0\n"] {100} {{32 32 0}}
} -returnCodes error -match glob -result {*no column tail*}

cleanupTests
file delete -force $scratch
