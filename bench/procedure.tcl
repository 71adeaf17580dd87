#!/usr/bin/env tclsh
# The trim procedure's code against the best of all 64 codes, on one mismatch sample

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

if {[catch {
    set code [dict get [trim::procedure {offset::offsets 27}] code]
    set all {}
    for {set index 0} {$index < 64} {incr index} {
        lappend all $index
    }
    set best [trim::best [offset::offsets 27 $all]]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "code = $code"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($code - $best)}]"
