#!/usr/bin/env tclsh
# Long sweeps on the real-number model for the datasheet's records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench blocks.tcl]
source [file join $root bench icarus.tcl]

# 128 samples at 10 MS/s, so bin k lies at k * 78125 Hz
set bin_hz 78125.0
set bins {1 3 7 13 25 39 51 63}
set amplitude_bin 63
set full_scale 0.4

proc usage {} {
    puts stderr "usage: tclsh bench/records.tcl thd MODEL_RUNS OUT_FOLDER"
    puts stderr "       tclsh bench/records.tcl transfer MODEL_PARAMS PROCEDURE_RUN OUT_FOLDER"
    puts stderr "       tclsh bench/records.tcl level MODEL_RUN OUT_FOLDER"
    puts stderr "       tclsh bench/records.tcl gain MODEL_PARAMS OUT_FOLDER"
    exit 2
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# THD of one model run, as the row's three figures
proc model_thd {image parameters folder bin amplitude} {
    global bin_hz
    set samples [icarus::thd_samples $image $parameters $folder [expr {$bin * $bin_hz}] $amplitude]
    set result [icarus::distortion [icarus::spectrum $samples $folder] $bin]
    return [format "%.3f %.3f %.3f" [dict get $result thd] [dict get $result hd2] [dict get $result hd3]]
}

# THD against one sweep variable, a column per corner
proc print_sweep {title label corners values table} {
    puts "\n$title"
    puts [format "%-10s%s" $label [join [lmap corner $corners {format %11s $corner}] ""]]
    foreach value $values {
        set line [format "%-10s" $value]
        foreach corner $corners {
            append line [format %11.2f [dict get $table $corner $value]]
        }
        puts $line
    }
}

proc thd {runs out} {
    global bins bin_hz amplitude_bin full_scale
    set corners [lsort [lmap folder [glob -nocomplain -type d [file join $runs spec model *]] {file tail $folder}]]
    if {[llength $corners] == 0} {
        error "no corner folders under [file join $runs spec model]"
    }
    foreach corner $corners {
        set parameters [file join $runs spec model $corner hortrack.params]
        if {![file exists $parameters] || [file size $parameters] == 0} {
            error "corner $corner has no hortrack.params"
        }
    }

    set work [file join $out model_thd]
    file delete -force $work
    file mkdir $work
    set image [icarus::compile thd_bench $work]

    set frequency_rows {}
    set amplitude_rows {}
    set by_frequency {}
    set by_amplitude {}
    foreach corner $corners {
        set parameters [file join $runs spec model $corner hortrack.params]
        set folder [file join $work $corner]
        file mkdir $folder

        # full scale over frequency
        foreach bin $bins {
            set frequency [expr {$bin * $bin_hz}]
            set figures [model_thd $image $parameters $folder $bin $full_scale]
            lappend frequency_rows [format "%s %.0f %s" $corner $frequency $figures]
            dict set by_frequency $corner [format %.4f [expr {$frequency / 1e6}]] [lindex $figures 0]
        }

        # amplitude at the top bin
        for {set level -20} {$level <= 0} {incr level 2} {
            set figures [model_thd $image $parameters $folder $amplitude_bin [expr {$full_scale * pow(10, $level / 20.0)}]]
            lappend amplitude_rows "$corner $level $figures"
            dict set by_amplitude $corner $level [lindex $figures 0]
        }
    }

    write_table [file join $out model_thd_frequency.txt] "corner frequency_hz thd_dbc hd2_dbc hd3_dbc" $frequency_rows
    write_table [file join $out model_thd_amplitude.txt] "corner amplitude_dbfs thd_dbc hd2_dbc hd3_dbc" $amplitude_rows
    print_sweep "Model THD (dBc) at 0 dBFS" "f (MHz)" $corners [dict keys [dict get $by_frequency [lindex $corners 0]]] $by_frequency
    print_sweep "Model THD (dBc) at [format %.3f [expr {$amplitude_bin * $bin_hz / 1e6}]] MHz" "dBFS" $corners [dict keys [dict get $by_amplitude [lindex $corners 0]]] $by_amplitude
}

# The transistor sample's transfer: a header, then code and offset (mV) for 64 codes
proc read_transfer {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "code offset_mv"} {
        error "$path does not start with the header code offset_mv"
    }
    set offsets {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || [lindex $line 0] ne [llength $offsets] || ![string is double -strict [lindex $line 1]]} {
            error "$path has a line that is no code [llength $offsets] and offset: $line"
        }
        lappend offsets [lindex $line 1]
    }
    if {[llength $offsets] != 64} {
        error "$path holds [llength $offsets] codes, not 64"
    }
    return $offsets
}

