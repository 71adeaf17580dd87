# Signed polynomial terms of a block's transfer, for the real-number model

namespace eval poly {}

# Levels a u = amplitude cos(pi (k + 1/2) / count), k = 0 .. count-1, around a
# centre. A least-squares cubic on these nodes is the Chebyshev projection,
# so its third-order term gives the block's HD3 at that amplitude exactly.
proc poly::nodes {centre amplitude count} {
    set pi [expr {acos(-1)}]
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$centre + $amplitude * cos($pi * ($index + 0.5) / $count)}]
    }
    return $levels
}

# Solve the square system rows * x = right by Gaussian elimination with
# partial pivoting
proc poly::solve {rows right} {
    set size [llength $right]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "poly: the fit is singular; the levels do not spread over enough values"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# Least-squares y = c0 + c1 (x - x0) + ... + cN (x - x0)^N. The powers are
# scaled by the spread of x to keep the normal equations well conditioned.
proc poly::fit {xs ys order x0} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count <= $order} {
        error "poly: an order-$order fit needs more than $order pairs, got $count x and [llength $ys] y"
    }
    set spread 0.0
    foreach x $xs {
        if {![string is double -strict $x]} {
            error "poly: level $x is no number"
        }
        set spread [expr {max($spread, abs($x - $x0))}]
    }
    if {$spread == 0} {
        error "poly: every level equals the centre"
    }
    set size [expr {$order + 1}]
    set rows [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach x $xs y $ys {
        if {![string is double -strict $y]} {
            error "poly: value $y is no number"
        }
        set t [expr {($x - $x0) / $spread}]
        set powers {}
        for {set power 0} {$power <= 2 * $order} {incr power} {
            lappend powers [expr {$t ** $power}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset rows $row $column [expr {[lindex $rows $row $column] + [lindex $powers [expr {$row + $column}]]}]
            }
            lset right $row [expr {[lindex $right $row] + $y * [lindex $powers $row]}]
        }
    }
    set scaled [solve $rows $right]
    set result {}
    set power 0
    foreach value $scaled {
        lappend result [expr {$value / $spread ** $power}]
        incr power
    }
    return $result
}

# Least-squares weights of basis columns: values ~ sum_k w_k rows(k). Each
# row lists one point's basis values. The columns are scaled by their
# largest magnitude before the normal equations are solved.
proc poly::least_squares {rows values} {
    if {[llength $rows] != [llength $values] || [llength $rows] == 0} {
        error "poly: [llength $rows] rows for [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "poly: $size terms need at least $size points, got [llength $rows]"
    }
    set scales [lrepeat $size 0.0]
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "poly: a row of [llength $row] terms among rows of $size"
        }
        foreach item [concat $row [list $value]] {
            if {![string is double -strict $item]} {
                error "poly: value $item is no number"
            }
        }
        for {set column 0} {$column < $size} {incr column} {
            lset scales $column [expr {max([lindex $scales $column], abs([lindex $row $column]))}]
        }
    }
    foreach scale $scales {
        if {$scale == 0} {
            error "poly: a term is zero at every point"
        }
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows value $values {
        set scaled [lmap item $row scale $scales {expr {double($item) / $scale}}]
        for {set one 0} {$one < $size} {incr one} {
            for {set two 0} {$two < $size} {incr two} {
                lset normal $one $two [expr {[lindex $normal $one $two] + [lindex $scaled $one] * [lindex $scaled $two]}]
            }
            lset right $one [expr {[lindex $right $one] + [lindex $scaled $one] * $value}]
        }
    }
    return [lmap weight [solve $normal $right] scale $scales {expr {$weight / $scale}}]
}

# Input x0 + d at which coefficients c0 .. cN around x0 give y, by Newton's
# method from x. The transfer must be monotone near the answer.
proc poly::invert {coefficients x0 y x} {
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set error [expr {[value $coefficients $x0 $x] - $y}]
        set slope 0.0
        set power 1
        foreach value [lrange $coefficients 1 end] {
            set slope [expr {$slope + $power * $value * ($x - $x0) ** ($power - 1)}]
            incr power
        }
        if {$slope == 0} {
            error "poly: the transfer is flat at $x, so it can't be inverted"
        }
        set move [expr {$error / $slope}]
        set x [expr {$x - $move}]
        if {abs($move) < 1e-15} {
            return $x
        }
    }
    error "poly: no input gives $y within 50 steps"
}

# Value of coefficients c0 .. cN around x0
proc poly::value {coefficients x0 x} {
    set sum 0.0
    set power 0
    foreach value $coefficients {
        set sum [expr {$sum + $value * ($x - $x0) ** $power}]
        incr power
    }
    return $sum
}

# Harmonic distortion in dB of a cubic c0 .. c3 driven at amplitude around x0
proc poly::hd3 {coefficients amplitude} {
    lassign $coefficients c0 c1 c2 c3
    set fundamental [expr {$c1 * $amplitude + 0.75 * $c3 * $amplitude ** 3}]
    return [expr {20 * log10(max(abs(0.25 * $c3 * $amplitude ** 3 / $fundamental), 1e-15))}]
}
