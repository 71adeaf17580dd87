# Waveform tables written by ngspice's wrdata, and what the benches take from them

namespace eval wave {
    namespace export read column at crossings
}

# Read a wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: names (list), rows (list of lists of doubles).
proc wave::read {path} {
    if {![file exists $path]} {
        error "wave: no table at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "wave: $path holds no data rows"
    }

    set names [lindex $lines 0]
    if {[string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header of vector names"
    }
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "wave: $path line $number has [llength $line] fields, not $width"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "wave: $path line $number has a field that is no number: $field"
            }
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows]
}

# One column by its vector name, as a list
proc wave::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "wave: no vector $name among [dict get $table names]"
    }
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

# Linear interpolation of values over times at the time t
proc wave::at {times values t} {
    set count [llength $times]
    if {$count < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wave: time $t lies outside the table"
    }

    # bisection, since the time step is not uniform
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which values cross level in the direction rise or fall
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

proc tcl::mathfunc::sum {args} {
    set total 0.0
    foreach value $args {
        set total [expr {$total + $value}]
    }
    return $total
}
