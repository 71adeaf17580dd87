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
    variable held_levels 16
    # still levels of the still-only held run, each read down and up: 16
    # points for the 6 terms of the fifth-order fit
    variable still_levels 8
    variable order 5
    variable code 32
    # trim codes of the trim DAC's run after the fit code: code 0, each
    # single bit, and code 32 plus each lower bit
    variable trim_codes {0 1 2 4 8 16 32 33 34 36 40 48}
    variable gain_code 32
    variable period 100e-9
    variable warm 4
    variable runs 0
    variable top [file join $::root spice hortrack.spice]

    # segments of the full-scale sine at this frequency, each a lead
    # period and two sampled periods, the sine kept on for follow after
    # the last edge
    variable frequency 4.921875e6
    variable segments 6
    variable follow 5e-9
    # the model's time step, on which the held run's fit follows the model's
    # own gate
    variable step 0.1e-9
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
        "xinput vdd 0 inp inn gate_p gate_n pbias mute mute_b hortrack_input_buffer" \
        "xsampler vdd 0 gate_p gate_n hold_p hold_n inp inn diode_p diode_n hortrack_sampler" \
        "xsteering vdd 0 pbias track hold en gate_p gate_n hold_p hold_n diode_p diode_n hortrack_steering" \
        "rsource_p source_p inp 1k" "rsource_n source_n inn 1k"]
}

# The output followers, the trim DAC at a code, the gain trim at mid-scale
# where the top cell holds it, and the 2 pF loads. Given {time code} steps,
# the trim DAC follows them from the code.
proc blocks::back {code {steps {}}} {
    variable gain_code
    set lines [list \
        "xoutput vdd 0 hold_p hold_n outp outn pbias en hortrack_output_buffer" \
        "xtrim vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 en trim_ref outp outn hortrack_trim" \
        "xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1" \
        "xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"]
    if {[llength $steps]} {
        lappend lines {*}[offset::bits trim [linsert $steps 0 [list 0 $code]]]
    } else {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend lines "vtrim$bit trim${bit}_drive 0 [bit $code $bit]" "rtrim$bit trim${bit}_drive trim$bit 1k"
        }
    }
    if {[channel_gain_trim]} {
        lappend lines {*}[gain_lines $gain_code]
    }
    return $lines
}

# The top cell's wire estimates and couplings among the nets that a run
# holds, the supplies included
proc blocks::wires {nets} {
    set lines {}
    set found {}
    foreach line [split [top_text] \n] {
        if {![regexp {^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name one two value]} {
            continue
        }
        set ends [lmap node [list $one $two] {expr {$node eq "vss" ? 0 : $node}}]
        set inside 1
        foreach node $ends {
            if {$node ni $nets && $node ni {0 vdd}} {
                set inside 0
            }
        }
        if {$inside} {
            lappend lines "$name [join $ends] $value"
            lappend found {*}$ends
        }
    }
    foreach net $nets {
        if {$net ni $found} {
            error "blocks: the top cell has no wire estimate on $net"
        }
    }
    return $lines
}

# Text of the top cell, continuation lines joined
proc blocks::top_text {} {
    variable top
    set channel [open $top r]
    set text [read $channel]
    close $channel
    return [regsub -all {\n\+} $text " "]
}

# Instance line of the gain trim: as the top cell joins it, or by its own
# port names from the run's netlist while the top cell holds none
proc blocks::gain_trim {} {
    set channel [open [offset::environment SIGNOFF_NETLIST] r]
    set netlist [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp -nocase -line {^\.subckt\s+hortrack_gain_trim\s+(.*)$} $netlist -> ports]} {
        error "blocks: the run's netlist holds no hortrack_gain_trim, so the model has no gain weights"
    }
    if {[regexp -line {^x\S*\s+(.*?)\s+hortrack_gain_trim\s*$} [top_text] -> nodes]} {
        set nodes [lmap node $nodes {expr {$node eq "vss" ? 0 : $node}}]
        if {[llength $nodes] != [llength $ports]} {
            error "blocks: the top cell joins [llength $nodes] nets to the gain trim's [llength $ports] ports"
        }
        return "xgain_trim $nodes hortrack_gain_trim"
    }
    return "xgain_trim [nets $ports] hortrack_gain_trim"
}

