package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-model-sim-[pid]]
file mkdir $scratch

# a linear macro whose readings are known: unit gain at mid code, gm as the
# square root of the tail, 0.75 uA an offset step, no noise
set linear {
    CONV_OFFSET_V 0.0 CONV_GM 2e-3 CONV_CURVE_PER_A 0.0
    ACQ_TAU_S 2e-9 PEDESTAL_V 0.0 PEDESTAL_SLOPE 0.0 PEDESTAL_CURVE_PER_V 0.0
    DROOP_V_PER_S 0.0 FEEDTHROUGH 0.0
    PAIR_OFFSET_A 0.0 PAIR_GM 2e-3 PAIR_COMPRESSION_PER_V2 0.0 PAIR_EXPONENT 0.5
    TAIL_MID_A 600e-6 GAIN_STEP_A 1.875e-6
    OUT_OFFSET_A 0.0 OUT_GAIN 1.0 OUT_CURVE_PER_A 0.0 OUT_COMMON 0.0 OFFSET_STEP_A 0.75e-6
    NOISE_RMS_A 0.0 SEED 1
}

proc readings {binary name points} {
    global scratch
    set plan [bench::schedule $points]
    set stimulus [file join $scratch $name.txt]
    set data [file join $scratch $name.dat]
    files::write_text $stimulus [model::points_text $plan $points]
    model::simulate $binary +points=$stimulus +stop_ns=[dict get $plan stop_ns] +write_ns=0.1 +out=$data
    lmap value [bench::readings $data [dict get $plan changes_ns]] {format %.4f $value}
}

test build-1 {verilator builds the linear model} -body {
    set linear_binary [model::build [file join $scratch linear] $linear]
    file executable $linear_binary
} -result 1

test dc-1 {unit gain, offset code and gain code, in both orders} -body {
    readings $linear_binary dc {{32 32 30} {32 32 -30} {32 40 30} {32 40 -30} {48 32 -30} {48 32 30} {16 24 30}}
} -result [list 30.0000 -30.0000 24.0000 -36.0000 \
    [format %.4f [expr {-30.0 * sqrt(630.0 / 600.0)}]] [format %.4f [expr {30.0 * sqrt(630.0 / 600.0)}]] \
    [format %.4f [expr {30.0 * sqrt(570.0 / 600.0) + 6.0}]]]

test dc-2 {a pedestal that grows with the signal raises the gain by its slope} -body {
    set binary [model::build [file join $scratch pedestal] [dict replace $linear PEDESTAL_SLOPE 0.05 PEDESTAL_V 0.001]]
    readings $binary pedestal {{32 32 30} {32 32 -30}}
} -result {33.5000 -29.5000}

test noise-1 {the noise floor sets the SNDR of a clean sine} -body {
    set binary [model::build [file join $scratch noisy] [dict replace $linear NOISE_RMS_A 1e-6]]
    set data [file join $scratch sine.dat]
    model::simulate $binary +sine=30e-6 +bin=205 +samples=4096 +settle=8 +write_ns=1 +out=$data
    set sndr [measure::sndr_db [model::sine_samples $data] 205]
    expr {abs($sndr - 10.0 * log10(0.5 * 30e-6 * 30e-6 / 1e-12)) < 0.5}
} -result 1

test run-1 {a points file with a garbled line stops the model} -body {
    set stimulus [file join $scratch garbled.txt]
    files::write_text $stimulus "0 30e-6 32 32\n100 x 32 32\n"
    model::simulate $linear_binary +points=$stimulus +stop_ns=300 +out=[file join $scratch garbled.dat]
} -returnCodes error -match glob -result {model run failed*is not "time_ns iin_a gain_code offset_code"*}

test run-2 {no stimulus stops the model} -body {
    model::simulate $linear_binary +out=[file join $scratch none.dat]
} -returnCodes error -match glob -result {model run failed*no stimulus*}

test build-2 {a parameter the model does not have stops the build} -body {
    model::build [file join $scratch wrong] [dict replace $linear PAIR_LIMIT_V 0.5]
} -returnCodes error -match glob -result {verilator failed*}

cleanupTests
file delete -force $scratch
