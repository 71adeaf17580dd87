# Input-referred offset and held gain of the transistor channel at lists of
# trim or gain codes, each list in one transient, for the trim benches

namespace eval offset {
    variable period 100e-9
    variable read 75.1e-9
    variable warm 4
    variable swing 0.2
    variable runs 0
    variable gain_code 32
    variable trim_code 32
    variable gain_swing 0.3
    variable gain_reltol 1e-4
}

proc offset::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "offset: $name is not set; run this under signoff"
    }
    return $env($name)
}

# Piecewise-linear source text from {time value} steps with 0.5 ns edges
proc offset::steps {name node levels} {
    set points [list 0 [format %.6g [lindex $levels 0 1]]]
    foreach step [lrange $levels 1 end] {
        lassign $step time value
        lappend points [format %.6g $time] [lindex $points end] [format %.6g [expr {$time + 0.5e-9}]] [format %.6g $value]
    }
    return "$name $node 0 pwl($points)"
}

proc offset::check_code {kind code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "offset: $kind code $code is not 0 to 63"
    }
}

# Macro, supply, clock, sources and loads. The clock starts high, so the
# operating point is solved in track: in hold the hold nodes are left on
# leakage alone, and a few mismatch samples then defeat every stepping method.
proc offset::fixture {title temperature} {
    set vdd [environment SIGNOFF_VDD]
    set lines [list "* $title"]
    lappend lines ".include \"[environment SIGNOFF_HEADER]\"" ".include \"[environment SIGNOFF_NETLIST]\""
    lappend lines ".include \"[pwd]/spice/hortrack.spice\"" ".temp $temperature" ""
    lappend lines "xdut vdd 0 inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0 gain5 gain4 gain3 gain2 gain1 gain0 hortrack"
    lappend lines "vsupply vdd 0 $vdd" "venable enable_drive 0 $vdd" "renable enable_drive en 50"
    lappend lines "vclock clock_drive 0 pulse($vdd 0 50n 0.2n 0.2n 49.8n 100n)" "rclock clock_drive clk 50"
    lappend lines "rsource_p source_p inp 1k" "rsource_n source_n inn 1k"
    lappend lines "xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"
    lappend lines "xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"
    return $lines
}

# Bit drivers of a pin group (trim or gain) from {time code} steps
proc offset::bits {group steps} {
    set vdd [environment SIGNOFF_VDD]
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set levels [lmap step $steps {
            lassign $step time code
            list $time [expr {(($code >> $bit) & 1) * $vdd}]
        }]
        lappend lines [steps v$group$bit $group${bit}_drive $levels] "r$group$bit $group${bit}_drive $group$bit 1k"
    }
    return $lines
}

# Differential input on both sources from {time volts} steps around 0.9 V
proc offset::input {steps} {
    set lines {}
    foreach {node sign} {source_p 1 source_n -1} {
        set levels [lmap step $steps {
            lassign $step time value
            list $time [expr {0.9 + $sign * $value / 2.0}]
        }]
        lappend lines [steps v$node $node $levels]
    }
    return $lines
}