# The block runs' net on each of the gain trim's ports, by port name
proc blocks::nets {ports} {
    set known {vdd vdd vss 0 en en hold_p hold_p hold_n hold_n out_p outp out_n outn
        pbias pbias nbias nbias trim_ref trim_ref}
    set nodes {}
    foreach port $ports {
        if {[regexp {^gain[0-5]$} $port]} {
            lappend nodes $port
        } elseif {[dict exists $known $port]} {
            lappend nodes [dict get $known $port]
        } else {
            error "blocks: the gain trim's port $port has no net in the block runs"
        }
    }
    return $nodes
}

proc blocks::channel_gain_trim {} {
    return [regexp -line {^x\S*\s+.*\s+hortrack_gain_trim\s*$} [top_text]]
}

# Gain trim at a code, with its bit drivers
proc blocks::gain_lines {code} {
    set lines [list [gain_trim]]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vgain$bit gain${bit}_drive 0 [bit $code $bit]" "rgain$bit gain${bit}_drive gain$bit 1k"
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

# Values printed as level_K_NODE for every node, a list a node
proc blocks::table {log nodes count {prefix level}} {
    set result {}
    foreach node $nodes {
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            lappend values [value $log ${prefix}_${index}_$node]
        }
        dict set result $node $values
    }
    return $result
}

proc blocks::store {name x0 terms} {
    set result [dict create ${name}_x0 $x0 ${name}_y0 [lindex $terms 0]]
    for {set power 1} {$power < [llength $terms]} {incr power} {
        dict set result ${name}_a$power [lindex $terms $power]
    }
    return $result
}

# Terms c0 .. cN of a stored block
proc blocks::terms {parameters name} {
    variable order
    set terms [list [dict get $parameters ${name}_y0]]
    for {set power 1} {$power <= $order} {incr power} {
        lappend terms [dict get $parameters ${name}_a$power]
    }
    return $terms
}

# Each half's terms, fitted apart, around each half's own level
proc blocks::halves {name table inputs outputs centres} {
    variable order
    set result {}
    foreach half {p n} input $inputs output $outputs x0 $centres {
        set terms [poly::fit [dict get $table $input] [dict get $table $output] $order $x0]
        set result [dict merge $result [store ${name}_$half $x0 $terms]]
    }
    return $result
}

proc blocks::mean {parameters block term} {
    expr {([dict get $parameters ${block}_p_$term] + [dict get $parameters ${block}_n_$term]) / 2.0}
}

# Input followers into the sampler in track (clk held high), loaded by the
# output stage as in the channel: input terms, the sampler's track terms,
# and both poles
proc blocks::front_run {} {
    variable common
    variable amplitude
    variable levels
    variable code

    set lines [preamble "input followers and sampler in track, with the output stage"]
    lappend lines "vclock clock_drive 0 {vdd}" "rclock clock_drive clk 50"
    lappend lines {*}[front] {*}[back $code]
    lappend lines {*}[wires {inp inn gate_p gate_n track hold mute mute_b pbias clock_high trim_ref
        outp outn hold_p hold_n diode_p diode_n}]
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
    set table [table $log {inp inn gate_p gate_n hold_p hold_n} $levels]
    set result [halves input $table {inp inn} {gate_p gate_n} [list $common $common]]
    set gates [list [dict get $result input_p_y0] [dict get $result input_n_y0]]
    set result [dict merge $result [halves track $table {gate_p gate_n} {hold_p hold_n} $gates]]

    set folder [offset::environment SIGNOFF_DIR]
    dict set result input_pole_hz [corner [file join $folder input_ac.txt]]
    dict set result track_pole_hz [corner [file join $folder track_ac.txt]]
    return $result
}

