#!/usr/bin/env tclsh
# Start-up time of the supply current after an event

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval startup {}

# Seconds from event until the current has reached floor and stays within
# band (a fraction) of its final value, the mean over the last settle
# seconds before stop. A current that never reaches floor has not started:
# the whole window is returned, the least that the start-up can take.
proc startup::time {times current event stop floor {band 0.02} {settle 1e-6}} {
    if {$event < [lindex $times 0] || $stop > [lindex $times end] || $event + $settle >= $stop} {
        error "startup: event at $event s leaves no settled tail before $stop s"
    }
    set tail [lmap t $times i $current {
        if {$t < $stop - $settle || $t > $stop} continue
        set i
    }]
    set final [expr {[tcl::mathfunc::sum {*}$tail] / [llength $tail]}]

    set reached {}
    set outside $event
    foreach t $times i $current {
        if {$t < $event || $t > $stop} continue
        if {$reached eq {} && $i >= $floor} {
            set reached $t
        }
        if {abs($i - $final) > $band * abs($final)} {
            set outside $t
        }
    }
    if {$reached eq {}} {
        return [expr {$stop - $event}]
    }
    return [expr {max($reached, $outside) - $event}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        puts stderr "Error: usage: startup.tcl TABLE FLOOR_AMPS EVENT STOP ?EVENT STOP ...? (seconds)"
        exit 1
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    lassign $argv name floor
    if {[catch {
        set table [wave::read [file join $folder $name]]
        set times [wave::column $table time]
        set current [lmap i [wave::column $table supply] {expr {abs($i)}}]
        set worst 0.0
        foreach {event stop} [lrange $argv 2 end] {
            set worst [expr {max($worst, [startup::time $times $current $event $stop $floor])}]
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts [format "time_us = %.4f" [expr {$worst * 1e6}]]
}
