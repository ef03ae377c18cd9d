package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root trim trim.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khold-trim-[pid]]
file mkdir $scratch

proc readings {name} {
    global cases
    trim::read_readings [file join $cases $name.csv]
}

proc run_trim {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {codes} {
    dict map {name value} $codes {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            format %.4f $value
        } else {
            set value
        }
    }
}

# the hand-made cases are worked for a unity target and the generated
# known-code cases for the procedure's own target
set production_target $trim::gain_target
set trim::gain_target 1.0

# the cases follow iout = gain * iin + offset - 0.75 uA * (offset code - 32),
# with gain 0.997 at code 32 and 0.08 % a step, so fits at codes 16 and 48
# solve to 35.75 for a rising slope and 28.25 for a falling one

# target

test target-1 {the production target lies 0.16 % below unity} -body {
    namespace eval ::trim {variable gain_target}
    set saved $trim::gain_target
    source $script
    set target $trim::gain_target
    set trim::gain_target $saved
    set target
} -result 0.9984

test target-2 {a target below unity lowers a rising fit two codes, 0.16 % over 0.08 % a step} -body {
    set trim::gain_target 0.9984
    set result [rounded [dict remove [trim::fit [readings gain_rising]] gains]]
    set trim::gain_target 1.0
    set result
} -result {codes {16 48} slope 0.0008 exact 33.7500 gain_code 34}

test target-3 {and raises a falling fit two codes} -body {
    set trim::gain_target 0.9984
    set result [trim::gain_code [readings gain_falling]]
    set trim::gain_target 1.0
    set result
} -result 30

test target-4 {the confirmation is judged against the target} -body {
    set trim::gain_target 0.9984
    set result [rounded [trim::final [readings final_rising_target]]]
    set trim::gain_target 1.0
    set result
} -result {candidate 34 gain_code 34 gain_saturated 0 offset_code 35 gain_err_pct 0.0200 offset_ua 2.1000 step_pct 0.0800}

# gain code

test gain-1 {rising slope} -body {
    trim::gain_code [readings gain_rising]
} -result 36

test gain-2 {falling slope moves the code the other way} -body {
    trim::gain_code [readings gain_falling]
} -result 28

test gain-3 {a code beyond the range is clamped} -body {
    trim::gain_code [readings gain_saturated]
} -result 63

test gain-4 {the fit} -body {
    rounded [dict remove [trim::fit [readings gain_rising]] gains]
} -result {codes {16 48} slope 0.0008 exact 35.7500 gain_code 36}

test gain-5 {one gain code is an error} -body {
    trim::gain_code [readings one_code]
} -returnCodes error -result {readings at two gain codes are needed, found 1}

test gain-6 {a code without both test currents is an error} -body {
    trim::gain_code [readings one_sided]
} -returnCodes error -result {gain code 48 lacks a reading at +30 or -30 uA}

test gain-7 {equal gains are an error} -body {
    trim::gain_code [readings flat]
} -returnCodes error -match glob -result {equal gains at codes 16 and 48*}

test gain-8 {a third gain code is an error} -body {
    trim::gain_code [readings final_rising]
} -returnCodes error -result {readings at more than two gain codes}

# final codes

test final-1 {confirmed within half a step, positive offset} -body {
    rounded [trim::final [readings final_rising]]
} -result {candidate 36 gain_code 36 gain_saturated 0 offset_code 35 gain_err_pct 0.0200 offset_ua 2.1000 step_pct 0.0800}

test final-2 {a high confirmed gain on a rising slope lowers the code} -body {
    rounded [trim::final [readings final_rising_moved]]
} -result {candidate 36 gain_code 35 gain_saturated 0 offset_code 35 gain_err_pct 0.0700 offset_ua 2.1000 step_pct 0.0800}

test final-3 {a high confirmed gain on a falling slope raises the code} -body {
    rounded [trim::final [readings final_falling_moved]]
} -result {candidate 28 gain_code 29 gain_saturated 0 offset_code 35 gain_err_pct 0.0700 offset_ua 2.1000 step_pct 0.0800}

test final-4 {a negative offset lowers the offset code} -body {
    rounded [trim::final [readings final_offset_negative]]
} -result {candidate 36 gain_code 36 gain_saturated 0 offset_code 29 gain_err_pct 0.0200 offset_ua -2.1000 step_pct 0.0800}