# Held levels through the input followers, clocked, with the output stage
# as load: a still staircase down and up, then segments of a full-scale
# sine at the THD bench's frequency. The gate is read 2 and 1 ns before
# the hold edge and the hold node 25 ns after it. The still levels give each
# half's held transfer, and the sine's samples the terms by which a moving
# input's held value departs from it (blocks::kept). With moving 0 the run
# is the staircase alone, on still_levels levels, and gives the held
# transfer with those terms zero. Front is the front run's result, whose
# input terms and pole give the model's gate on the run's source.
proc blocks::held_run {front {moving 1}} {
    variable common
    variable amplitude
    variable held_levels
    variable still_levels
    variable period
    variable warm
    variable code
    variable frequency
    variable segments
    variable follow
    variable order

    set gates [list [dict get $front input_p_y0] [dict get $front input_n_y0]]
    set lines [preamble [expr {$moving ? "sampler held levels, still and on a sine" : "sampler held levels, still"}]]
    lappend lines "vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)" "rclock clock_drive clk 50"
    lappend lines {*}[front] {*}[back $code]
    lappend lines {*}[wires {inp inn gate_p gate_n track hold mute mute_b pbias clock_high trim_ref
        outp outn hold_p hold_n diode_p diode_n}]

    # Level and use of each period after the warm-up. The held value
    # remembers the input's step into the period by some 10 uV, and in a
    # staircase one half always steps up while the other steps down, which
    # reads as an even-order term. So the still levels run down and then up
    # again, and each half's transfer is fitted to both.
    set offsets [poly::nodes 0 $amplitude [expr {$moving ? $held_levels : $still_levels}]]
    set periods {}
    foreach sweep [list [lsort -real -decreasing $offsets] [lsort -real $offsets]] {
        foreach level $sweep {
            lappend periods [list $level still]
        }
    }

    # A ramp from a step is no sine: its held value remembers the step, and
    # in the THD bench the hold node comes from the last sample, half a
    # cycle away. So each segment runs the sine through a lead period and
    # two sampled ones, 177 degrees apart, with the first sample's phase
    # spread over half a cycle.
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frequency}]
    set first [llength $periods]
    set phases {}
    for {set segment 0} {$moving && $segment < $segments} {incr segment} {
        set index [expr {$warm + [llength $periods] + 1}]
        set edge [expr {$index * $period + $period / 2}]
        set phase [expr {$pi * ($segment + 0.5) / $segments - $omega * $edge}]
        lappend phases [expr {atan2(sin($phase), cos($phase))}]
        lappend periods {0 lead} {0 sine} {0 sine}
    }

    # Still levels on a PWL, the sine added through a window and a phase,
    # each changed only while the window is shut. A still-only run puts the
    # PWLs on the sources.
    set nodes [expr {$moving ? {still_p still_n} : {source_p source_n}}]
    foreach node $nodes sign {1 -1} {
        set last [expr {$common + $sign * [lindex $periods 0 0]}]
        set points [list 0 $last]
        set index $warm
        foreach pair $periods {
            set start [expr {$index * $period}]
            set level [expr {$common + $sign * [lindex $pair 0]}]
            lappend points [expr {$start + 1e-9}] $last [expr {$start + 1.5e-9}] $level
            set last $level
            incr index
        }
        lappend lines "v$node $node 0 pwl([join [lmap value $points {format %.9g $value}] { }])"
    }
    if {$moving} {
        set window {0 0}
        set phase [list 0 [lindex $phases 0]]
        set index [expr {$warm + $first}]
        foreach value $phases {
            set start [expr {$index * $period}]
            set stop [expr {$start + 2.5 * $period + $follow}]
            lappend window [expr {$start + 1e-9}] 0 [expr {$start + 1.5e-9}] 1 $stop 1 [expr {$stop + 0.5e-9}] 0
            lappend phase [expr {$start + 0.4e-9}] [lindex $phase end] [expr {$start + 0.9e-9}] $value
            incr index 3
        }
        lappend lines "vwindow window 0 pwl([join [lmap value $window {format %.9g $value}] { }])"
        lappend lines "vphase phase 0 pwl([join [lmap value $phase {format %.9g $value}] { }])"
        set sine [format "v(window) * %.9g * sin(%.9g * time + v(phase))" $amplitude $omega]
        lappend lines "bsource_p source_p 0 v = v(still_p) + $sine" "bsource_n source_n 0 v = v(still_n) - $sine"
    }

    set count [llength $periods]
    lappend lines ".option reltol=1e-5" ".tran 0.1n [format %.6g [expr {($warm + $count) * $period}]] 0 0.5n"
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {($warm + $index) * $period}]
        foreach node {gate_p gate_n} {
            lappend lines ".meas tran early_${index}_$node find v($node) at=[format %.6g [expr {$start + 48e-9}]]"
            lappend lines ".meas tran level_${index}_$node find v($node) at=[format %.6g [expr {$start + 49e-9}]]"
        }
        foreach node {hold_p hold_n} {
            lappend lines ".meas tran level_${index}_$node find v($node) at=[format %.6g [expr {$start + 75.1e-9}]]"
        }
    }
    lappend lines ".end"

    set log [simulate held [join $lines \n]]
    set table [table $log {gate_p gate_n hold_p hold_n} $count]
    set early [table $log {gate_p gate_n} $count early]

    # The still levels give each half's held transfer. On the sine, the
    # model's own gate, from the source through the input terms and pole,
    # stands where the circuit's gate was read: the input followers' delay
    # moves with the level, which their still terms and single pole do not
    # carry, and only its sum with the sampler's own shows at the edge. The
    # gate reads of the still levels take out its drift at the end of the
    # track phase, a few tens of microvolts a nanosecond.
    set result {}
    set halves {}
    foreach half {p n} x0 $gates sign {1 -1} {
        set still {}
        set samples {}
        set index 0
        set segment 0
        foreach pair $periods {
            set gate [lindex [dict get $table gate_$half] $index]
            set before [lindex [dict get $early gate_$half] $index]
            set held [lindex [dict get $table hold_$half] $index]
            switch -- [lindex $pair 1] {
                still {
                    dict lappend still gate [expr {2 * $gate - $before}]
                    dict lappend still held $held
                }
                lead {
                    set start [expr {($warm + $index) * $period}]
                    set edges [list [expr {$start + 1.5 * $period}] [expr {$start + 2.5 * $period}]]
                    set gated [model_gate $front $half [list $common $sign $amplitude $omega [lindex $phases $segment]] $start $edges]
                    incr segment
                }
                sine {
                    lappend samples [concat [lindex $gated 0] [list $held]]
                    set gated [lrange $gated 1 end]
                }
            }
            incr index
        }
        set terms [poly::fit [dict get $still gate] [dict get $still held] $order $x0]
        set result [dict merge $result [store held_$half $x0 $terms]]
        lappend halves [list $terms $x0 $samples]
    }

    # One set of terms for both halves. Fitted apart, the halves' linear
    # terms differ through the held value's memory of the last sample, and
    # the difference reads as an HD2 that the channel does not show. A
    # still-only run measures none, and gives zeros: its users see a still
    # input at the edge, where every term is zero.
    set kept [expr {$moving ? [kept $halves] : [lrepeat 7 0.0]}]
    foreach half {p n} {
        foreach name {delay0 delay1 delay2 slope2 curve0 curve1 curve2} value $kept {
            dict set result held_${half}_$name $value
        }
    }
    return $result
}

