# The real-number model in Icarus: parameter file, THD run and offsets at trim codes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]

namespace eval icarus {
    variable root $::root
    variable runs 0
}

# Every name of the parameter file, in its order
proc icarus::names {} {
    set names step_s
    foreach block {input track held output} {
        foreach half {p n} {
            lappend names ${block}_${half}_x0 ${block}_${half}_y0
            for {set power 1} {$power <= 5} {incr power} {
                lappend names ${block}_${half}_a$power
            }
        }
        if {$block eq "held"} {
            foreach half {p n} {
                lappend names held_${half}_delay0 held_${half}_delay1 held_${half}_delay2 held_${half}_slope2 \
                    held_${half}_curve0 held_${half}_curve1 held_${half}_curve2
            }
        } else {
            lappend names ${block}_pole_hz
        }
    }
    lappend names trim_offset gain_mid
    foreach group {trim gain} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend names ${group}_weight$bit
        }
    }
    return $names
}

# Parameter file text: a first comment line, then one name and value a line
proc icarus::write_parameters {path title parameters} {
    set lines [list "# $title"]
    foreach name [names] {
        if {![dict exists $parameters $name]} {
            error "icarus: the parameters lack $name"
        }
        lappend lines [format "%s %.10e" $name [dict get $parameters $name]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Compile one stimulus bench around the model into folder
proc icarus::compile {bench folder} {
    variable root
    set image [file join $folder $bench.vvp]
    set model [file join $root model]
    if {[catch {exec iverilog -g2012 -Wall -I $model -o $image [file join $model hortrack.sv] \
            [file join $model $bench.sv] 2>@1} message]} {
        error "icarus: iverilog failed on $bench: $message"
    }
    return $image
}

proc icarus::run {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "icarus: vvp failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|Error).*$} $output line]} {
        error "icarus: vvp: $line"
    }
    return $output
}

# Held differential samples of a sine through the model, into a file of
# time value lines. Returns the file's path.
proc icarus::thd_samples {image parameters folder frequency {amplitude 0.4} {count 128}} {
    variable runs
    set path [file join $folder model_held_[incr runs].txt]
    run $image [list +params=$parameters +frequency=$frequency +amplitude=$amplitude +count=$count +out=$path]
    if {![file exists $path] || [file size $path] == 0} {
        error "icarus: the THD bench wrote no samples"
    }
    return $path
}

# Magnitude spectrum of held samples, through the same ngspice fft as the
# transistor THD bench: a source steps through the samples, and linearize
# lands on each one. Returns the spectrum file's path.
proc icarus::spectrum {samples folder} {
    set channel [open $samples r]
    set points {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "icarus: $samples has a line that is no time and value: $line"
        }
        lappend points {*}$line
    }
    close $channel
    set count [expr {[llength $points] / 2}]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "icarus: $count samples is no record of a power-of-two length"
    }
    set first [lindex $points 0]
    set step [expr {[lindex $points 2] - $first}]
    set stop [expr {$first + ($count - 1) * $step}]

    set base [file rootname $samples]
    set lines [list "* held samples of the hortrack model through ngspice's fft"]
    lappend lines "vheld held 0 pwl([join $points { }])" "rheld held 0 1k"
    lappend lines ".tran [format %.6g $step] [format %.9g $stop] [format %.9g $first] [format %.6g [expr {$step / 200}]]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set specwindow=none" "option numdgt=10" "run"
    lappend lines "let held = v(held)" "linearize held" "fft held" "wrdata [file tail $base].spectrum mag(held)" "quit" ".endc" ".end"
    set channel [open $base.sp w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh [file dirname $base] [file tail $base].sp >$base.log 2>@1} message]} {
        error "icarus: ngspice fft of $samples failed: $message"
    }
    set channel [open $base.log r]
    offset::check "icarus: fft of $samples" [read $channel]
    close $channel
    if {![file exists $base.spectrum]} {
        error "icarus: ngspice wrote no spectrum for $samples"
    }
    return $base.spectrum
}

# THD, HD2 and HD3 (dBc) of a spectrum with the fundamental in bin
proc icarus::distortion {path bin} {
    set table [wave::read $path]
    set magnitudes [wave::column $table [lindex [dict get $table names] 1]]
    return [spectrum::distortion $magnitudes $bin]
}

# Input-referred offsets (V) of the model at trim codes, with an offset
# injected at the input, as the trim procedure's measurement callback
proc icarus::offsets {image parameters injected codes} {
    set output [run $image [list +params=$parameters +offset=$injected +swing=$offset::swing +codes=[join $codes ,]]]
    set values [offset::parse $output [llength $codes]]
    set gain [offset::gain $values]
    if {$gain < 0.2} {
        error "icarus: model gain $gain is no working channel"
    }
    set result {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        lappend result [expr {[dict get $values held_$index] / $gain}]
    }
    return $result
}

# Held differential gain of the model at gain codes, from +/-swing
# differential DC inputs, as the gain procedure's measurement callback
proc icarus::gains {image parameters swing codes} {
    set output [run $image [list +params=$parameters +swing=$swing +codes=[join $codes ,]]]
    set gains {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        foreach name {plus minus} {
            if {![regexp -line "^${name}_$index = (\\S+)$" $output -> $name] || ![string is double -strict [set $name]]} {
                error "icarus: the gain bench printed no ${name}_$index"
            }
        }
        set gain [expr {($plus - $minus) / (2 * $swing)}]
        if {$gain < 0.2} {
            error "icarus: model gain $gain is no working channel"
        }
        lappend gains $gain
    }
    return $gains
}

# A parameter file whose held gain is scaled by 1 + error, both halves,
# around each half's held level
proc icarus::scale_held {source path error} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set result {}
    set scaled 0
    foreach line $lines {
        if {[regexp {^(held_[pn]_a[1-5])\s+(\S+)$} $line -> name value]} {
            set line [format "%s %.10e" $name [expr {$value * (1 + $error)}]]
            incr scaled
        }
        lappend result $line
    }
    if {$scaled != 10} {
        error "icarus: $source holds $scaled held terms, not 10"
    }
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
    return $path
}
