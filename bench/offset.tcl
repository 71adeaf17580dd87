# Input-referred offset of the transistor channel at a list of trim codes,
# all in one transient, for the trim procedure and the trim benches

namespace eval offset {
    variable period 100e-9
    variable read 75.1e-9
    variable warm 4
    variable swing 0.2
    variable runs 0
    variable gain_code 32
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

# Deck text: a gain pair (+swing, -swing) at the first code, then each code
# with the input shorted, one clock period each. The operating point starts
# the run settled, and a full-scale step settles within one track phase.
proc offset::deck {codes temperature} {
    variable period
    variable read
    variable warm
    variable swing

    set root [pwd]
    set vdd [environment SIGNOFF_VDD]
    set first [expr {$warm + 2}]
    set stop [expr {($first + [llength $codes]) * $period}]

    set lines [list "* hortrack offset at trim codes [join $codes {, }]"]
    lappend lines ".include \"[environment SIGNOFF_HEADER]\"" ".include \"[environment SIGNOFF_NETLIST]\""
    lappend lines ".include \"$root/spice/hortrack.spice\"" ".temp $temperature" ""
    lappend lines "xdut vdd 0 inp inn outp outn clk en trim5 trim4 trim3 trim2 trim1 trim0 gain5 gain4 gain3 gain2 gain1 gain0 hortrack"
    lappend lines "vsupply vdd 0 $vdd" "venable enable_drive 0 $vdd" "renable enable_drive en 50"
    lappend lines "vclock clock_drive 0 pulse(0 $vdd 0 0.2n 0.2n 49.8n 100n)" "rclock clock_drive clk 50"
    lappend lines "rsource_p source_p inp 1k" "rsource_n source_n inn 1k"
    lappend lines "xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"
    lappend lines "xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"

    # input: +swing, -swing, then shorted at 0.9 V
    set half [expr {$swing / 2.0}]
    foreach {node sign} {source_p 1 source_n -1} {
        set levels [list [list 0 [expr {0.9 + $sign * $half}]] \
            [list [expr {($warm + 1) * $period + 1e-9}] [expr {0.9 - $sign * $half}]] \
            [list [expr {($warm + 2) * $period + 1e-9}] 0.9]]
        lappend lines [steps v$node $node $levels]
    }

    # trim bits, changed 10 ns into each track phase
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set levels {}
        set index 0
        foreach code $codes {
            if {![string is integer -strict $code] || $code < 0 || $code > 63} {
                error "offset: trim code $code is not 0 to 63"
            }
            set time [expr {$index == 0 ? 0 : ($first + $index) * $period + 10e-9}]
            lappend levels [list $time [expr {(($code >> $bit) & 1) * $vdd}]]
            incr index
        }
        lappend lines [steps vtrim$bit trim${bit}_drive $levels] "rtrim$bit trim${bit}_drive trim$bit 1k"
    }

    # gain bits at one code for the whole run
    variable gain_code
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vgain$bit gain${bit}_drive 0 [expr {(($gain_code >> $bit) & 1) * $vdd}]" "rgain$bit gain${bit}_drive gain$bit 1k"
    }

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

# Figures of an ngspice log: name -> value, and an error on any failure
proc offset::parse {text count} {
    check offset $text
    set values {}
    foreach name [concat held_plus held_minus [lmap k [lsearch -all [lrepeat $count x] x] {set k held_$k}]] {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "offset: ngspice printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

# Channel gain from the held pair: the input steps from +swing to -swing
# differential, so the held value moves by twice the swing times the gain
proc offset::gain {values} {
    variable swing
    return [expr {([dict get $values held_plus] - [dict get $values held_minus]) / (2.0 * $swing)}]
}

# Input-referred offsets (V) at codes, and the gain, at a temperature
proc offset::measure {codes {temperature {}}} {
    variable runs
    variable swing
    if {$temperature eq {}} {
        set temperature [environment SIGNOFF_TEMP]
    }
    set folder [environment SIGNOFF_DIR]
    set name [file join $folder offset[incr runs]]

    set channel [open $name.sp w]
    puts $channel [deck $codes $temperature]
    close $channel
    if {[catch {exec ngspice -b $name.sp >$name.log 2>@1} message]} {
        if {![file exists $name.log]} {
            error "offset: ngspice did not run: $message"
        }
    }
    set channel [open $name.log r]
    set text [read $channel]
    close $channel

    set values [parse $text [llength $codes]]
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
