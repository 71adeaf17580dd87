#!/usr/bin/env tclsh
# Input-referred offset at gain codes 0 and 63 on one mismatch sample, trim code 32, 27 C

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench offset.tcl]

if {[catch {
    set low [lindex [offset::offsets_at 27 0 {32}] 0]
    set high [lindex [offset::offsets_at 27 63 {32}] 0]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts [format "offset_gain_0_mv = %.4f" [expr {$low * 1e3}]]
puts [format "offset_gain_63_mv = %.4f" [expr {$high * 1e3}]]
puts [format "shift_mv = %.4f" [expr {($high - $low) * 1e3}]]
puts [format "shift_size_mv = %.4f" [expr {abs($high - $low) * 1e3}]]
