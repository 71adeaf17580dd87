#!/usr/bin/env tclsh
# Production trim on one mismatch sample at 27 C, gain first, offset at the
# chosen gain code and the gain checked at the chosen offset code, then both
# codes at -40, 27 and 85 C

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

if {[catch {
    set result [trim::production {offset::gains_at 27} {offset::offsets_at 27}]
    set gained [dict get $result gained]
    set trimmed [dict get $result trimmed]
    set code [dict get $result code]
    set gain_code [dict get $result gain_code]
    set moved [dict get $result moved]

    # The offset procedure ran at the first gain code. A moved gain code
    # shifts the offset a little, so the residual is read again at the final codes.
    if {$moved} {
        set room [lindex [offset::offsets_at 27 $gain_code [list $code]] 0]
    } else {
        set room [dict get $trimmed offset]
    }

    set worst [expr {abs($room)}]
    foreach temperature {-40 85} {
        set value [lindex [offset::offsets_at $temperature $gain_code [list $code]] 0]
        set worst [expr {max($worst, abs($value))}]
        puts [format "residual_%s_mv = %.4f" [string map {- minus} $temperature] [expr {$value * 1e3}]]
    }

    # codes 16 and 47 sit either side of the DAC's mid-scale, 31.5
    set untrimmed [dict get $trimmed untrimmed]
    set half_range [expr {abs([dict get $trimmed slope]) * 31.5}]

    # gain of the trimmed part at the final codes, 27 C from the gain check
    set target [dict get $gained target]
    set gain_error [expr {100.0 * abs([dict get $result gain] - $target) / $target}]
    set drift 0.0
    foreach temperature {-40 85} {
        set error [expr {100.0 * ([offset::gains_at $temperature $code [list $gain_code]] - $target) / $target}]
        set drift [expr {max($drift, abs($error))}]
        puts [format "gain_%s_pct = %.5f" [string map {- minus} $temperature] $error]
    }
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
puts "gain_code = $gain_code"
puts "gain_procedure_code = [dict get $gained code]"
puts "gain_moved = $moved"
puts "gain_clamped = [dict get $gained clamped]"
puts [format "gain_error_pct = %.5f" $gain_error]
puts [format "gain_drift_pct = %.5f" $drift]