# Deck text: a gain pair (+swing, -swing) at the first code, then each code
# with the input shorted, one clock period each, at the gain code set in
# gain_code. A full-scale step settles within one track phase.
proc offset::deck {codes temperature} {
    variable period
    variable read
    variable warm
    variable swing
    variable gain_code

    check_code gain $gain_code
    set first [expr {$warm + 2}]
    set stop [expr {($first + [llength $codes]) * $period}]
    set lines [fixture "hortrack offset at trim codes [join $codes {, }]" $temperature]

    lappend lines {*}[input [list [list 0 $swing] [list [expr {($warm + 1) * $period + 1e-9}] -$swing] \
        [list [expr {$first * $period + 1e-9}] 0]]]

    # trim bits, changed 10 ns into each track phase
    set steps {}
    set index 0
    foreach code $codes {
        check_code trim $code
        lappend steps [list [expr {$index == 0 ? 0 : ($first + $index) * $period + 10e-9}] $code]
        incr index
    }
    lappend lines {*}[bits trim $steps] {*}[bits gain [list [list 0 $gain_code]]]

    lappend lines "bheld held 0 v=v(outp)-v(outn)" "" ".tran 0.1n [format %.6g $stop] 0 0.5n"
    lappend lines ".meas tran held_plus find v(held) at=[format %.6g [expr {$warm * $period + $read}]]"
    lappend lines ".meas tran held_minus find v(held) at=[format %.6g [expr {($warm + 1) * $period + $read}]]"
    set index 0
    foreach code $codes {
        lappend lines ".meas tran held_$index find v(held) at=[format %.6g [expr {($first + $index) * $period + $read}]]"
        incr index
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Deck text for the held gain at each gain code: warm-up at -gain_swing,
# then two periods a code, at +gain_swing and at -gain_swing differential,
# at the trim code set in trim_code. The gain bits change 10 ns into the
# first track phase of their code.
proc offset::gain_deck {codes temperature} {
    variable period
    variable read
    variable warm
    variable gain_swing
    variable gain_reltol
    variable trim_code

    check_code trim $trim_code
    set stop [expr {($warm + 2 * [llength $codes]) * $period}]
    set lines [fixture "hortrack held gain at gain codes [join $codes {, }]" $temperature]

    # A gain step of 0.08 % is about 0.4 mV on outputs near 2.2 V. At reltol
    # 1e-4, with KLU and steps of up to 2 ns, each step comes out within
    # 0.0003 % of the gain (under half a percent of a step) of its value at
    # 1e-6, in about a third of the time, so the run sets 1e-4 itself.
    lappend lines ".option reltol=[format %g $gain_reltol] klu"

    set levels [list [list 0 -$gain_swing]]
    set steps {}
    set index 0
    foreach code $codes {
        check_code gain $code
        set start [expr {($warm + 2 * $index) * $period}]
        lappend levels [list [expr {$start + 1e-9}] $gain_swing] [list [expr {$start + $period + 1e-9}] -$gain_swing]
        lappend steps [list [expr {$index == 0 ? 0 : $start + 10e-9}] $code]
        incr index
    }
    lappend lines {*}[input $levels] {*}[bits gain $steps] {*}[bits trim [list [list 0 $trim_code]]]

    lappend lines "bheld held 0 v=v(outp)-v(outn)" "" ".tran 0.1n [format %.6g $stop] 0 2n"
    set index 0
    foreach code $codes {
        set start [expr {($warm + 2 * $index) * $period}]
        lappend lines ".meas tran plus_$index find v(held) at=[format %.6g [expr {$start + $read}]]"
        lappend lines ".meas tran minus_$index find v(held) at=[format %.6g [expr {$start + $period + $read}]]"
        incr index
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Error on any failure that an ngspice log reports. A failed gmin stepping
# is only a warning, because ngspice goes on to source stepping. If that
# fails too, its own line fails the run.
proc offset::check {name text} {
    foreach line [split $text \n] {
        if {[regexp {gmin stepping failed\s*$} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!?\s*$} $line]} {
            error "$name: ngspice: [string trim $line]"
        }
    }
}

# Named figures of an ngspice log: name -> value, and an error on any failure
proc offset::values {text names} {
    check offset $text
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "offset: ngspice printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

# Figures of an offset run's log
proc offset::parse {text count} {
    set names {held_plus held_minus}
    for {set index 0} {$index < $count} {incr index} {
        lappend names held_$index
    }
    return [values $text $names]
}

# Channel gain from the held pair: the input steps from +swing to -swing
# differential, so the held value moves by twice the swing times the gain
proc offset::gain {values} {
    variable swing
    return [expr {([dict get $values held_plus] - [dict get $values held_minus]) / (2.0 * $swing)}]
}

# Run one deck in the run folder and return its log
proc offset::simulate {text} {
    variable runs
    set name [file join [environment SIGNOFF_DIR] offset[incr runs]]
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp >$name.log 2>@1} message]} {
        if {![file exists $name.log]} {
            error "offset: ngspice did not run: $message"
        }
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    return $log
}

# Input-referred offsets (V) at codes, and the gain, at a temperature
proc offset::measure {codes {temperature {}}} {
    if {$temperature eq {}} {
        set temperature [environment SIGNOFF_TEMP]
    }
    set values [parse [simulate [deck $codes $temperature]] [llength $codes]]
    set gain [gain $values]
    if {$gain < 0.2} {
        error "offset: channel gain $gain at $temperature C is no working channel"
    }
    set offsets {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        lappend offsets [expr {[dict get $values held_$index] / $gain}]
    }
    return [dict create offsets $offsets gain $gain]
}

# The callback form that the trim procedure takes
proc offset::offsets {temperature codes} {
    return [dict get [measure $codes $temperature] offsets]
}

# Held gains from a gain run's log, one for each of count codes
proc offset::held_gains {text count} {
    variable gain_swing
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names plus_$index minus_$index
    }
    set values [values $text $names]
    set gains {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gains [expr {([dict get $values plus_$index] - [dict get $values minus_$index]) / (2.0 * $gain_swing)}]
    }
    return $gains
}

# Held gain at each gain code at a temperature, the gain procedure's callback
proc offset::gains {temperature codes} {
    set gains [held_gains [simulate [gain_deck $codes $temperature]] [llength $codes]]
    foreach gain $gains {
        if {$gain < 0.2} {
            error "offset: held gain $gain at $temperature C is no working channel"
        }
    }
    return $gains
}

# The whole procedure's callback forms, the other pin group's code first. Each
# sets that code for its own run only.
proc offset::gains_at {temperature trim codes} {
    return [holding trim_code $trim [list gains $temperature $codes]]
}

proc offset::offsets_at {temperature gain codes} {
    return [holding gain_code $gain [list offsets $temperature $codes]]
}

# Runs command with a code variable of this namespace set to value, and puts
# the variable back afterwards, on an error too
proc offset::holding {name value command} {
    variable $name
    set held [set $name]
    set $name $value
    try {
        return [namespace eval [namespace current] $command]
    } finally {
        set $name $held
    }
}
