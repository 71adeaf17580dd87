#!/usr/bin/env tclsh
# The trim procedure's code against the best of all 64 codes, on one mismatch
# sample, with the gain trimmed first

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

if {[catch {
    set offset::gain_code [dict get [trim::gain_procedure {offset::gains 27}] code]

    set code [dict get [trim::procedure {offset::offsets 27}] code]
    set all {}
    for {set index 0} {$index < 64} {incr index} {
        lappend all $index
    }
    set transfer [offset::offsets 27 $all]
    set best [trim::best $transfer]

    # each of the 63 code steps over the mean step, carries included: all
    # above zero is a monotone offset trim
    set mean [expr {([lindex $transfer end] - [lindex $transfer 0]) / 63.0}]
    set steps {}
    foreach lower [lrange $transfer 0 end-1] upper [lrange $transfer 1 end] {
        lappend steps [expr {($upper - $lower) / $mean}]
    }

    # the whole transfer, for the datasheet's record of one sample
    set channel [open [file join [offset::environment SIGNOFF_DIR] transfer.txt] w]
    puts $channel "code offset_mv"
    foreach index $all value $transfer {
        puts $channel [format "%d %.5f" $index [expr {$value * 1e3}]]
    }
    close $channel
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "gain_code = $offset::gain_code"
puts "code = $code"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($code - $best)}]"
puts [format "step_min_lsb = %.4f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max_lsb = %.4f" [tcl::mathfunc::max {*}$steps]]