test final-5 {no confirming pair is an error} -body {
    trim::final [readings gain_rising]
} -returnCodes error -result {gain code 36 lacks a reading at +30 or -30 uA}

test final-6 {a confirming pair at a fit code uses the later readings} -body {
    set text "gain_code,offset_code,iin_ua,iout_ua\n"
    foreach {code plus minus} {16 31.626 -27.426 36 32.106 -27.906 36 32.121 -27.921} {
        append text "$code,32,30,$plus\n$code,32,-30,$minus\n"
    }
    rounded [trim::final [trim::parse_readings $text]]
} -result {candidate 36 gain_code 35 gain_saturated 0 offset_code 35 gain_err_pct 0.0700 offset_ua 2.1000 step_pct 0.0800}

test final-7 {a code that is neither fit nor candidate is an error} -body {
    set text [string map {36, 40,} [contents [file join $cases final_rising.csv]]]
    trim::final [trim::parse_readings $text]
} -returnCodes error -match glob -result {readings at gain code 40, which is neither*}

set trim::gain_target $production_target

test final-8 {a gain code beyond either end is reported as saturated} -body {
    lmap name {rising_below_above rising_above_below falling_above_below} {
        dict get [trim::final [readings final_$name]] gain_saturated
    }
} -result {1 1 1}

test final-9 {codes at the range ends that are the true codes are not saturated} -body {
    lmap name {rising_0_63 rising_63_0 falling_0_63 falling_63_0} {
        dict get [trim::final [readings final_$name]] gain_saturated
    }
} -result {0 0 0 0}

set trim::gain_target 1.0

test final-10 {a clamped candidate that the confirmation moves inside is not saturated} -body {
    set text "gain_code,offset_code,iin_ua,iout_ua\n"
    foreach {code plus minus} {16 28.86 -28.86 48 29.628 -29.628 63 30.018 -30.018} {
        append text "$code,32,30,$plus\n$code,32,-30,$minus\n"
    }
    set codes [trim::final [trim::parse_readings $text]]
    list [dict get $codes candidate] [dict get $codes gain_code] [dict get $codes gain_saturated]
} -result {63 62 0}

# known codes

set trim::gain_target $production_target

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
    test known-$name "codes found from readings made at known codes, $name" -body {
        set codes [trim::final [readings final_$name]]
        list [trim::gain_code [readings gain_$name]] \
            [dict get $codes candidate] [dict get $codes gain_code] [dict get $codes offset_code]
    } -result [list $gain $gain $gain $offset]
}

test known-generated {the known-code readings are what their generator writes} -body {
    set folder [file join $scratch known]
    file mkdir $folder
    set names [exec [info nameofexecutable] [file join $cases known_codes.tcl] $folder]
    set differ {}
    foreach name $names {
        if {[contents [file join $folder $name]] ne [contents [file join $cases $name]]} {
            lappend differ $name
        }
    }
    list [llength $names] $differ
} -cleanup {
    file delete -force $folder
} -result {30 {}}

# swapped signs

test swapped-readings {the falling readings are the rising ones with the fit codes exchanged} -body {
    set falling [lmap reading [readings gain_falling_23_27] {
        lreplace $reading 0 0 [expr {64 - [lindex $reading 0]}]
    }]
    expr {[lsort [readings gain_rising_41_27]] eq [lsort $falling]}
} -result 1

test swapped-gain {a reversed gain slope moves the gain code as far the other way} -body {
    lmap name {rising_41_27 falling_23_27} {
        set codes [trim::final [readings final_$name]]
        list [trim::gain_code [readings gain_$name]] [dict get $codes gain_code] [dict get $codes offset_code]
    }
} -result {{41 41 27} {23 23 27}}

test swapped-offset {an offset of the other sign moves the offset code as far the other way} -body {
    lmap name {rising_41_27 rising_41_37} {
        set codes [trim::final [readings final_$name]]
        list [dict get $codes gain_code] [dict get $codes offset_code] [format %.4f [dict get $codes offset_ua]]
    }
} -result {{41 27 -3.7500} {41 37 3.7500}}

# readings files

