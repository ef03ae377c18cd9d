source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval trim {
    variable mid_code 32
    variable top_code 63
    variable offset_step_ua 0.75
    variable test_current_ua 30

    # a slope under this is taken as none, because two equal gains can differ
    # in their last bits and would otherwise solve to a wild code
    variable least_slope 1e-5

    # gain aimed for at 1.8 V and 27 C. the macro's gain over temperature bends
    # (both 0 C ends high, both 85 C ends low), so a trim to unity leaves the
    # ends centred about 0.16 % high; with this target the trim bench's ends
    # read -0.51 to +0.50 % (ci run on 0106599)
    variable gain_target 0.9984
}

# readings

proc trim::parse_readings {text {source readings}} {
    variable top_code

    set readings {}
    set header 0
    set row 0
    set lines [split $text \n]
    set last [expr {[llength $lines] - 1}]
    foreach line $lines {
        incr row
        # a file cut off while written ends inside its last line, and that line
        # can still hold four fields that parse
        set cut [expr {$row - 1 == $last && [string trim $line] ne ""}]
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields {}
        foreach field [split $line ,] {
            lappend fields [string trim $field]
        }

        if {!$header} {
            if {$fields ne {gain_code offset_code iin_ua iout_ua}} {
                error "$source: line $row is not the header gain_code,offset_code,iin_ua,iout_ua"
            }
            set header 1
            continue
        }

        if {[llength $fields] != 4} {
            error "$source: line $row has [llength $fields] fields, expected 4"
        }
        lassign $fields gain offset iin iout
        foreach code [list $gain $offset] {
            if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] > $top_code} {
                error "$source: line $row: code \"$code\" is not a whole number from 0 to $top_code"
            }
        }
        foreach current [list $iin $iout] {
            # decimal only, so that 030 is not read as octal
            if {![regexp {^[-+]?(\d+(\.\d+)?|\.\d+)([eE][-+]?\d+)?$} $current] || abs([scan $current %g]) > 1e6} {
                error "$source: line $row: \"$current\" is not a current in uA"
            }
        }
        if {$cut} {
            error "$source: line $row is cut off, with no end of line"
        }
        lappend readings [list [scan $gain %d] [scan $offset %d] [scan $iin %g] [scan $iout %g]]
    }

    if {!$header} {
        error "$source: no header line"
    }
    if {[llength $readings] == 0} {
        error "$source: no readings"
    }
    return $readings
}

proc trim::read_readings {path} {
    return [parse_readings [files::read_text $path] $path]
}

proc trim::gain_codes {readings} {
    variable mid_code
    set codes {}
    foreach reading $readings {
        lassign $reading gain offset
        if {$offset == $mid_code && $gain ni $codes} {
            lappend codes $gain
        }
    }
    return $codes
}

# which = last takes the later pair of a code read twice, as the confirming
# pair can repeat a fit code
proc trim::pair {readings code {which first}} {
    variable mid_code
    variable test_current_ua

    if {$which eq "last"} {
        set readings [lreverse $readings]
    }
    foreach reading $readings {
        lassign $reading gain offset iin iout
        if {$gain != $code || $offset != $mid_code} {
            continue
        }
        if {abs($iin - $test_current_ua) < 1e-6 && ![info exists positive]} {
            set positive $iout
        } elseif {abs($iin + $test_current_ua) < 1e-6 && ![info exists negative]} {
            set negative $iout
        }
    }
    if {![info exists positive] || ![info exists negative]} {
        error "gain code $code lacks a reading at +$test_current_ua or -$test_current_ua uA"
    }
    return [list \
        [expr {($positive - $negative) / (2.0 * $test_current_ua)}] \
        [expr {($positive + $negative) / 2.0}]]
}

proc trim::clamp {code} {
    variable top_code
    return [expr {min(max($code, 0), $top_code)}]
}

# gain code

