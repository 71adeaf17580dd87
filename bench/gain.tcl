#!/usr/bin/env tclsh
# Held gain at all 64 gain codes in one transient, and the gain procedure against the best code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

if {[catch {
    set temperature [offset::environment SIGNOFF_TEMP]
    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }
    set transfer [offset::gains $temperature $all]

    # steps in % of the gain they start from
    set steps {}
    foreach lower [lrange $transfer 0 end-1] upper [lrange $transfer 1 end] {
        lappend steps [expr {100.0 * ($upper - $lower) / $lower}]
    }
    set nearest [trim::best_gain $transfer]
    set spare [expr {min($nearest, 63 - $nearest)}]

    set found [trim::gain_procedure [list offset::gains $temperature]]
    set code [dict get $found code]

    # the whole transfer, for the datasheet
    set channel [open [file join [offset::environment SIGNOFF_DIR] gain_transfer.txt] w]
    puts $channel "code gain"
    foreach index $all gain $transfer {
        puts $channel [format "%d %.6f" $index $gain]
    }
    close $channel
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts [format "step_max_pct = %.5f" [tcl::mathfunc::max {*}$steps]]
puts [format "step_min_pct = %.5f" [tcl::mathfunc::min {*}$steps]]
puts [format "gain_low = %.6f" [lindex $transfer 0]]
puts [format "gain_high = %.6f" [lindex $transfer end]]
puts "nearest_code = $nearest"
puts "spare_codes = $spare"
puts "code = $code"
puts "code_error_lsb = [expr {abs($code - $nearest)}]"
