# Block runs for the real-number model: each block fed by its real source,
# loaded by its next stage, at the DC levels and trim code of the channel

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas poly.tcl]
source [file join $root meas wave.tcl]
source [file join $root bench offset.tcl]

namespace eval blocks {
    variable common 0.9
    variable amplitude 0.2
    variable levels 24
    variable code 32
    variable period 100e-9
    variable warm 4
    variable runs 0
}

# Header, cells, supply, enable and bias, shared by every block run. The
# fits want a tighter reltol than the sign-off's 1e-4 for their few-microvolt
# third-order terms.
proc blocks::preamble {title} {
    set lines [list "* hortrack model block run: $title"]
    lappend lines ".include \"[offset::environment SIGNOFF_HEADER]\"" ".include \"[offset::environment SIGNOFF_NETLIST]\""
    lappend lines ".option reltol=1e-6" ""
    lappend lines "vsupply vdd 0 {vdd}" "venable enable_drive 0 {vdd}" "renable enable_drive en 50"
    lappend lines "xbias vdd 0 en pbias nbias clock_high trim_ref hortrack_bias"
    return $lines
}

# The input followers and the sampler with its tails, as the top cell joins them
proc blocks::front {} {
    return [list \
        "xclock vdd 0 clk en clock_high track hold mute mute_b hortrack_clock" \
        "xinput_p vdd 0 inp gate_p pbias mute mute_b hortrack_input_buffer" \
        "xinput_n vdd 0 inn gate_n pbias mute mute_b hortrack_input_buffer" \
        "xsampler vdd 0 gate_p gate_n hold_p hold_n inp inn diode_p diode_n hortrack_sampler" \
        "xsteering vdd 0 pbias track hold en gate_p gate_n hold_p hold_n diode_p diode_n hortrack_steering" \
        "rsource_p source_p inp 1k" "rsource_n source_n inn 1k"]
}

# The output followers, the trim DAC at a code and the 2 pF loads
proc blocks::back {code} {
    set lines [list \
        "xoutput_p vdd 0 hold_p outp pbias en hortrack_output_buffer" \
        "xoutput_n vdd 0 hold_n outn pbias en hortrack_output_buffer" \
        "xtrim vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 en trim_ref outp outn hortrack_trim" \
        "xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1" \
        "xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim${bit}_drive 0 [bit $code $bit]" "rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    return $lines
}

# The top cell's wire estimates on the nets that a run holds
proc blocks::wires {nets} {
    set estimates {inp 30f inn 30f gate_p 40f gate_n 40f track 60f hold 60f mute 40f
        mute_b 40f clock_high 30f outp 40f outn 40f}
    set lines {}
    foreach net $nets {
        if {$net eq "pbias"} {
            lappend lines "cwire_pbias pbias vdd 60f"
        } else {
            lappend lines "cwire_$net $net 0 [dict get $estimates $net]"
        }
    }
    return $lines
}

proc blocks::bit {code bit} {
    return [expr {(($code >> $bit) & 1) * [offset::environment SIGNOFF_VDD]}]
}

# Operating points at each pair of source levels, in a control block that
# names every printed value level_K_NODE
proc blocks::points {pairs sources nodes} {
    lassign $sources first second
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair one two
        lappend lines "alter $first dc = [format %.9g $one]" "alter $second dc = [format %.9g $two]" "op"
        foreach node $nodes {
            lappend lines "let level_${index}_$node = v($node)" "print level_${index}_$node"
        }
        incr index
    }
    return $lines
}

# Run a deck in the run folder; returns the log text, or an error on any
# failure. ngspice's notes on stderr would split printed lines, so they go
# to a file of their own.
proc blocks::simulate {name text} {
    variable runs
    set folder [offset::environment SIGNOFF_DIR]
    set base [file join $folder block_[incr runs]_$name]
    set channel [open $base.sp w]
    puts $channel $text
    close $channel
    set status [catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $folder [file tail $base].sp >$base.log 2>$base.err} message]
    if {![file exists $base.log]} {
        error "blocks: ngspice did not run $name: $message"
    }
    set log {}
    foreach suffix {log err} {
        set channel [open $base.$suffix r]
        append log [read $channel] \n
        close $channel
    }
    offset::check "blocks: $name" $log
    if {$status && ![regexp {ngspice-\S+ done} $log]} {
        error "blocks: $name: ngspice stopped: $message"
    }
    return $log
}

