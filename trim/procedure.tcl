# Production offset trim: two codes, interpolate, verify the pick

namespace eval trim {
    variable low 16
    variable high 47
    variable codes 64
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
