#!/usr/bin/env tclsh
# Real-number model against the transistor channel at one corner: THD at two levels, and the trim and gain procedures on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench blocks.tcl]
source [file join $root bench icarus.tcl]

# The THD deck's full-scale tone in 128 held samples, and a second tone
# below full scale in 64, which halves its transistor run
set bin 63
set level_bin 19
set level_count 64
set level_dbfs -6
set full_scale 0.2
set level_amplitude [expr {$full_scale * pow(10, $level_dbfs / 20.0)}]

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

    # the transistor channel's two THD runs need no block run, so they go on
    # beside the block runs and the model, each in its own folder
    set full_run [blocks::start_thd $folder transistor $full_scale $bin]
    set level_run [blocks::start_thd $folder transistor_level $level_amplitude $level_bin $level_count]

    # block runs and the parameter file
    set parameters [blocks::parameters]
    dict set parameters step_s 0.1e-9
    set file [file join $folder hortrack.params]
    icarus::write_parameters $file [format "hortrack model parameters at %s (%s, %s V, %s C), written by bench/model.tcl from the block runs" \
        $corner [offset::environment SIGNOFF_PROCESS] [offset::environment SIGNOFF_VDD] [offset::environment SIGNOFF_TEMP]] $parameters

    # THD on the model and on the transistors, at full scale and below
    set image [icarus::compile thd_bench $folder]
    set samples [icarus::thd_samples $image $file $folder [expr {$bin * 10e6 / 128}] [expr {2 * $full_scale}]]
    set model [icarus::distortion [icarus::spectrum $samples $folder] $bin]
    set samples [icarus::thd_samples $image $file $folder [expr {$level_bin * 10e6 / $level_count}] \
        [expr {2 * $level_amplitude}] $level_count]
    set model_level [icarus::distortion [icarus::spectrum $samples $folder] $level_bin]

    # trim procedure on the model against its best code
    set image [icarus::compile offset_bench $folder]
    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }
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

    set transistor [icarus::distortion [blocks::finish_thd $full_run] $bin]
    set transistor_level [icarus::distortion [blocks::finish_thd $level_run] $level_bin]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

foreach {name result} [list model $model transistor $transistor model_level $model_level transistor_level $transistor_level] {
    foreach key {thd hd2 hd3} {
        puts [format "%s_%s_dbc = %.4f" $name $key [dict get $result $key]]
    }
}
puts [format "thd_error_db = %.4f" [expr {abs([dict get $model thd] - [dict get $transistor thd])}]]
puts [format "thd_level_error_db = %.4f" [expr {abs([dict get $model_level thd] - [dict get $transistor_level thd])}]]
puts [format "code_error_lsb = %d" $worst]
puts [format "gain_code_error_lsb = %d" $gain_worst]
set held_gain 1.0
foreach block {input held output} {
    set held_gain [expr {$held_gain * [blocks::mean $parameters $block a1]}]
}
puts [format "held_gain = %.5f" $held_gain]
puts [format "model_lsb_mv = %.4f" [expr {$lsb * 1e3}]]
puts [format "model_gain_step_pct = %.4f" [expr {100 * abs([lindex $gain_steps 1] / [lindex $gain_steps 0] - 1) / 63.0}]]