# The model's gate of one half (bench/hortrack.sv's advance): the input
# terms through the input pole, stepped at the model's step from a still
# gate at start, on a source of the run's sine segment, sine {common sign
# amplitude omega phase}, whose window opens from 1 to 1.5 ns after start.
# Returns the gate, its slope and its curvature at each edge time, from the
# last step at or before it.
proc blocks::model_gate {front half sine start edges} {
    variable step
    lassign $sine common sign amplitude omega phase
    set terms [terms $front input_$half]
    set x0 [dict get $front input_${half}_x0]
    set factor [expr {1.0 - exp(-2.0 * acos(-1) * [dict get $front input_pole_hz] * $step)}]
    set gate [poly::value $terms $x0 $common]
    set slope 0.0
    set curvature 0.0
    set result {}
    set count 1
    foreach edge $edges {
        set last [expr {int(floor(($edge - $start) / $step + 1e-6))}]
        for {} {$count <= $last} {incr count} {
            set time [expr {$start + $count * $step}]
            set window [expr {min(1.0, max(0.0, ($time - $start - 1e-9) / 0.5e-9))}]
            set source [expr {$common + $sign * $window * $amplitude * sin($omega * $time + $phase)}]
            set move [expr {([poly::value $terms $x0 $source] - $gate) * $factor}]
            set gate [expr {$gate + $move}]
            set curvature [expr {($move / $step - $slope) / $step}]
            set slope [expr {$move / $step}]
        }
        lappend result [list $gate $slope $curvature]
    }
    return $result
}

