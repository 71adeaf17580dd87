#!/usr/bin/env tclsh
# Amplitude of one tone over whole periods, and hold-mode feedthrough

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval tone {}

# Amplitude at frequency of values over times, from start over periods whole
# periods, by trapezoidal Fourier integration
proc tone::amplitude {times values frequency start periods} {
    set stop [expr {$start + $periods / double($frequency)}]
    if {$periods < 1 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "tone: window $start .. $stop s is not inside the table"
    }
    set omega [expr {2 * acos(-1) * $frequency}]

    # window edges interpolated, so the integral spans whole periods exactly
    set points [list [list $start [wave::at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [wave::at $times $values $stop]]

    set real 0.0
    set imaginary 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set width [expr {$t1 - $t0}]
        set real [expr {$real + $width * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1)) / 2}]
        set imaginary [expr {$imaginary + $width * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1)) / 2}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {2 * hypot($real, $imaginary) / ($stop - $start)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "Error: usage: tone.tcl TABLE FREQUENCY START PERIODS"
        exit 1
    }
    lassign $argv name frequency start periods
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set table [wave::read [file join $folder $name]]
        set times [wave::column $table time]
        set input [lmap p [wave::column $table v(source_p)] n [wave::column $table v(source_n)] {expr {$p - $n}}]
        set output [lmap p [wave::column $table v(outp)] n [wave::column $table v(outn)] {expr {$p - $n}}]
        set in [tone::amplitude $times $input $frequency $start $periods]
        set out [tone::amplitude $times $output $frequency $start $periods]
        if {$in <= 0} {
            error "no input tone at $frequency Hz"
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts [format "input_v = %.6g" $in]
    puts [format "feedthrough_db = %.4f" [expr {20 * log10(max($out, 1e-12) / $in)}]]
}
