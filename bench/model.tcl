#!/usr/bin/env tclsh
# Real-number model against the transistor channel at one corner: THD at two
# levels and the input-referred offset at three trim codes. The trim and gain
# procedures on the model are bench/model_trim.tcl's.

set root [file dirname [file dirname [file normalize [info script]]]]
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

# trim codes of the offset comparison: both ends and the code of the fits
set offset_codes [list 0 $blocks::code 63]

# The transistors' first code follows the offset deck's gain pair, and its
# held value remembers the input's step from -swing to zero: by 0.16 mV at
# sf_cold, a memory of the last sample that the model leaves out. So the
# first code is read twice, and its first reading dropped.
set transistor_codes [linsert $offset_codes 0 [lindex $offset_codes 0]]

if {[catch {
    set folder [offset::environment SIGNOFF_DIR]
    set corner [offset::environment SIGNOFF_CORNER]
    set temperature [offset::environment SIGNOFF_TEMP]

    # the transistor channel's two THD runs and its offsets need no block
    # run, so they go on beside the block runs and the model, each in its
    # own folder
    set full_run [blocks::start_thd $folder transistor $full_scale $bin]
    # At -6 dBFS the slow_cold harmonics sit near -120 dBc, under the
    # sign-off reltol's numerical floor of about -128 dBc a bin, which nine
    # harmonic bins sum to -118 dBc. So this run takes reltol 1e-5, whose
    # floor is near -145 dBc a bin.
    set level_run [blocks::start_thd $folder transistor_level $level_amplitude $level_bin $level_count 1e-5]
    set offset_run [blocks::start_offsets $folder transistor_offset $transistor_codes $temperature]

    # block runs and the parameter file
    set parameters [blocks::parameters]
    dict set parameters step_s $blocks::step
    set file [file join $folder hortrack.params]
    icarus::write_parameters $file [format "hortrack model parameters at %s (%s, %s V, %s C), written by bench/model.tcl from the block runs" \
        $corner [offset::environment SIGNOFF_PROCESS] [offset::environment SIGNOFF_VDD] $temperature] $parameters

    # THD on the model and on the transistors, at full scale and below
    set image [icarus::compile thd_bench $folder]
    set samples [icarus::thd_samples $image $file $folder [expr {$bin * 10e6 / 128}] [expr {2 * $full_scale}]]
    set model [icarus::distortion [icarus::spectrum $samples $folder] $bin]
    set samples [icarus::thd_samples $image $file $folder [expr {$level_bin * 10e6 / $level_count}] \
        [expr {2 * $level_amplitude}] $level_count]
    set model_level [icarus::distortion [icarus::spectrum $samples $folder] $level_bin]

    # the model's offsets through the same timing as the transistors' deck
    set model_offsets [icarus::offsets [icarus::compile offset_bench $folder] $file 0 $offset_codes]

    set transistor_offsets [lrange [blocks::finish_offsets $offset_run] 1 end]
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

set offset_error 0
foreach code $offset_codes model_offset $model_offsets transistor_offset $transistor_offsets {
    puts [format "model_offset_%d_mv = %.4f" $code [expr {$model_offset * 1e3}]]
    puts [format "transistor_offset_%d_mv = %.4f" $code [expr {$transistor_offset * 1e3}]]
    set offset_error [expr {max($offset_error, abs($model_offset - $transistor_offset))}]
}
puts [format "offset_error_mv = %.4f" [expr {$offset_error * 1e3}]]

set held_gain 1.0
foreach block {input held output} {
    set held_gain [expr {$held_gain * [blocks::mean $parameters $block a1]}]
}
puts [format "held_gain = %.5f" $held_gain]