# Terms by which a moving gate's held value departs from the still
# transfer: the gate kept is
#   gate + slope (delay0 + delay1 d + delay2 d^2) + slope2 slope^2
#        + curvature (curve0 + curve1 d + curve2 d^2)
# with d the gate's distance from x0. The slope terms are a sampling instant
# that moves with the level, the curvature terms the hold node's lag to
# second order in time, and the slope's square the followers' shift with the
# square of the current that charges the hold and gate capacitance. All are
# zero on a still input. Fitted to the samples of one or more halves, each
# half its held terms around x0 and its samples, each sample the gate,
# slope and curvature at the edge and the held value. The held value taken
# back through the still transfer gives the gate value kept.
proc blocks::kept {halves} {
    set rows {}
    set shifts {}
    foreach half $halves {
        lassign $half terms x0 samples
        foreach sample $samples {
            lassign $sample gate slope curvature held
            set d [expr {$gate - $x0}]
            lappend rows [list $slope [expr {$slope * $d}] [expr {$slope * $d * $d}] [expr {$slope * $slope}] \
                $curvature [expr {$curvature * $d}] [expr {$curvature * $d * $d}]]
            lappend shifts [expr {[poly::invert $terms $x0 $held $gate] - $gate}]
        }
    }
    return [poly::least_squares $rows $shifts]
}

# Output followers driven at the held levels, with the trim DAC at the
# channel's code and the 2 pF loads: output terms and pole
proc blocks::back_run {holds swing} {
    variable levels
    variable code

    lassign $holds hold_p hold_n
    set lines [preamble "output followers"]
    lappend lines {*}[back $code] {*}[wires {outp outn pbias trim_ref}]
    lappend lines "vhold_p hold_p 0 dc $hold_p ac 0.5" "vhold_n hold_n 0 dc $hold_n ac 0.5 180"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    set offsets [poly::nodes 0 $swing $levels]
    set pairs [lmap level $offsets {list [expr {$hold_p + $level}] [expr {$hold_n - $level}]}]
    lappend lines {*}[points $pairs {vhold_p vhold_n} {hold_p hold_n outp outn}]
    lappend lines "alter vhold_p dc = $hold_p" "alter vhold_n dc = $hold_n" "ac dec 40 1meg 20g"
    lappend lines "wrdata output_ac.txt mag(v(outp)-v(outn)) mag(v(hold_p)-v(hold_n))"
    lappend lines "quit" ".endc" ".end"

    set log [simulate back [join $lines \n]]
    set table [table $log {hold_p hold_n outp outn} $levels]
    set result [halves output $table {hold_p hold_n} {outp outn} $holds]
    dict set result output_pole_hz [corner [file join [offset::environment SIGNOFF_DIR] output_ac.txt]]
    return $result
}