proc transfer {parameters run out} {
    if {![file exists $parameters] || [file size $parameters] == 0} {
        error "no model parameters at $parameters"
    }
    set transistor [read_transfer $run]

    set work [file join $out model_transfer]
    file delete -force $work
    file mkdir $work
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    set image [icarus::compile offset_bench $work]
    set model [lmap value [icarus::offsets $image $parameters 0 $codes] {expr {$value * 1e3}}]

    set rows [lmap code $codes value $model measured $transistor {format "%d %.5f %.5f" $code $value $measured}]
    write_table [file join $out trim_transfer.txt] "code model_offset_mv transistor_offset_mv" $rows

    puts [format "%-12s%10s%11s" "" "LSB (mV)" "best code"]
    foreach name {model transistor} {
        set offsets [set $name]
        set lsb [expr {abs([lindex $offsets end] - [lindex $offsets 0]) / 63.0}]
        puts [format "%-12s%10.4f%11d" $name $lsb [trim::best $offsets]]
    }
}

# THD of the model and of the transistor channel over level at one tone, at
# the typical corner of a model bench run, whose header, cells and ngspice
# settings serve the transistor runs
proc level {run out} {
    set folder [file join $run spec model typical]
    foreach name {hortrack.params header.spice cells.spice} {
        if {![file exists [file join $folder $name]] || [file size [file join $folder $name]] == 0} {
            error "the model run at $folder has no $name"
        }
    }
    if {![file exists [file join $run spice .spiceinit]]} {
        error "the model run $run has no spice/.spiceinit"
    }
    set ::env(SIGNOFF_HEADER) [file normalize [file join $folder header.spice]]
    set ::env(SIGNOFF_NETLIST) [file normalize [file join $folder cells.spice]]
    set ::env(SPICE_USERINIT_DIR) [file normalize [file join $run spice]]

    set work [file normalize [file join $out model_level]]
    file delete -force $work
    file mkdir $work
    set image [icarus::compile thd_bench $work]
    set parameters [file join $folder hortrack.params]
    set bin 37
    set rows {}
    puts [format "THD at %.4f MHz, typical (dBc)" [expr {$bin * $::bin_hz / 1e6}]]
    puts [format "%-8s%11s%11s%11s%11s%11s%11s" dBFS model transistor "model HD2" "trans. HD2" "model HD3" "trans. HD3"]
    foreach level {0 -3 -6 -9 -12} {
        set amplitude [expr {0.2 * pow(10, $level / 20.0)}]
        set samples [icarus::thd_samples $image $parameters $work [expr {$bin * $::bin_hz}] [expr {2 * $amplitude}]]
        set model [icarus::distortion [icarus::spectrum $samples $work] $bin]
        set spectrum [blocks::transistor_thd $work transistor_[string map {- minus} $level] $amplitude $bin]
        set transistor [icarus::distortion $spectrum $bin]
        set figures {}
        foreach key {thd hd2 hd3} {
            lappend figures [format %.3f [dict get $model $key]] [format %.3f [dict get $transistor $key]]
        }
        lappend rows "$level [join $figures]"
        puts [format "%-8s%11.2f%11.2f%11.2f%11.2f%11.2f%11.2f" $level {*}$figures]
    }
    write_table [file join $out model_thd_level.txt] \
        "amplitude_dbfs model_thd_dbc transistor_thd_dbc model_hd2_dbc transistor_hd2_dbc model_hd3_dbc transistor_hd3_dbc" $rows
}

# The model's held gain at every gain code
proc gain {parameters out} {
    if {![file exists $parameters] || [file size $parameters] == 0} {
        error "no model parameters at $parameters"
    }
    set work [file join $out model_gain]
    file delete -force $work
    file mkdir $work
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    set image [icarus::compile gain_bench $work]
    set gains [icarus::gains $image $parameters $offset::gain_swing $codes]
    set rows [lmap code $codes value $gains {format "%d %.6f" $code $value}]
    write_table [file join $out model_gain_transfer.txt] "code held_gain" $rows

    set steps [lmap one [lrange $gains 0 end-1] two [lrange $gains 1 end] {expr {100 * ($two / $one - 1)}}]
    puts [format "held gain %.5f at code 0, %.5f at 63, best code for %.3f: %d" [lindex $gains 0] [lindex $gains end] \
        $trim::target_gain [trim::best_gain $gains $trim::target_gain]]
    puts [format "steps %.4f %% to %.4f %%" [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
}

if {[catch {
    switch -- [lindex $argv 0] {
        thd {
            if {[llength $argv] != 3} usage
            thd {*}[lrange $argv 1 end]
        }
        transfer {
            if {[llength $argv] != 4} usage
            transfer {*}[lrange $argv 1 end]
        }
        level {
            if {[llength $argv] != 3} usage
            level {*}[lrange $argv 1 end]
        }
        gain {
            if {[llength $argv] != 3} usage
            gain {*}[lrange $argv 1 end]
        }
        default usage
    }
} message]} {
    puts stderr "records: $message"
    exit 1
}
