source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval fit {
    variable golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    variable search_steps 80
}

proc fit::check_points {xs ys minimum} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissae but [llength $ys] values"
    }
    if {[llength $xs] < $minimum} {
        error "[llength $xs] points, $minimum at least are needed"
    }
    foreach value [concat $xs $ys] {
        if {![measure::finite $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {[llength [lsort -unique -real $xs]] < $minimum} {
        error "fewer than $minimum distinct abscissae"
    }
}

# gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# least squares over basis rows: returns the coefficients and the rms residual
proc fit::least_squares {rows ys} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows y $ys {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set coefficients [solve $matrix $vector]
    set squares 0.0
    foreach row $rows y $ys {
        set model 0.0
        foreach basis $row coefficient $coefficients {
            set model [expr {$model + $basis * $coefficient}]
        }
        set squares [expr {$squares + ($y - $model) ** 2}]
    }
    return [list $coefficients [expr {sqrt($squares / [llength $ys])}]]
}

# y = c0 + c1 x + ... ; x is scaled to unit span first, for conditioning
proc fit::polynomial {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "order must be a whole number, not \"$order\""
    }
    check_points $xs $ys [expr {$order + 1}]
    set scale [expr {double([tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]])}]
    set rows {}
    foreach x $xs {
        set row {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend row [expr {($x / $scale) ** $k}]
        }
        lappend rows $row
    }
    lassign [least_squares $rows $ys] scaled
    set result {}
    set k 0
    foreach coefficient $scaled {
        lappend result [expr {$coefficient / $scale ** $k}]
        incr k
    }
    return $result
}

# minimum of a one-parameter residual on an interval, by golden section
proc fit::golden_search {command low high} {
    variable golden
    variable search_steps
    set a $low
    set b $high
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    for {set step 0} {$step < $search_steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

# y = offset + slope shape(parameter, x): the parameter by golden section on
# the residual, offset and slope by least squares
proc fit::shape_residual {shape xs ys parameter} {
    set rows [lmap x $xs {list 1.0 [{*}$shape $parameter $x]}]
    return [lindex [least_squares $rows $ys] 1]
}

proc fit::shaped {shape xs ys low high} {
    set parameter [golden_search [list fit::shape_residual $shape $xs $ys] $low $high]
    set rows [lmap x $xs {list 1.0 [{*}$shape $parameter $x]}]
    lassign [least_squares $rows $ys] coefficients rms
    return [list $parameter {*}$coefficients $rms]
}

proc fit::reach {values what} {
    set reach [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {$reach == 0} {
        error "no $what"
    }
    return $reach
}

# converter: v = offset + 2 i / (gm (1 + sqrt(1 + curve i))), the square law
# about its bias current Ie with curve = 1 / Ie
proc fit::converter_shape {curve current} {
    return [expr {2.0 * $current / (1.0 + sqrt(1.0 + $curve * $current))}]
}

proc fit::converter {currents voltages} {
    check_points $currents $voltages 3
    set limit [expr {0.95 / [reach $currents "input current"]}]
    lassign [shaped fit::converter_shape $currents $voltages -$limit $limit] curve offset slope rms
    if {$slope <= 0} {
        error "the converter's voltage falls as its input rises"
    }
    return [dict create offset_v $offset gm [expr {1.0 / $slope}] curve_per_a $curve rms_v $rms]
}

# pair: difference = offset + gm v sqrt(1 - compression v^2), the square-law
# pair with compression = 1 / vlimit^2
proc fit::pair_shape {compression voltage} {
    return [expr {$voltage * sqrt(1.0 - $compression * $voltage * $voltage)}]
}

proc fit::pair {voltages currents} {
    check_points $voltages $currents 3
    set limit [expr {0.95 / [reach $voltages "voltage across the pair"] ** 2}]
    lassign [shaped fit::pair_shape $voltages $currents [expr {-10.0 * $limit}] $limit] compression offset gm rms
    if {$gm <= 0} {
        error "the pair's current difference falls as its input rises"
    }
    return [dict create offset_a $offset gm $gm compression_per_v2 $compression rms_a $rms]
}

# gm grows as tail^exponent between two codes
proc fit::exponent {tails gms} {
    check_points $tails $gms 2
    if {[llength $tails] != 2} {
        error "two tail currents are needed, not [llength $tails]"
    }
    lassign $tails low_tail high_tail
    lassign $gms low_gm high_gm
    foreach value [concat $tails $gms] {
        if {$value <= 0} {
            error "tail currents and gms must be positive, not $value"
        }
    }
    return [expr {log($high_gm / $low_gm) / log($high_tail / $low_tail)}]
}

# slope of y against x through the origin
proc fit::proportion {xs ys} {
    check_points $xs $ys 1
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + $x * $y}]
        set denominator [expr {$denominator + $x * $x}]
    }
    if {$denominator == 0} {
        error "all abscissae are zero"
    }
    return [expr {$numerator / $denominator}]
}

# first-order time constant of a settling record: ln|v - final| against t,
# over the part between a fraction high and low of the first error
proc fit::time_constant {times values final {high 0.3} {low 0.01}} {
    measure::check_pair $times $values 3
    if {![measure::finite $final]} {
        error "final value \"$final\" is not a number"
    }
    set first [expr {[lindex $values 0] - $final}]
    if {$first == 0} {
        error "the record starts at its final value"
    }
    set start [lindex $times 0]
    set ts {}
    set logs {}
    foreach t $times v $values {
        set ratio [expr {($v - $final) / $first}]
        if {$ratio > $low && $ratio < $high} {
            lappend ts [expr {$t - $start}]
            lappend logs [expr {log($ratio)}]
        }
    }
    if {[llength $ts] < 3} {
        error "[llength $ts] points between $low and $high of the first error, 3 at least are needed"
    }
    lassign [polynomial $ts $logs 1] intercept slope
    if {$slope >= 0} {
        error "the record does not settle"
    }
    return [expr {-1.0 / $slope}]
}