# The trim DAC in the clocked channel, timed as bench/offset.tcl's deck: the
# input followers, the sampler and the output stage with the input still at
# the common level, the trim code stepped from the fit code through
# trim_codes 10 ns into each track phase, and the differential output read
# 25.1 ns after each hold edge. Run at DC on the output stage alone, with
# its hold nodes on sources, the trim's span read 1.1 % wide at typical: in
# the clocked channel pbias sits some 3 mV under its DC level in hold, and
# it sets the output followers' gm. With pbias held at its hold level the
# DC run still left the model's offset 0.58 mV off at code 63 at sf_cold,
# because the held pedestal moves with the code, by 0.2 mV between codes 0
# and 32 there. The run takes the sign-off's reltol of 1e-4, as the offset
# deck does: every output lies within 0.3 uV of its value at 1e-5
# (typical), in two thirds of the time.
proc blocks::trim_deck {} {
    variable code
    variable trim_codes
    variable common
    variable period
    variable warm

    set codes [list $code {*}$trim_codes]
    set steps {}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        lappend steps [list [expr {($warm + $index) * $period + 10e-9}] [lindex $codes $index]]
    }
    set lines [preamble "trim DAC in the clocked channel"]
    lappend lines "vclock clock_drive 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)" "rclock clock_drive clk 50"
    lappend lines {*}[front] {*}[back $code $steps]
    lappend lines {*}[wires {inp inn gate_p gate_n track hold mute mute_b pbias clock_high trim_ref
        outp outn hold_p hold_n diode_p diode_n}]
    lappend lines "vsource_p source_p 0 dc $common" "vsource_n source_n 0 dc $common"
    lappend lines "bheld held 0 v = v(outp) - v(outn)"
    lappend lines ".option reltol=1e-4" \
        ".tran 0.1n [format %.6g [expr {($warm + [llength $codes]) * $period}]] 0 0.5n"
    for {set index 0} {$index < [llength $codes]} {incr index} {
        lappend lines ".meas tran trim_$index find v(held) at=[format %.6g [expr {($warm + $index) * $period + 75.1e-9}]]"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# The trim DAC's run, started in the background in the run folder; returns
# the handle that finish_trim takes
proc blocks::start_trim {} {
    return [background [offset::environment SIGNOFF_DIR] block_trim trim [trim_deck]]
}

# Waits for a run that start_trim began; returns the trim DAC's terms
proc blocks::finish_trim {handle} {
    variable trim_codes
    set status [catch {close [dict get $handle pipe]} message]
    set channel [open [dict get $handle log] r]
    set log [read $channel]
    close $channel
    offset::check "blocks: trim DAC" $log
    set outputs {}
    for {set index 0} {$index <= [llength $trim_codes]} {incr index} {
        if {[catch {value $log trim_$index} output]} {
            error "$output[expr {$status ? " ($message)" : ""}]"
        }
        lappend outputs $output
    }
    return [trim_terms [lindex $outputs 0] [lrange $outputs 1 end]]
}

# The trim DAC's terms from the differential output at the code of the
# output fit, then at trim_codes: code 0, each single bit from bit 0 up, and
# code 32 plus each lower bit. The output terms were fitted at the fit code
# and so already hold its trim: trim_offset takes the model from there to
# code 0, as gain_mid does for the gain trim. The top bit's weight is its
# step from code 0. The lower bits' steps shrink toward mid-scale, where the
# two output followers' currents meet, and grow again above it, so each
# lower bit takes the mean of its step in the lower half, from code 0, and
# in the upper half, from code 32. With steps from code 0 alone the model
# read 0.14 mV high at codes 31 and 63 at typical. At a fit code of one bit
# the model's trim there is zero.
proc blocks::trim_terms {at_fit outputs} {
    variable trim_codes
    if {[llength $outputs] != [llength $trim_codes]} {
        error "blocks: the trim DAC needs its output at [llength $trim_codes] codes, not [llength $outputs]"
    }
    foreach trim $trim_codes output $outputs {
        set at($trim) $output
    }
    set result [dict create trim_offset [expr {$at(0) - $at_fit}] trim_weight5 [expr {$at(32) - $at(0)}]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set step [expr {1 << $bit}]
        dict set result trim_weight$bit [expr {($at($step) - $at(0) + $at([expr {32 + $step}]) - $at(32)) / 2.0}]
    }
    return $result
}

# The gain trim on held levels, with the output followers, the trim DAC at
# the channel's code and the 2 pF loads. At each gain code the slope of the
# differential output against the differential hold voltage is taken from
# two points, at +swing and -swing. The weights are each bit's step from
# code 0, and gain_mid takes the model from code 0 to mid-scale, where the
# output terms were fitted.
proc blocks::gain_run {holds swing} {
    variable code
    variable gain_code

    lassign $holds hold_p hold_n
    set lines [preamble "gain trim"]
    lappend lines {*}[back $code] {*}[wires {outp outn pbias trim_ref}]
    if {![channel_gain_trim]} {
        lappend lines {*}[gain_lines $gain_code]
    }
    lappend lines "vhold_p hold_p 0 dc $hold_p" "vhold_n hold_n 0 dc $hold_n"
    lappend lines ".control" "set numdgt=10"
    set codes [list $gain_code 0 1 2 4 8 16 32]
    set index 0
    foreach gain $codes {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend lines "alter vgain$bit dc = [bit $gain $bit]"
        }
        foreach {name sign} {plus 1 minus -1} {
            lappend lines "alter vhold_p dc = [format %.9g [expr {$hold_p + $sign * $swing}]]"
            lappend lines "alter vhold_n dc = [format %.9g [expr {$hold_n - $sign * $swing}]]"
            lappend lines "op" "let gain_${name}_$index = v(outp) - v(outn)" "print gain_${name}_$index"
        }
        incr index
    }
    lappend lines "quit" ".endc" ".end"

    set log [simulate gain [join $lines \n]]
    set slopes {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        lappend slopes [expr {([value $log gain_plus_$index] - [value $log gain_minus_$index]) / (4 * $swing)}]
    }
    set result [dict create gain_mid [expr {[lindex $slopes 1] - [lindex $slopes 0]}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set result gain_weight$bit [expr {[lindex $slopes [expr {$bit + 2}]] - [lindex $slopes 1]}]
    }
    return $result
}

# THD run of the transistor channel in folder/name, started in the
# background so that the block runs go on beside it; returns the handle that
# finish_thd takes. Each run has its own folder and one ngspice thread. A
# reltol, where given, replaces the sign-off's for this run alone.
proc blocks::start_thd {folder name amplitude bin {count 128} {reltol {}}} {
    return [background $folder $name thd [thd_deck $amplitude $bin $count $reltol]]
}

# Deck text run by ngspice in the background in its own folder
# folder/name, as deck.sp with its log in deck.log; returns a handle of
# the pipe, the folder and the log
proc blocks::background {folder name deck text} {
    set work [file join $folder $name]
    file mkdir $work
    set channel [open [file join $work $deck.sp] w]
    puts $channel $text
    close $channel
    set log [file join $work $deck.log]
    set pipe [open [list | sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1} sh $work $deck.sp $log] r]
    return [dict create pipe $pipe work $work log $log]
}

