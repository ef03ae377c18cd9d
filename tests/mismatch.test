package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches mismatch.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-mismatch-[pid]]
file mkdir $scratch

proc rounded {values} {
    lmap value $values {format %.5f $value}
}

proc sample {folder index text} {
    set path [file join $folder spec trim typical_sample_$index]
    file mkdir $path
    files::write_text [file join $path command.log] $text
}

proc figures {gain offset untrimmed ratio} {
    return "trim.tcl gain\ngain_code = 30\ngain_err_pct = $gain\noffset_ua = $offset\noffset_untrimmed_ua = $untrimmed\nis_ie_ratio = $ratio\n"
}

# statistics

test statistics-1 {mean, sample sigma, least and greatest} -body {
    rounded [measure::statistics {1 2 3 4}]
} -result {2.50000 1.29099 1.00000 4.00000}

test statistics-2 {the same in another order} -body {
    rounded [measure::statistics {4 1 3 2}]
} -result {2.50000 1.29099 1.00000 4.00000}

test statistics-3 {sigma divides by n - 1} -body {
    rounded [measure::statistics {1 3}]
} -result {2.00000 1.41421 1.00000 3.00000}

test statistics-4 {one value is an error} -body {
    measure::statistics {1}
} -returnCodes error -result {statistics need two values at least, not 1}

test statistics-5 {a garbled value is an error} -body {
    measure::statistics {1 x}
} -returnCodes error -result {"x" is not a number}

# figures

test figures-1 {printed figures are read, other lines passed over} -body {
    set path [file join $scratch figures.log]
    files::write_text $path "trim.tcl final\ngain_code = 30\noffset_ua = -1.25e-1\n"
    measure::read_figures $path
} -result {gain_code 30.0 offset_ua -0.125}

test figures-2 {a garbled value is an error} -body {
    set path [file join $scratch figures.log]
    files::write_text $path "offset_ua = 0.1.2\n"
    measure::read_figures $path
} -returnCodes error -match glob -result {*figures.log: line 1: offset_ua "0.1.2" is not a number}

test figures-3 {a log with no figures is an error} -body {
    set path [file join $scratch figures.log]
    files::write_text $path "ngspice failed\n"
    measure::read_figures $path
} -returnCodes error -match glob -result {*figures.log: no figures}

test figures-4 {a missing log is an error} -body {
    measure::read_figures [file join $scratch nothing.log]
} -returnCodes error -match glob -result {*nothing.log: no such file}

# summary

set run [file join $scratch run]
sample $run 1 [figures 0.2 1.0 -3.0 0.90]
sample $run 2 [figures -0.6 -2.0 5.0 0.91]
sample $run 3 [figures 0.1 0.5 1.0 0.92]

test summary-1 {spread, samples outside and the derived figures} -body {
    set text [mismatch::summary $run]
    list [regexp -line {^gain_err_pct\s+-0.1\s+0.43589\s+-0.6\s+0.2$} $text] \
        [regexp -line {^samples 3$} $text] \
        [regexp -line {^gain_err_pct outside \+-0.5: 1$} $text] \
        [regexp -line {^offset_ua outside \+-1.5: 1$} $text] \
        [regexp -line {^is_ie_ratio 3 sigma: 3.297 %$} $text] \
        [regexp -line {^offset_untrimmed_ua mean \+1.000 uA, 3 sigma 12.000 uA$} $text]
} -result {1 1 1 1 1 1}

test summary-2 {a sample without a figure is an error} -body {
    set broken [file join $scratch broken]
    sample $broken 1 [figures 0.2 1.0 -3.0 0.90]
    sample $broken 2 "gain_err_pct = 0.1\n"
    mismatch::summary $broken
} -returnCodes error -match glob -result {*typical_sample_2/command.log: no gain_code}

test summary-3 {one sample is an error} -body {
    set single [file join $scratch single]
    sample $single 1 [figures 0.2 1.0 -3.0 0.90]
    mismatch::summary $single
} -returnCodes error -match glob -result {*single: 1 sample logs, two at least are needed}

test summary-4 {a garbled sample is an error} -body {
    set garbled [file join $scratch garbled]
    sample $garbled 1 [figures 0.2 1.0 -3.0 0.90]
    sample $garbled 2 [figures 0.2 1.0 -3.0 nan]
    mismatch::summary $garbled
} -returnCodes error -match glob -result {*is_ie_ratio "nan" is not a number}

file delete -force $scratch
cleanupTests
