# Production trim of gain and offset: two codes, interpolate, verify the pick

namespace eval trim {
    variable low 16
    variable high 47
    variable codes 64
    variable target_gain 0.877
    variable middle 32
}

# measure is a command prefix. It takes a list of codes and returns the
# input-referred offset (V) at each, in order, with the input shorted.
# Returns a dict: code, offset (at code), measured (code -> offset).
proc trim::procedure {measure} {
    variable low
    variable high
    variable codes

    set offsets [{*}$measure [list $low $high]]
    if {[llength $offsets] != 2} {
        error "trim: the measurement gave [llength $offsets] offsets for 2 codes"
    }
    lassign $offsets at_low at_high
    foreach value $offsets {
        if {![string is double -strict $value]} {
            error "trim: the measurement gave an offset that is no number: $value"
        }
    }
    set slope [expr {double($at_high - $at_low) / ($high - $low)}]
    if {$slope == 0} {
        error "trim: the offset does not move between codes $low and $high, so the DAC does not reach the channel"
    }

    # interpolated zero, then the nearest code and its neighbour toward it
    set target [expr {$low - $at_low / $slope}]
    set code [expr {min(max(int(round($target)), 0), $codes - 1)}]
    set neighbour [expr {$target > $code ? $code + 1 : $code - 1}]
    set neighbour [expr {min(max($neighbour, 0), $codes - 1)}]
    set check [lsort -unique -integer [list $code $neighbour]]

    set verified [{*}$measure $check]
    if {[llength $verified] != [llength $check]} {
        error "trim: the measurement gave [llength $verified] offsets for [llength $check] codes"
    }
    set measured [dict create $low $at_low $high $at_high]
    set best {}
    foreach candidate $check value $verified {
        dict set measured $candidate $value
        if {$best eq {} || abs($value) < abs([dict get $measured $best])} {
            set best $candidate
        }
    }
    return [dict create code $best offset [dict get $measured $best] measured $measured \
        slope $slope untrimmed [expr {($at_low + $at_high) / 2.0}]]
}

# The code whose offset lies nearest zero, from a full list of offsets
proc trim::best {offsets} {
    if {[llength $offsets] == 0} {
        error "trim: no offsets to choose from"
    }
    set best 0
    set index 0
    foreach value $offsets {
        if {abs($value) < abs([lindex $offsets $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

proc trim::numbers {what values count} {
    if {[llength $values] != $count} {
        error "trim: the measurement gave [llength $values] ${what}s for $count codes"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "trim: the measurement gave a $what that is no number: $value"
        }
    }
}

# measure takes a list of gain codes and returns the held gain at each; target defaults to target_gain
proc trim::gain_procedure {measure {target {}}} {
    variable low
    variable high
    variable codes
    variable target_gain
    if {$target eq {}} {
        set target $target_gain
    }

    set gains [{*}$measure [list $low $high]]
    numbers gain $gains 2
    lassign $gains at_low at_high
    set slope [expr {double($at_high - $at_low) / ($high - $low)}]
    if {$slope == 0} {
        error "trim: the gain does not move between codes $low and $high, so the gain DAC does not reach the channel"
    }

    # interpolated code, clamped to the DAC, then its neighbour toward the target
    set interpolated [expr {$low + ($target - $at_low) / $slope}]
    set code [expr {min(max(round($interpolated), 0), $codes - 1)}]
    set clamped [expr {$interpolated < -0.5 || $interpolated > $codes - 0.5}]
    if {$clamped} {
        puts stderr [format "trim: gain %.5f lies at code %.1f by interpolation, outside 0 to %d, so code %d is taken" \
            $target $interpolated [expr {$codes - 1}] $code]
    }
    set neighbour [expr {$interpolated > $code ? $code + 1 : $code - 1}]
    set neighbour [expr {min(max($neighbour, 0), $codes - 1)}]
    set check [lsort -unique -integer [list $code $neighbour]]

    set verified [{*}$measure $check]
    numbers gain $verified [llength $check]
    set measured [dict create $low $at_low $high $at_high]
    set best {}
    foreach candidate $check value $verified {
        dict set measured $candidate $value
        if {$best eq {} || abs($value - $target) < abs([dict get $measured $best] - $target)} {
            set best $candidate
        }
    }
    return [dict create code $best gain [dict get $measured $best] measured $measured \
        slope $slope interpolated $interpolated clamped $clamped target $target]
}

# The code whose gain lies nearest the target, from a full list of gains
proc trim::best_gain {gains {target {}}} {
    variable target_gain
    if {$target eq {}} {
        set target $target_gain
    }
    if {[llength $gains] == 0} {
        error "trim: no gains to choose from"
    }
    numbers gain $gains [llength $gains]
    set best 0
    set index 0
    foreach value $gains {
        if {abs($value - $target) < abs([lindex $gains $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# The neighbour of code on the side of the target, or nothing past either end
proc trim::toward {code gain target slope} {
    variable codes
    set neighbour [expr {($target - $gain) * $slope >= 0 ? $code + 1 : $code - 1}]
    if {$neighbour < 0 || $neighbour >= $codes} {
        return {}
    }
    return $neighbour
}

# Gain check after the offset trim. measure takes a list of gain codes and
# returns the held gain at each, with the trimmed offset code applied. gained
# is the gain procedure's result. Returns a dict: code, gain (at code), moved,
# measured (code -> gain), target.
proc trim::gain_check {measure gained} {
    set code [dict get $gained code]
    set gain [dict get $gained gain]
    set target [dict get $gained target]
    set slope [dict get $gained slope]

    # the neighbour is taken from the gain procedure's own reading, so both
    # codes go into one measurement
    set check [lsort -integer [list $code {*}[toward $code $gain $target $slope]]]
    set values [{*}$measure $check]
    numbers gain $values [llength $check]
    set measured {}
    foreach candidate $check value $values {
        dict set measured $candidate $value
    }

    # An offset code that moves the gain across the target turns the side of
    # the neighbour, so the other neighbour is measured as well.
    set other [toward $code [dict get $measured $code] $target $slope]
    if {$other ne {} && ![dict exists $measured $other]} {
        set values [{*}$measure [list $other]]
        numbers gain $values 1
        dict set measured $other [lindex $values 0]
    }

    # the first code stays unless another is strictly nearer
    set best $code
    dict for {candidate value} $measured {
        if {abs($value - $target) < abs([dict get $measured $best] - $target)} {
            set best $candidate
        }
    }
    return [dict create code $best gain [dict get $measured $best] moved [expr {$best != $code}] \
        measured $measured target $target]
}

# The whole production trim: gain at the offset mid-scale code, offset at the
# chosen gain code, then the gain check at the chosen offset code. Both
# measurements take the other pin group's code first, then a list of codes:
# gain_measure returns held gains, offset_measure input-referred offsets (V).
proc trim::production {gain_measure offset_measure {target {}}} {
    variable middle

    set gained [gain_procedure [list {*}$gain_measure $middle] $target]
    set trimmed [procedure [list {*}$offset_measure [dict get $gained code]]]
    set code [dict get $trimmed code]
    set checked [gain_check [list {*}$gain_measure $code] $gained]

    return [dict create code $code gain_code [dict get $checked code] gain [dict get $checked gain] \
        moved [dict get $checked moved] gained $gained trimmed $trimmed checked $checked]
}
