package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root trim bench.tcl]
source $script
source [file join $root trim trim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-trim-bench-[pid]]
file mkdir $scratch

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# clock of the decks, pulse(1.8 0 25n 0.3n 0.3n 24.7n 50n)
proc clock_level {t} {
    if {$t < 25.0} {
        return 1.8
    }
    set phase [expr {fmod($t - 25.0, 50.0)}]
    if {$phase < 0.3} {
        return [expr {1.8 * (1.0 - $phase / 0.3)}]
    } elseif {$phase < 25.0} {
        return 0.0
    } elseif {$phase < 25.3} {
        return [expr {1.8 * ($phase - 25.0) / 0.3}]
    }
    return 1.8
}

# iout holds each value only through the hold phase that its reading must use
# (425 to 450 ns for the first point) and reads 99 uA everywhere else, so a
# reading taken a cycle early or late shows. track values, where given, fill
# the 6 ns before each of those hold phases and run past the sampling edge
# to the next grid point, since the edge falls between grid points
proc write_record {path stop values {track_values {}}} {
    set windows {{425 450.5} {725 750.5} {1025 1050.5}}
    set track_windows {{419 425.5} {719 725.5} {1019 1025.5}}
    set channel [open $path w]
    puts $channel " time clk iout"
    for {set step 0} {$step <= 2 * $stop} {incr step} {
        set t [expr {0.5 * $step}]
        set iout 99.0
        foreach window $windows value $values track_window $track_windows track $track_values {
            lassign $window start end
            if {$value ne "" && $t >= $start && $t <= $end} {
                set iout $value
            }
            lassign $track_window start end
            if {$track ne "" && $t >= $start && $t <= $end} {
                set iout $track
            }
        }
        puts $channel [format " %.10e %.10e %.10e" [expr {1e-9 * $t}] [clock_level $t] [expr {1e-6 * $iout}]]
    }
    close $channel
}

