# Held samples against the source: gain, offset and aperture delay

namespace eval fit {}

# Least-squares line y = gain x + offset. Returns {gain offset}.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "fit: a line needs two or more pairs, got [llength $xs] x and [llength $ys] y"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 1e-30 * $count * $sxx} {
        error "fit: the source takes one value at every sample, so no gain can be fitted"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [list $gain $offset]
}

# Fit held values to source(edge + delay) with the delay searched within
# +/- bound of each edge and the gain held inside gains {least most}.
# source is a command prefix that takes a time. Returns a dict: gain
# offset delay error (largest residual) residuals.
proc fit::held {source edges held bound gains {step 1e-11}} {
    lassign $gains least most
    if {[llength $edges] != [llength $held]} {
        error "fit: [llength $edges] edges but [llength $held] held values"
    }
    set best {}
    set steps [expr {int(round($bound / $step))}]
    for {set k [expr {-$steps}]} {$k <= $steps} {incr k} {
        set delay [expr {$k * $step}]
        set xs [lmap edge $edges {{*}$source [expr {$edge + $delay}]}]
        lassign [line $xs $held] gain offset

        # a dead or inverted channel must not fit itself away with its gain
        if {$gain < $least || $gain > $most} {
            set gain [expr {$gain < $least ? $least : $most}]
            set offset [expr {([tcl::mathfunc::sum {*}$held] - $gain * [tcl::mathfunc::sum {*}$xs]) / [llength $xs]}]
        }
        set squares 0.0
        set residuals {}
        foreach x $xs y $held {
            set residual [expr {$y - $gain * $x - $offset}]
            lappend residuals $residual
            set squares [expr {$squares + $residual * $residual}]
        }
        if {$best eq {} || $squares < [dict get $best squares]} {
            set largest [tcl::mathfunc::max {*}[lmap r $residuals {expr {abs($r)}}]]
            set best [dict create gain $gain offset $offset delay $delay \
                squares $squares error $largest residuals $residuals]
        }
    }
    return $best
}
