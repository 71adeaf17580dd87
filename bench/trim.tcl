#!/usr/bin/env tclsh
# Production trim on one mismatch sample at 27 C, then the chosen code at -40, 27 and 85 C

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

if {[catch {
    set trimmed [trim::procedure {offset::offsets 27}]
    set code [dict get $trimmed code]
    set room [dict get $trimmed offset]

    set worst [expr {abs($room)}]
    foreach temperature {-40 85} {
        set value [lindex [offset::offsets $temperature [list $code]] 0]
        set worst [expr {max($worst, abs($value))}]
        puts [format "residual_%s_mv = %.4f" [string map {- minus} $temperature] [expr {$value * 1e3}]]
    }

    # codes 16 and 47 sit either side of the DAC's mid-scale, 31.5
    set untrimmed [dict get $trimmed untrimmed]
    set half_range [expr {abs([dict get $trimmed slope]) * 31.5}]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "code = $code"
puts [format "residual_mv = %.4f" [expr {$worst * 1e3}]]
puts [format "residual_room_mv = %.4f" [expr {abs($room) * 1e3}]]
puts [format "untrimmed_mv = %.4f" [expr {$untrimmed * 1e3}]]
puts [format "range_ratio = %.4f" [expr {$untrimmed / $half_range}]]
puts [format "lsb_mv = %.4f" [expr {abs([dict get $trimmed slope]) * 1e3}]]
