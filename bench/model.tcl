#!/usr/bin/env tclsh
# Real-number model against the transistor channel at one corner: THD, and the trim procedure on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench blocks.tcl]
source [file join $root bench icarus.tcl]

set frequency 4.921875e6
set bin 63
set injected {}
for {set step -5} {$step <= 5} {incr step} {
    lappend injected [expr {$step * 5e-3}]
}

# The THD deck of the transistor channel, with this run's header and cells
proc transistor_thd {folder} {
    global root
    set channel [open [file join $root bench thd.sp] r]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set lines [list "* hortrack THD, transistor channel, for the model bench"]
    lappend lines ".include \"[offset::environment SIGNOFF_HEADER]\"" ".include \"[offset::environment SIGNOFF_NETLIST]\""
    lappend lines ".include \"$root/spice/hortrack.spice\"" ".include \"$root/bench/fixture.spice\""
    foreach line $body {
        if {![string match .include* $line]} {
            lappend lines $line
        }
    }
    file mkdir [file join $folder transistor]
    set deck [file join $folder transistor thd.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set log [file join $folder transistor thd.log]
    set status [catch {exec sh -c {cd "$1" && ngspice -b thd.sp} sh [file dirname $deck] >$log 2>@1} message]

    # a transient that stops early would still reach the fft, on part of the record
    set channel [open $log r]
    offset::check "model: transistor THD" [read $channel]
    close $channel
    set spectrum [file join $folder transistor spectrum.txt]
    if {![file exists $spectrum]} {
        error "model: the transistor THD run wrote no spectrum: $message"
    }
    return $spectrum
}

if {[catch {
    set folder [offset::environment SIGNOFF_DIR]
    set corner [offset::environment SIGNOFF_CORNER]

    # block runs and the parameter file
    set parameters [blocks::parameters]
    dict set parameters step_s 0.1e-9
    set file [file join $folder hortrack.params]
    icarus::write_parameters $file [format "hortrack model parameters at %s (%s, %s V, %s C), written by bench/model.tcl from the block runs" \
        $corner [offset::environment SIGNOFF_PROCESS] [offset::environment SIGNOFF_VDD] [offset::environment SIGNOFF_TEMP]] $parameters

    # THD on the model and on the transistors
    set image [icarus::compile thd_bench $folder]
    set samples [icarus::thd_samples $image $file $folder $frequency]
    set model [icarus::distortion [icarus::spectrum $samples $folder] $bin]
    set transistor [icarus::distortion [transistor_thd $folder] $bin]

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
        puts [format "trim_code_offset_%s = %d" [string map {- minus . p} [format %g [expr {$offset * 1e3}]]] $code]
    }
    lassign [icarus::offsets $image $file 0 {0 63}] low high
    set lsb [expr {abs($high - $low) / 63.0}]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

foreach key {thd hd2 hd3} {
    puts [format "model_%s_dbc = %.4f" $key [dict get $model $key]]
    puts [format "transistor_%s_dbc = %.4f" $key [dict get $transistor $key]]
}
puts [format "thd_error_db = %.4f" [expr {abs([dict get $model thd] - [dict get $transistor thd])}]]
puts [format "code_error_lsb = %d" $worst]
puts [format "held_gain = %.5f" [expr {[dict get $parameters input_a1] * [dict get $parameters held_a1] * [dict get $parameters output_a1]}]]
puts [format "model_lsb_mv = %.4f" [expr {$lsb * 1e3}]]