foreach {name pattern} {
    no_header {*line 1 is not the header*}
    wrong_columns {*line 1 is not the header*}
    non_numeric {*line 4: "3x.394" is not a current in uA}
    code_range {*line 4: code "64" is not a whole number from 0 to 63}
    short_row {*line 3 has 3 fields, expected 4}
    missing {*no such file}
    empty {*: no header line}
    header_only {*: no readings}
    extra_column {*line 3 has 5 fields, expected 4}
    truncated {*line 7: "" is not a current in uA}
    cut_number {*line 7 is cut off, with no end of line}
    cut_point {*line 7: "-27." is not a current in uA}
} {
    test readings-$name "garbled or missing readings file $name" -body {
        readings $name
    } -returnCodes error -match glob -result $pattern
}

test readings-comments {comments and blank lines are skipped} -body {
    llength [readings final_offset_negative]
} -result 6

# command line

test command-gain {gain command aims 0.16 % below unity, two codes under the unity code 36} -body {
    run_trim gain [file join $cases gain_rising.csv]
} -result {0 {gain_code = 34}}

test command-saturated {a clamped gain code is reported} -body {
    run_trim gain [file join $cases gain_saturated.csv]
} -result {0 {gain trim saturates at code 63
gain_code = 63}}

test command-gain-below {a gain code below the range is clamped to 0 and reported} -body {
    run_trim gain [file join $cases gain_rising_below_above.csv]
} -result {0 {gain trim saturates at code 0
gain_code = 0}}

test command-final-beyond {codes beyond the range are clamped, and both are reported} -body {
    set codes [file join $scratch codes-beyond]
    set result [run_trim final [file join $cases final_rising_below_above.csv] $codes]
    lappend result [contents $codes]
} -cleanup {
    file delete $codes
} -result {0 {gain trim saturates at code 0
offset trim saturates at code 63
gain_code = 0
offset_code = 63
gain_err_pct = 0.24
offset_ua = 26.25} {gain_code 0
offset_code 63
}}

test command-final {final command writes the codes file} -body {
    set codes [file join $scratch codes-final]
    set result [run_trim final [file join $cases final_rising_target.csv] $codes]
    lappend result [contents $codes]
} -cleanup {
    file delete $codes
} -result {0 {gain_code = 34
offset_code = 35
gain_err_pct = 0.02
offset_ua = 2.1} {gain_code 34
offset_code 35
}}

test command-moved {a moved gain code is reported} -body {
    set codes [file join $scratch codes-moved]
    lindex [run_trim final [file join $cases final_falling_moved_target.csv] $codes] 1
} -cleanup {
    file delete $codes
} -match glob -result {gain code moved from 30 to 31 because*
gain_code = 31
offset_code = 35
gain_err_pct = 0.07
offset_ua = 2.1}

foreach name {missing empty header_only no_header wrong_columns non_numeric code_range short_row extra_column truncated cut_number cut_point one_sided flat} {
    test command-$name-new "$name stops with exit 1 and writes no codes file" -body {
        set codes [file join $scratch codes-$name]
        lassign [run_trim final [file join $cases $name.csv] $codes] status output
        list $status [llength [split $output \n]] [string match "trim: *" $output] [file exists $codes]
    } -result {1 1 1 0}

    test command-$name-old "$name removes an old codes file" -body {
        set codes [file join $scratch codes-$name]
        set channel [open $codes w]
        puts -nonewline $channel "gain_code 30\noffset_code 33\n"
        close $channel
        lassign [run_trim final [file join $cases $name.csv] $codes] status
        list $status [file exists $codes]
    } -cleanup {
        file delete $codes
    } -result {1 0}
}

test command-swapped {with the paths swapped, a failed run leaves the readings file} -body {
    set codes [file join $scratch codes-swapped.csv]
    file copy [file join $cases final_rising.csv] $codes
    lassign [run_trim final [file join $cases codes.txt] $codes] status
    list $status [contents $codes]
} -cleanup {
    file delete $codes
} -result [list 1 [contents [file join $cases final_rising.csv]]]

foreach name {missing empty header_only no_header wrong_columns non_numeric code_range short_row extra_column truncated cut_number cut_point one_sided flat} {
    test command-gain-$name "gain command on $name stops with exit 1 and one line" -body {
        lassign [run_trim gain [file join $cases $name.csv]] status output
        list $status [llength [split $output \n]] [string match "trim: *" $output]
    } -result {1 1 1}
}

test command-usage {a wrong command is an error} -body {
    run_trim offset [file join $cases gain_rising.csv]
} -result {1 {trim: usage: trim.tcl gain READINGS | trim.tcl final READINGS CODES}}

file delete -force $scratch
cleanupTests