# Printed value NAME from a log
proc blocks::value {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "blocks: ngspice printed no $name"
    }
    return $value
}

# Frequency at which a differential magnitude falls 3 dB under its first
# point, from wrdata columns frequency, output, input
proc blocks::corner {file} {
    set table [wave::read $file]
    set names [dict get $table names]
    set frequency [wave::column $table [lindex $names 0]]
    set output [wave::column $table [lindex $names 1]]
    set input [wave::column $table [lindex $names 2]]
    set ratios [lmap out $output in $input {expr {$out / $in}}]
    set target [expr {[lindex $ratios 0] / sqrt(2)}]
    for {set index 1} {$index < [llength $ratios]} {incr index} {
        set now [lindex $ratios $index]
        if {$now < $target} {
            set before [lindex $ratios [expr {$index - 1}]]
            set low [expr {log([lindex $frequency [expr {$index - 1}]])}]
            set high [expr {log([lindex $frequency $index])}]
            return [expr {exp($low + ($high - $low) * ($before - $target) / ($before - $now))}]
        }
    }
    error "blocks: $file never falls 3 dB inside its sweep"
}

# Cubic terms of the p and n halves, fitted apart and averaged, so the two
# mirrored halves give one symmetric block
proc blocks::cubic {xs_p ys_p xs_n ys_n x0} {
    set p [poly::fit $xs_p $ys_p 3 $x0]
    set n [poly::fit $xs_n $ys_n 3 $x0]
    return [lmap one $p two $n {expr {($one + $two) / 2.0}}]
}

proc blocks::store {name x0 terms} {
    lassign $terms y0 a1 a2 a3
    return [dict create ${name}_x0 $x0 ${name}_y0 $y0 ${name}_a1 $a1 ${name}_a2 $a2 ${name}_a3 $a3]
}

# Input followers into the sampler in track (clk held high): input terms,
# the sampler's track terms, and both poles
proc blocks::front_run {} {
    variable common
    variable amplitude
    variable levels

    set lines [preamble "input followers and sampler in track"]
    lappend lines "vclock clock_drive 0 {vdd}" "rclock clock_drive clk 50"
    lappend lines {*}[front] {*}[wires {inp inn gate_p gate_n track hold mute mute_b clock_high pbias}]
    lappend lines "vsource_p source_p 0 dc $common ac 0.5" "vsource_n source_n 0 dc $common ac 0.5 180"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    set offsets [poly::nodes 0 $amplitude $levels]
    set pairs [lmap level $offsets {list [expr {$common + $level}] [expr {$common - $level}]}]
    lappend lines {*}[points $pairs {vsource_p vsource_n} {inp inn gate_p gate_n hold_p hold_n}]
    lappend lines "alter vsource_p dc = $common" "alter vsource_n dc = $common" "ac dec 40 1meg 20g"
    lappend lines "wrdata input_ac.txt mag(v(gate_p)-v(gate_n)) mag(v(source_p)-v(source_n))"
    lappend lines "wrdata track_ac.txt mag(v(hold_p)-v(hold_n)) mag(v(gate_p)-v(gate_n))"
    lappend lines "quit" ".endc" ".end"

    set log [simulate front [join $lines \n]]
    foreach node {inp inn gate_p gate_n hold_p hold_n} {
        set $node {}
        for {set index 0} {$index < $levels} {incr index} {
            lappend $node [value $log level_${index}_$node]
        }
    }
    set input [cubic $inp $gate_p $inn $gate_n $common]
    set gate_level [lindex $input 0]
    set track [cubic $gate_p $hold_p $gate_n $hold_n $gate_level]

    set folder [offset::environment SIGNOFF_DIR]
    set result [dict merge [store input $common $input] [store track $gate_level $track]]
    dict set result input_pole_hz [corner [file join $folder input_ac.txt]]
    dict set result track_pole_hz [corner [file join $folder track_ac.txt]]
    return $result
}