proc run_bench {settings} {
    global script scratch
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set errors [file join $scratch stderr]
    set status [catch {exec [info nameofexecutable] $script 2> $errors} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    regsub {\n?child process exited abnormally$} $output {} output
    set message [string trimright [contents $errors] \n]
    list $status $output [llength [split $message \n]] [string match "trim: *" $message]
}

# codes

test bits-1 {bit 0 first} -body {
    bench::bits 37
} -result {1 0 1 0 0 1}

test bits-2 {ends of the range} -body {
    list [bench::bits 0] [bench::bits 63] [bench::bits 32]
} -result {{0 0 0 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 1}}

foreach {name code} {over 64 negative -1 text 3x empty {} fraction 2.5} {
    test bits-$name "code $name is an error" -body {
        bench::bits $code
    } -returnCodes error -match glob -result {code * is not a whole number from 0 to 63}
}

# schedule

set points {{16 32 30} {48 32 -30} {37 26 30}}

test schedule-1 {change times and stop} -body {
    set plan [bench::schedule $points]
    list [dict get $plan changes_ns] [dict get $plan stop_ns]
} -result {{187.5 487.5 787.5} 1087.5}

test schedule-2 {levels of the input and of every trim bit} -body {
    set waves [dict get [bench::schedule $points] waves]
    set result {}
    dict for {name breakpoints} $waves {
        lappend result "$name $breakpoints"
    }
    join $result \n
} -result {isignal 0 30.0 487.5 30.0 488.5 -30.0 787.5 -30.0 788.5 30.0
gain0 0 0 787.5 0 788.5 1
gain1 0 0
gain2 0 0 787.5 0 788.5 1
gain3 0 0
gain4 0 1 787.5 1 788.5 0
gain5 0 0 487.5 0 488.5 1
offset0 0 0
offset1 0 0 787.5 0 788.5 1
offset2 0 0
offset3 0 0 787.5 0 788.5 1
offset4 0 0 787.5 0 788.5 1
offset5 0 1 787.5 1 788.5 0}

test schedule-3 {source lines} -body {
    set lines [bench::sources [dict get [bench::schedule $points] waves]]
    join [lmap index {0 5 6 7 12} {lindex $lines $index}] \n
} -result {isignal 0 signal pwl(0 30u 487.5n 30u 488.5n -30u 787.5n -30u 788.5n 30u)
vgain4 gain4 0 pwl(0 {vdd} 787.5n {vdd} 788.5n 0)
vgain5 gain5 0 pwl(0 0 487.5n 0 488.5n {vdd})
voffset0 offset0 0 pwl(0 0)
voffset5 offset5 0 pwl(0 {vdd} 787.5n {vdd} 788.5n 0)}

test schedule-4 {no points is an error} -body {
    bench::schedule {}
} -returnCodes error -result {no reading points}

test schedule-5 {a garbled point is an error} -body {
    bench::schedule {{16 32 30} {16 32}}
} -returnCodes error -result {reading point "16 32" is not a gain code, an offset code and a current}

test schedule-6 {a garbled current is an error} -body {
    bench::schedule {{16 32 3O}}
} -returnCodes error -result {input current "3O" is not a number}

test schedule-7 {a code out of range is an error} -body {
    bench::schedule {{16 64 30}}
} -returnCodes error -result {code "64" is not a whole number from 0 to 63}

# decks

test header-1 {temperature and supply lines are dropped, the rest keeps its order} -body {
    bench::filter_header ".lib /kit/sky130.lib.spice tt_mm\n.option seed=3 reltol=1e-4\n.TEMP 85\n.param vdd=1.7\n.param other=2"
} -result {.lib /kit/sky130.lib.spice tt_mm
.option seed=3 reltol=1e-4
.param other=2}

test header-2 {a vdd line that sets more is an error} -body {
    bench::filter_header ".param vdd=1.7 other=2"
} -returnCodes error -result {header: ".param vdd=1.7 other=2" sets more than vdd}

test header-3 {a continuation of a dropped line is an error} -body {
    bench::filter_header ".temp\n+ 85"
} -returnCodes error -match glob -result {header: a continuation follows*}

test deck-1 {supply, temperature, macro pins and run length} -body {
    set plan [bench::schedule $points]
    set text [bench::deck "khold trim test" ".lib kit tt\n.option seed=3" /cells.spice 1.9 85 $plan /run/test.dat]
    set lines [split $text \n]
    set kept {}
    foreach pattern {khold* .lib* .option* .include* .param* .temp* xdut* tran* wrdata*} {
        lappend kept {*}[lsearch -all -inline -glob $lines $pattern]
    }
    join $kept \n
} -result "khold trim test
.lib kit tt
.option seed=3
.option method=gear
.include /cells.spice
.include [file join $root spice khold.spice]
.include [file join $root benches fixture.spice]
.param vdd=1.9
.temp 85
xdut vdd 0 iin iout_pin clk iref gain0 gain1 gain2 gain3 gain4 gain5 offset0 offset1 offset2 offset3 offset4 offset5 khold
tran 0.05n 1087.5n 0 0.5n
wrdata /run/test.dat clk iout"

# records

set changes {187.5 487.5 787.5}

test record-1 {one reading a point, from the hold phase four cycles after the change} -body {
    set path [file join $scratch record.dat]
    write_record $path 1087.5 {12.5 -7.25 30.125}
    rounded [bench::readings $path $changes]
} -result {12.5000 -7.2500 30.1250}

test record-2 {a record that ends before the last reading is an error} -body {
    set path [file join $scratch short.dat]
    write_record $path 1040 {12.5 -7.25 {}}
    bench::readings $path $changes
} -returnCodes error -match glob -result {short.dat: no hold reading for the change at 787.5 ns: the hold phase from * does not end within the record}

test record-track {track readings from the end of the track phase before each read hold phase} -body {
    set path [file join $scratch track.dat]
    write_record $path 1087.5 {12.5 -7.25 30.125} {-31.5 28.25 -8.5}
    list [rounded [bench::readings $path $changes hold]] [rounded [bench::readings $path $changes track]]
} -result {{12.5000 -7.2500 30.1250} {-31.5000 28.2500 -8.5000}}

test record-phase {an unknown phase is an error} -body {
    bench::readings [file join $scratch track.dat] $changes sample
} -returnCodes error -result {unknown phase "sample"}

# mode readings {hold_plus hold_minus track_plus track_minus}

test split-1 {hold over track at the nominal point} -body {
    format %.4f [bench::hold_over_track_pct {33.0 -27.0 28.0 -27.0}]
} -result 9.0909

test split-2 {track gain and hold over track as changes from the nominal point} -body {
    rounded [bench::split_figures {33.0 -27.0 28.0 -27.0} {33.3 -27.0 27.72 -27.0}]
} -result {-0.5091 1.0143}

test split-3 {the two mode orders give opposite ratio changes} -body {
    rounded [list [lindex [bench::split_figures {30.0 -30.0 30.0 -30.0} {30.3 -30.3 30.0 -30.0}] 1] \
        [lindex [bench::split_figures {30.0 -30.0 30.0 -30.0} {30.0 -30.0 30.3 -30.3}] 1]]
} -result {1.0000 -0.9901}

test split-4 {a missing reading is an error} -body {
    bench::split_figures {33.0 -27.0 28.0 -27.0} {33.3 -27.0 27.72}
} -returnCodes error -result {mode readings "33.3 -27.0 27.72" are not four currents}

test split-5 {a garbled reading is an error} -body {
    bench::hold_over_track_pct {33.0 -27.0 2B.0 -27.0}
} -returnCodes error -result {reading "2B.0" is not a number}

test split-6 {a track gain of the wrong sign is an error} -body {
    bench::hold_over_track_pct {33.0 -27.0 -28.0 27.0}
} -returnCodes error -match glob -result {mode readings * give no positive gain}

test split-7 {hold readings that fall while track readings rise are an error} -body {
    bench::hold_over_track_pct {-33.0 27.0 28.0 -27.0}
} -returnCodes error -match glob -result {*opposite directions}

foreach {name pattern} {
    missing {*no such file}
    record_garbled {*line 3: "1.2O00000000e-06" is not a number}
    record_no_iout {*no column iout*}
} {
    test record-$name "missing or garbled record $name" -body {
        bench::readings [file join $cases $name.dat] $changes
    } -returnCodes error -match glob -result $pattern
}

test readings-1 {readings file in the trim procedure's format} -body {
    set text [bench::readings_text {{16 32 30 31.626} {16 32 -30 -27.4261234}}]
    list $text [trim::parse_readings $text]
} -result {{gain_code,offset_code,iin_ua,iout_ua
16,32,30,31.626000
16,32,-30,-27.426123
} {{16 32 30.0 31.626} {16 32 -30.0 -27.426123}}}

# trim procedure

test trim-gain {candidate code from the gain step, aimed 0.16 % below unity} -body {
    bench::gain_step [file join $cases gain_rising.csv]
} -result 34

test trim-final {final codes from the codes file} -body {
    set codes [file join $scratch codes.txt]
    list [bench::final_step [file join $cases final_rising_target.csv] $codes] [file exists $codes]
} -result {{34 35} 1}

test trim-fails {a failing trim step is an error} -body {
    bench::final_step [file join $cases flat.csv] [file join $scratch codes-flat.txt]
} -returnCodes error -match glob -result {trim.tcl final: trim: equal gains at codes 16 and 48*}

# true gain and offset codes of the readings from known_codes.tcl, clamped
# where they lie beyond the range
set known {
    rising_41_27 41 27
    rising_19_50 19 50
    falling_52_12 52 12
    falling_23_37 23 37
    falling_23_27 23 27
    rising_41_37 41 37
    rising_0_63 0 63
    rising_63_0 63 0
    rising_1_62 1 62
    rising_62_1 62 1
    falling_0_63 0 63
    falling_63_0 63 0
    rising_below_above 0 63
    rising_above_below 63 0
    falling_above_below 63 0
}

foreach {name gain offset} $known {
    test trim-known-$name "both steps find the known codes, $name" -body {
        set codes [file join $scratch codes-$name.txt]
        list [bench::gain_step [file join $cases gain_$name.csv]] \
            [bench::final_step [file join $cases final_$name.csv] $codes]
    } -result [list $gain [list $gain $offset]]
}

foreach name {missing empty header_only non_numeric extra_column truncated} {
    test trim-garbled-$name "$name stops both steps and leaves no codes file" -body {
        set codes [file join $scratch codes-$name.txt]
        files::write_text $codes "gain_code 30\noffset_code 33\n"
        set readings [file join $cases $name.csv]
        list [catch {bench::gain_step $readings}] [catch {bench::final_step $readings $codes}] [file exists $codes]
    } -result {1 1 0}
}

# figures

test pair-1 {gain error and offset of a pair} -body {
    rounded [bench::pair_figures 30.45 -29.85]
} -result {0.5000 0.3000}

test pair-2 {a garbled reading is an error} -body {
    bench::pair_figures 30.45 nan
} -returnCodes error -result {reading "nan" is not a number}

test end-name {names of the ends} -body {
    list [bench::end_name 1.7 0] [bench::end_name 1.9 85]
} -result {1v7_0c 1v9_85c}

set ends {{1v7_0c 0.2 -0.4} {1v7_85c -0.3 0.1} {1v9_0c 0.1 0.35}}

test summary-1 {worst by magnitude with its sign, per-end figures kept} -body {
    bench::summary $ends
} -result {gain_err_pct -0.3 offset_ua -0.4 gain_err_pct_1v7_0c 0.2 offset_ua_1v7_0c -0.4 gain_err_pct_1v7_85c -0.3 offset_ua_1v7_85c 0.1 gain_err_pct_1v9_0c 0.1 offset_ua_1v9_0c 0.35}

test summary-2 {the same worst in the other order} -body {
    lrange [bench::summary [lreverse $ends]] 0 3
} -result {gain_err_pct -0.3 offset_ua -0.4}

test summary-3 {no ends is an error} -body {
    bench::summary {}
} -returnCodes error -result {no supply and temperature ends}

test summary-4 {a garbled figure is an error} -body {
    bench::summary {{1v7_0c 0.2 x}}
} -returnCodes error -result {"x" is not a number}

# logged values

set log [file join $scratch ratio.log]
files::write_text $log "Circuit: khold trim ratio\n\nis_ie_ratio = 9.012345e-01\nother = 3\n"

test logged-1 {a printed value is read} -body {
    bench::logged_value $log is_ie_ratio
} -result 0.9012345

test logged-2 {a name that is not printed is an error} -body {
    bench::logged_value $log is_ratio
} -returnCodes error -result {ratio.log: 0 values of is_ratio, expected one}

test logged-3 {a name printed twice is an error} -body {
    files::write_text $log "is_ie_ratio = 0.9\nis_ie_ratio = 0.8\n"
    bench::logged_value $log is_ie_ratio
} -returnCodes error -result {ratio.log: 2 values of is_ie_ratio, expected one}

test logged-4 {a garbled value is an error} -body {
    files::write_text $log "is_ie_ratio = 9.0e-01x\n"
    bench::logged_value $log is_ie_ratio
} -returnCodes error -result {ratio.log: is_ie_ratio "9.0e-01x" is not a number}

test logged-5 {a missing log is an error} -body {
    bench::logged_value [file join $scratch nolog.log] is_ie_ratio
} -returnCodes error -match glob -result {*nolog.log: no such file}

test ratio-deck {the ratio deck reads the tail sink over Mc at mid codes} -body {
    set deck [bench::ratio_deck title {* header} cells.spice]
    list [string match {*xbias.xmn1.msky130_fd_pr__nfet_01v8\[id\] / @m.xdut.xopen.xsignal.xmc.*} $deck] \
        [regexp {khold\n} $deck] [regexp {iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold} $deck]
} -result {1 1 1}

# command line, stopping before any simulation

file mkdir [file join $scratch run]
set header [file join $scratch header.spice]
set netlist [file join $scratch cells.spice]
set empty [file join $scratch empty.spice]
files::write_text $header ".lib /kit/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"
files::write_text $netlist ".subckt converter vdd vss in out gate ref\n.ends\n"
files::write_text $empty "* nothing\n"
set good [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $scratch run] SIGNOFF_SEED ""]

foreach {name change} {
    no-header {SIGNOFF_HEADER {}}
    no-dir {SIGNOFF_DIR {}}
    missing-header {SIGNOFF_HEADER /nonexistent/header.spice}
    missing-netlist {SIGNOFF_NETLIST /nonexistent/cells.spice}
    missing-dir {SIGNOFF_DIR /nonexistent/run}
    empty-netlist {SIGNOFF_NETLIST EMPTY}
    unseeded {SIGNOFF_SEED 3}
} {
    test command-$name "$name stops with exit 1, one line on stderr and no figures" -body {
        set settings [dict merge $good [string map [list EMPTY $empty] $change]]
        run_bench $settings
    } -result {1 {} 1 1}
}

file delete -force $scratch
cleanupTests
