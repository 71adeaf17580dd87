#!/usr/bin/env tclsh
# The trim and gain procedures on the real-number model at one corner, each
# against the model's own best code, with offsets and gain errors injected

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench blocks.tcl]
source [file join $root bench icarus.tcl]

set injected {}
for {set step -5} {$step <= 5} {incr step} {
    lappend injected [expr {$step * 5e-3}]
}
set gain_errors {-0.02 -0.01 0 0.01 0.02}

proc suffix {value} {
    return [string map {- minus . p} [format %g $value]]
}

if {[catch {
    set folder [offset::environment SIGNOFF_DIR]
    set corner [offset::environment SIGNOFF_CORNER]

    # Block runs for a still input. Both procedures' benches hold the input
    # still from 1 ns into a period to the hold edge, so the sampler keeps
    # the gate where it stands, and the terms of a moving input (the sampling
    # instant, the slope's square and the lag along the curvature) do not
    # enter: the held run is the still staircase alone, and those terms are
    # zero, not measured. The parameter file is for these procedures only; the
    # model bench writes the whole one.
    set parameters [blocks::parameters 0]
    dict set parameters step_s $blocks::step
    set file [file join $folder hortrack_still.params]
    icarus::write_parameters $file [format "hortrack model parameters for a still input at %s (%s, %s V, %s C), written by bench/model_trim.tcl; terms of a moving input not measured, set to zero" \
        $corner [offset::environment SIGNOFF_PROCESS] [offset::environment SIGNOFF_VDD] [offset::environment SIGNOFF_TEMP]] $parameters

    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }

    # trim procedure on the model against its best code
    set image [icarus::compile offset_bench $folder]
    set worst 0
    foreach offset $injected {
        set code [dict get [trim::procedure [list icarus::offsets $image $file $offset]] code]
        set best [trim::best [icarus::offsets $image $file $offset $all]]
        set worst [expr {max($worst, abs($code - $best))}]
        puts [format "trim_code_offset_%s = %d" [suffix [expr {$offset * 1e3}]] $code]
    }
    lassign [icarus::offsets $image $file 0 {0 63}] low high
    set lsb [expr {abs($high - $low) / 63.0}]

    # gain procedure on the model against its best code, with the held gain
    # scaled by each injected error
    set image [icarus::compile gain_bench $folder]
    set gain_worst 0
    foreach error $gain_errors {
        set scaled [icarus::scale_held $file [file join $folder hortrack_gain_[suffix [expr {$error * 100}]].params] $error]
        set measure [list icarus::gains $image $scaled $offset::gain_swing]
        set code [dict get [trim::gain_procedure $measure $trim::target_gain] code]
        set best [trim::best_gain [{*}$measure $all] $trim::target_gain]
        set gain_worst [expr {max($gain_worst, abs($code - $best))}]
        puts [format "gain_code_scaled_%s = %d" [suffix [expr {$error * 100}]] $code]
    }
    set gain_steps [icarus::gains $image $file $offset::gain_swing {0 63}]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts [format "code_error_lsb = %d" $worst]
puts [format "gain_code_error_lsb = %d" $gain_worst]
puts [format "model_lsb_mv = %.4f" [expr {$lsb * 1e3}]]
puts [format "model_gain_step_pct = %.4f" [expr {100 * abs([lindex $gain_steps 1] / [lindex $gain_steps 0] - 1) / 63.0}]]
