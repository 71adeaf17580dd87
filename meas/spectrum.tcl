#!/usr/bin/env tclsh
# THD of held samples, from the magnitude spectrum that ngspice's fft wrote

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval spectrum {}

# Bin of harmonic order of the fundamental bin, folded into 0 .. points/2
proc spectrum::alias {bin order points} {
    set folded [expr {($bin * $order) % $points}]
    if {$folded > $points / 2} {
        set folded [expr {$points - $folded}]
    }
    return $folded
}

# Distortion of a coherent record. magnitudes runs from DC to points/2.
# Returns a dict of thd, hd2 and hd3 in dBc (harmonics 2 to highest).
proc spectrum::distortion {magnitudes bin {highest 9}} {
    set bins [llength $magnitudes]
    set points [expr {2 * ($bins - 1)}]
    if {$bins < 5 || ($points & ($points - 1)) != 0} {
        error "spectrum: $bins bins is no record of a power-of-two length"
    }
    if {$bin < 1 || $bin >= $points / 2} {
        error "spectrum: fundamental bin $bin lies outside 1 .. [expr {$points / 2 - 1}]"
    }
    set fundamental [lindex $magnitudes $bin]
    if {$fundamental <= 0} {
        error "spectrum: no signal in the fundamental bin $bin"
    }

    set power 0.0
    set result {}
    for {set order 2} {$order <= $highest} {incr order} {
        set harmonic [alias $bin $order $points]
        if {$harmonic == 0 || $harmonic == $bin} {
            error "spectrum: harmonic $order folds onto bin $harmonic; choose a bin coprime with $points"
        }
        set ratio [expr {[lindex $magnitudes $harmonic] / $fundamental}]
        set power [expr {$power + $ratio * $ratio}]
        if {$order <= 3} {
            dict set result hd$order [expr {20 * log10(max($ratio, 1e-15))}]
        }
    }
    dict set result thd [expr {10 * log10(max($power, 1e-30))}]
    return $result
}

# Seconds of transient analysis that ngspice's "rusage all" reports in a log
proc spectrum::cpu_seconds {log} {
    if {![regexp {Transient analysis time(?: \(seconds\))? = ([0-9.eE+-]+)} $log -> seconds]} {
        error "spectrum: the log has no transient analysis time"
    }
    return $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "Error: usage: spectrum.tcl SPECTRUM_FILE FUNDAMENTAL_BIN ?SIMULATED_US?"
        exit 1
    }
    lassign $argv name bin simulated
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set table [wave::read [file join $folder $name]]
        set magnitudes [wave::column $table [lindex [dict get $table names] 1]]
        set result [spectrum::distortion $magnitudes $bin]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    foreach key {thd hd2 hd3} {
        puts [format "%s_dbc = %.4f" $key [dict get $result $key]]
    }

    # CPU cost of the transient, from ngspice's own account in the deck's log
    if {$simulated ne {}} {
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        if {[catch {spectrum::cpu_seconds $log} seconds]} {
            puts stderr "Error: $seconds"
            exit 1
        }
        puts [format "cpu_seconds_per_us = %.3f" [expr {$seconds / $simulated}]]
    }
}