# Input-referred offsets of the transistor channel at trim codes, in one
# transient of bench/offset.tcl's deck at a temperature, started in the
# background in folder/name; returns the handle that finish_offsets takes
proc blocks::start_offsets {folder name codes temperature} {
    set handle [background $folder $name offset [offset::deck $codes $temperature]]
    return [dict set handle count [llength $codes]]
}

# Waits for a run that start_offsets began; returns its offsets (V), one a code
proc blocks::finish_offsets {handle} {
    set status [catch {close [dict get $handle pipe]} message]
    set channel [open [dict get $handle log] r]
    set log [read $channel]
    close $channel
    if {[catch {offset::parse $log [dict get $handle count]} values]} {
        error "blocks: transistor offsets: $values[expr {$status ? " ($message)" : ""}]"
    }
    set gain [offset::gain $values]
    if {$gain < 0.2} {
        error "blocks: transistor offsets: channel gain $gain is no working channel"
    }
    set offsets {}
    for {set index 0} {$index < [dict get $handle count]} {incr index} {
        lappend offsets [expr {[dict get $values held_$index] / $gain}]
    }
    return $offsets
}

# Waits for a run that start_thd began; returns its spectrum file
proc blocks::finish_thd {handle} {
    set status [catch {close [dict get $handle pipe]} message]

    # a transient that stops early would still reach the fft, on part of the record
    set channel [open [dict get $handle log] r]
    offset::check "blocks: transistor THD" [read $channel]
    close $channel
    set spectrum [file join [dict get $handle work] spectrum.txt]
    if {![file exists $spectrum]} {
        error "blocks: the transistor THD run wrote no spectrum: $message"
    }
    return $spectrum
}