# Held levels: a staircase on the nodes through the input followers, clocked,
# with the output followers as load. The gate is read 1 ns before each hold
# edge and the hold node 25 ns after it.
proc blocks::held_run {gate_level} {
    variable common
    variable amplitude
    variable levels
    variable period
    variable warm
    variable code

    set lines [preamble "sampler held levels"]
    lappend lines "vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)" "rclock clock_drive clk 50"
    lappend lines {*}[front] {*}[back $code]
    lappend lines {*}[wires {inp inn gate_p gate_n track hold mute mute_b clock_high pbias outp outn}]
    set offsets [poly::nodes 0 $amplitude $levels]
    foreach {node sign} {source_p 1 source_n -1} {
        set steps [list [list 0 [expr {$common + $sign * [lindex $offsets 0]}]]]
        for {set index 1} {$index < $levels} {incr index} {
            lappend steps [list [expr {($warm + $index) * $period + 1e-9}] [expr {$common + $sign * [lindex $offsets $index]}]]
        }
        lappend lines [offset::steps v$node $node $steps]
    }
    lappend lines ".option reltol=1e-5" ".tran 0.1n [format %.6g [expr {($warm + $levels) * $period}]] 0 0.5n"
    for {set index 0} {$index < $levels} {incr index} {
        set start [expr {($warm + $index) * $period}]
        foreach node {gate_p gate_n} {
            lappend lines ".meas tran level_${index}_$node find v($node) at=[format %.6g [expr {$start + 49e-9}]]"
        }
        foreach node {hold_p hold_n} {
            lappend lines ".meas tran level_${index}_$node find v($node) at=[format %.6g [expr {$start + 75.1e-9}]]"
        }
    }
    lappend lines ".end"

    set log [simulate held [join $lines \n]]
    foreach node {gate_p gate_n hold_p hold_n} {
        set $node {}
        for {set index 0} {$index < $levels} {incr index} {
            lappend $node [value $log level_${index}_$node]
        }
    }
    return [store held $gate_level [cubic $gate_p $hold_p $gate_n $hold_n $gate_level]]
}

# Output followers driven at the held level, with the trim DAC at the
# channel's code and the 2 pF loads: output terms and pole, then the trim
# DAC's differential output at code 0 and at each single bit
proc blocks::back_run {hold_level swing} {
    variable levels
    variable code

    set lines [preamble "output followers and trim DAC"]
    lappend lines {*}[back $code] {*}[wires {outp outn pbias}]
    lappend lines "vhold_p hold_p 0 dc $hold_level ac 0.5" "vhold_n hold_n 0 dc $hold_level ac 0.5 180"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    set offsets [poly::nodes 0 $swing $levels]
    set pairs [lmap level $offsets {list [expr {$hold_level + $level}] [expr {$hold_level - $level}]}]
    lappend lines {*}[points $pairs {vhold_p vhold_n} {hold_p hold_n outp outn}]
    lappend lines "alter vhold_p dc = $hold_level" "alter vhold_n dc = $hold_level" "ac dec 40 1meg 20g"
    lappend lines "wrdata output_ac.txt mag(v(outp)-v(outn)) mag(v(hold_p)-v(hold_n))"

    # trim DAC: every bit low, then one bit at a time
    set codes {0 1 2 4 8 16 32}
    set index 0
    foreach trim $codes {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend lines "alter vtrim$bit dc = [bit $trim $bit]"
        }
        lappend lines "op" "let trim_$index = v(outp) - v(outn)" "print trim_$index"
        incr index
    }
    lappend lines "quit" ".endc" ".end"

    set log [simulate back [join $lines \n]]
    foreach node {hold_p hold_n outp outn} {
        set $node {}
        for {set index 0} {$index < $levels} {incr index} {
            lappend $node [value $log level_${index}_$node]
        }
    }
    set result [store output $hold_level [cubic $hold_p $outp $hold_n $outn $hold_level]]
    dict set result output_pole_hz [corner [file join [offset::environment SIGNOFF_DIR] output_ac.txt]]

    set zero [value $log trim_0]
    dict set result trim_offset $zero
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set result trim_weight$bit [expr {[value $log trim_[expr {$bit + 1}]] - $zero}]
    }
    return $result
}

# Every block's parameters at the run's corner
proc blocks::parameters {} {
    variable amplitude
    set result [front_run]
    set gate_level [dict get $result input_y0]
    set result [dict merge $result [held_run $gate_level]]
    set swing [expr {$amplitude * [dict get $result input_a1] * [dict get $result held_a1]}]
    return [dict merge $result [back_run [dict get $result held_y0] $swing]]
}