# the first two gain codes read at offset code 32 are the fit codes
proc trim::fit {readings} {
    variable least_slope
    variable gain_target

    set codes [gain_codes $readings]
    if {[llength $codes] < 2} {
        error "readings at two gain codes are needed, found [llength $codes]"
    }
    lassign $codes low high
    set low_gain [lindex [pair $readings $low] 0]
    set high_gain [lindex [pair $readings $high] 0]
    set slope [expr {($high_gain - $low_gain) / ($high - $low)}]
    if {abs($slope) < $least_slope} {
        error "equal gains at codes $low and $high, so the gain trim has no slope"
    }

    set exact [expr {$low + ($gain_target - $low_gain) / $slope}]
    return [dict create \
        codes [list $low $high] \
        gains [list $low_gain $high_gain] \
        slope $slope \
        exact $exact \
        gain_code [clamp [expr {round($exact)}]]]
}

proc trim::gain_code {readings} {
    if {[llength [gain_codes $readings]] > 2} {
        error "readings at more than two gain codes"
    }
    return [dict get [fit $readings] gain_code]
}

# final codes

proc trim::final {readings} {
    variable mid_code
    variable offset_step_ua
    variable gain_target

    set fitted [fit $readings]
    set candidate [dict get $fitted gain_code]
    set slope [dict get $fitted slope]
    foreach code [gain_codes $readings] {
        if {$code ni [dict get $fitted codes] && $code != $candidate} {
            error "readings at gain code $code, which is neither a fit code nor the candidate $candidate"
        }
    }

    lassign [pair $readings $candidate last] gain offset
    set gain_error [expr {$gain - $gain_target}]
    set wanted $candidate
    if {abs($gain_error) > 0.5 * abs($slope)} {
        set direction [expr {($gain_error > 0) == ($slope > 0) ? -1 : 1}]
        set wanted [expr {$candidate + $direction}]
    }
    set code [clamp $wanted]
    set saturated [expr {$code != $wanted
        || ($code == $candidate && $candidate != round([dict get $fitted exact]))}]

    return [dict create \
        candidate $candidate \
        gain_code $code \
        gain_saturated $saturated \
        offset_code [clamp [expr {$mid_code + round($offset / $offset_step_ua)}]] \
        gain_err_pct [expr {100.0 * $gain_error}] \
        offset_ua $offset \
        step_pct [expr {100.0 * abs($slope)}]]
}

# only a file in the codes format is removed, so that a readings file given
# as the codes path by mistake survives
proc trim::remove_codes {path} {
    if {[file isfile $path] && [regexp {^gain_code \d+\noffset_code \d+\n$} [files::read_text $path]]} {
        file delete $path
    }
}

proc trim::write_codes {path codes} {
    set channel [open $path w]
    puts $channel "gain_code [dict get $codes gain_code]"
    puts $channel "offset_code [dict get $codes offset_code]"
    close $channel
}

# command line

proc trim::main {arguments} {
    set usage "usage: trim.tcl gain READINGS | trim.tcl final READINGS CODES"
    switch -- [lindex $arguments 0] {
        gain {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set readings [read_readings [lindex $arguments 1]]
            set code [gain_code $readings]
            if {$code != round([dict get [fit $readings] exact])} {
                puts "gain trim saturates at code $code"
            }
            puts "gain_code = $code"
        }
        final {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments command readings_path codes_path

            # an earlier codes file goes first, so that a failed run leaves none
            remove_codes $codes_path
            set codes [final [read_readings $readings_path]]
            set candidate [dict get $codes candidate]
            set code [dict get $codes gain_code]
            if {$code != $candidate} {
                puts [format "gain code moved from %d to %d because the confirmed gain error of %.4g %% is over half of the %.4g %% step" \
                    $candidate $code [dict get $codes gain_err_pct] [dict get $codes step_pct]]
            }
            if {[dict get $codes gain_saturated]} {
                puts "gain trim saturates at code $code"
            }
            set offset_steps [expr {round([dict get $codes offset_ua] / $trim::offset_step_ua)}]
            if {[dict get $codes offset_code] != $trim::mid_code + $offset_steps} {
                puts "offset trim saturates at code [dict get $codes offset_code]"
            }
            write_codes $codes_path $codes
            puts "gain_code = $code"
            puts "offset_code = [dict get $codes offset_code]"
            puts "gain_err_pct = [format %.6g [dict get $codes gain_err_pct]]"
            puts "offset_ua = [format %.6g [dict get $codes offset_ua]]"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: [string map {\n { }} $message]"
        exit 1
    }
}