# THD run of the transistor channel in folder/name; returns its spectrum file
proc blocks::transistor_thd {folder name amplitude bin {count 128}} {
    return [finish_thd [start_thd $folder $name $amplitude $bin $count]]
}

# The THD deck of the transistor channel, with this run's header and cells,
# at a tone of amplitude (V a side) in a coherent bin of a record of count
# held samples, at the sign-off's reltol or at reltol where given
proc blocks::thd_deck {amplitude bin count {reltol {}}} {
    set channel [open [file join $::root bench thd.sp] r]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set lines [list "* hortrack THD, transistor channel, for the model bench"]
    lappend lines ".include \"[offset::environment SIGNOFF_HEADER]\"" ".include \"[offset::environment SIGNOFF_NETLIST]\""
    lappend lines ".include \"$::root/spice/hortrack.spice\"" ".include \"$::root/bench/fixture.spice\""
    if {$reltol ne {}} {
        lappend lines ".option reltol=$reltol"
    }
    set changed 0
    foreach line $body {
        if {[string match .include* $line]} {
            continue
        }
        if {[regexp {^\.param frequency=\S+ (common=\S+)$} $line -> common]} {
            set line [format ".param frequency=%.9g %s" [expr {$bin * 10e6 / $count}] $common]
            incr changed
        }
        if {[regexp {^\.tran 100n 13\.7751u 1\.0751u (\S+)$} $line -> step]} {
            set line [format ".tran 100n %.6gu 1.0751u %s" [expr {1.0751 + 0.1 * ($count - 1)}] $step]
            incr changed
        }
        if {[regsub {sin\(\{common\} (-?)0\.2 } $line "sin({common} \\1[format %.9g $amplitude] " line]} {
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 4} {
        error "blocks: the THD deck has no frequency parameter, two 0.2 V sines and a 128-sample transient to change"
    }
    return [join $lines \n]
}

# Every block's parameters at the run's corner. With moving 0 the held run
# is the shorter still staircase, which gives none of the terms of a moving
# input: for benches whose model sees a still input at every hold edge.
proc blocks::parameters {{moving 1}} {
    variable amplitude
    # the trim DAC's run needs no other block's terms, so it goes on beside them
    set trim [start_trim]
    set result [front_run]
    set result [dict merge $result [held_run $result $moving]]
    set holds [list [dict get $result held_p_y0] [dict get $result held_n_y0]]
    set gain [expr {[mean $result input a1] * [mean $result held a1]}]
    set result [dict merge $result [back_run $holds [expr {$amplitude * $gain}]]]

    # the gain measurement's differential inputs, at each hold node
    set swing [expr {$offset::gain_swing / 2 * $gain}]
    set result [dict merge $result [gain_run $holds $swing]]
    return [dict merge $result [finish_trim $trim]]
}
