# The trim procedures and the offset and gain decks, against known answers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim procedure.tcl]
source [file join $root bench offset.tcl]

# A linear DAC model: offset at a code, with a record of the codes asked for
proc model {start step codes} {
    lappend ::asked $codes
    lmap code $codes {expr {$start + $step * $code}}
}

test procedure-1 {a falling offset lands on the nearest code} -body {
    set ::asked {}
    set result [trim::procedure {model 0.0120 -0.00063}]
    list [dict get $result code] $::asked
} -result {19 {{16 47} {19 20}}}

test procedure-2 {a rising offset, the zero just below a code} -body {
    set ::asked {}
    set result [trim::procedure {model -0.0100 0.00063}]
    list [dict get $result code] $::asked
} -result {16 {{16 47} {15 16}}}

test procedure-3 {the verified neighbour wins where the line misleads} -body {
    # bowed between the two codes, so the line's zero (19.05) is a code short
    proc bent {codes} {
        lmap code $codes {expr {0.0120 - 0.00063 * $code - 4e-6 * ($code - 16) * ($code - 47)}}
    }
    dict get [trim::procedure bent] code
} -result 20

test procedure-4 {the code is clamped to the DAC's range} -body {
    dict get [trim::procedure {model 0.050 -0.00063}] code
} -result 63

test procedure-5 {a DAC that does not reach the channel fails} -body {
    trim::procedure {model 0.003 0.0}
} -returnCodes error -match glob -result {*does not move*}

test procedure-6 {a garbled measurement fails} -body {
    trim::procedure {apply {codes {list 0.001 oops}}}
} -returnCodes error -match glob -result {*no number: oops}

test procedure-7 {untrimmed offset is the DAC's mid-scale value} -body {
    format %.6f [dict get [trim::procedure {model 0.0120 -0.00063}] untrimmed]
} -result -0.007845

test best-1 {nearest zero, in both orders} -body {
    list [trim::best {0.003 -0.001 0.002}] [trim::best {0.002 0.001 -0.003}]
} -result {1 1}

test best-2 {nothing to choose from fails} -body {
    trim::best {}
} -returnCodes error -result {trim: no offsets to choose from}

# A linear gain DAC: held gain at a code, with a record of the codes asked for
proc channel {start step codes} {
    lappend ::asked $codes
    lmap code $codes {expr {$start + $step * $code}}
}

# A table of held gains, one a line as code and gain, read from tests/cases
proc table {name codes} {
    set channel [open [file join $::root tests cases $name] r]
    set gains {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> code gain]} {
            dict set gains $code $gain
        }
    }
    close $channel
    lappend ::asked $codes
    lmap code $codes {dict get $gains $code}
}

test gain-procedure-1 {a linear rising channel lands on the exact code} -body {
    set ::asked {}
    # 0.08 % of 0.877 a code, with G0 at code 37.3
    set step [expr {0.877 * 0.0008}]
    set result [trim::gain_procedure [list channel [expr {0.877 - 37.3 * $step}] $step] 0.877]
    list [dict get $result code] [dict get $result clamped] $::asked
} -result {37 0 {{16 47} {37 38}}}

test gain-procedure-2 {a linear falling channel lands on the exact code} -body {
    set ::asked {}
    set step [expr {-0.877 * 0.0008}]
    set result [trim::gain_procedure [list channel [expr {0.877 - 12.3 * $step}] $step] 0.877]
    list [dict get $result code] [dict get $result clamped] $::asked
} -result {12 0 {{16 47} {12 13}}}

test gain-procedure-3 {the target defaults to G0} -body {
    set step 0.0007
    set result [trim::gain_procedure [list channel [expr {$trim::target_gain - 29.2 * $step}] $step]]
    list [dict get $result code] [dict get $result target]
} -result [list 29 $trim::target_gain]

test gain-procedure-4 {the verified neighbour wins where the line misleads} -body {
    # sagging between the two codes, so the line's crossing (37.4) is a code short
    proc sagging {codes} {
        lmap code $codes {expr {0.860 + 0.0007 * $code + 3e-6 * ($code - 16) * ($code - 47)}}
    }
    set result [trim::gain_procedure sagging 0.88618]
    list [dict get $result code] [format %.2f [dict get $result interpolated]]
} -result {38 37.40}

test gain-procedure-5 {a table rising with code and its mirror about G0 pick the same code} -body {
    # bit weights off by +0.0004 (bit 5) and -0.00025 (bit 3), so the line
    # from codes 16 and 47 lands on 24 and the verified neighbour 25 is nearer
    set ::asked {}
    set rising [dict get [trim::gain_procedure {table gain_rising.txt} 0.877] code]
    set falling [dict get [trim::gain_procedure {table gain_falling.txt} 0.877] code]
    list $rising $falling $::asked
} -result {25 25 {{16 47} {24 25} {16 47} {24 25}}}

test gain-procedure-6 {an interpolation past code 63 is clamped and says so} -body {
    set ::asked {}
    set result [trim::gain_procedure {channel 0.850 0.0003} 0.877]
    list [dict get $result code] [dict get $result clamped] [format %.1f [dict get $result interpolated]] $::asked
} -result {63 1 90.0 {{16 47} 63}} -errorOutput "trim: gain 0.87700 lies at code 90.0 by interpolation, outside 0 to 63, so code 63 is taken\n"

test gain-procedure-7 {an interpolation below code 0 is clamped and says so} -body {
    set result [trim::gain_procedure {channel 0.890 0.0007} 0.877]
    list [dict get $result code] [dict get $result clamped]
} -result {0 1} -errorOutput "trim: gain 0.87700 lies at code -18.6 by interpolation, outside 0 to 63, so code 0 is taken\n"

test gain-procedure-8 {a gain DAC that does not reach the channel fails} -body {
    trim::gain_procedure {channel 0.877 0.0}
} -returnCodes error -match glob -result {*gain does not move*}

test gain-procedure-9 {a missing measurement fails} -body {
    trim::gain_procedure {apply {codes {list 0.871}}}
} -returnCodes error -result {trim: the measurement gave 1 gains for 2 codes}

test gain-procedure-10 {a garbled measurement fails} -body {
    trim::gain_procedure {apply {codes {list 0.871 oops}}}
} -returnCodes error -match glob -result {*no number: oops}

test gain-procedure-11 {a measurement that is not a number fails} -body {
    trim::gain_procedure {apply {codes {list 0.871 NaN}}}
} -returnCodes error -match glob -result {*no number: NaN}

test gain-procedure-12 {a garbled verification fails} -body {
    trim::gain_procedure {apply {codes {
        if {[llength $codes] == 2 && [lindex $codes 0] == 16} {
            return {0.870 0.8917}
        }
        lrepeat [llength $codes] {}
    }}}
} -returnCodes error -match glob -result {*no number: }

test best-gain-1 {nearest the target, rising and falling tables} -body {
    list [trim::best_gain {0.870 0.8765 0.8790 0.8831} 0.877] [trim::best_gain {0.8831 0.8774 0.8752 0.870} 0.877]
} -result {1 1}

test best-gain-2 {the whole rising table picks the procedure's code} -body {
    set ::asked {}
    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }
    list [trim::best_gain [table gain_rising.txt $all] 0.877] [trim::best_gain [table gain_falling.txt $all] 0.877]
} -result {25 25}

test best-gain-3 {nothing to choose from fails} -body {
    trim::best_gain {}
} -returnCodes error -result {trim: no gains to choose from}

test best-gain-4 {a garbled table fails} -body {
    trim::best_gain {0.870 - 0.880} 0.877
} -returnCodes error -match glob -result {*no number: -}

test deck-1 {trim bits of each code in their slots} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [offset::deck {37 26} 27]
    list [regexp -line {^vtrim5 trim5_drive 0 pwl\(0 3.3 7.1e-07 3.3 7.105e-07 0\)$} $deck] \
        [regexp -line {^vtrim0 trim0_drive 0 pwl\(0 3.3 7.1e-07 3.3 7.105e-07 0\)$} $deck] \
        [regexp -line {^vtrim1 trim1_drive 0 pwl\(0 0 7.1e-07 0 7.105e-07 3.3\)$} $deck] \
        [regexp -line {^.meas tran held_1 find v\(held\) at=7.751e-07$} $deck] \
        [regexp -line {^.temp 27$} $deck]
} -result {1 1 1 1 1}

test deck-2 {a code outside the DAC fails} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    offset::deck {12 64} 27
} -returnCodes error -result {offset: trim code 64 is not 0 to 63}

test gain-1 {gain from the held pair of a +/-0.2 V differential input} -body {
    format %.4f [offset::gain {held_plus 0.1752 held_minus -0.1748}]
} -result 0.8750

test deck-3 {the gain pair steps the input by +/-swing differential} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [offset::deck {31} 27]
    regexp -line {^vsource_p source_p 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+) } $deck -> plus minus
    regexp -line {^vsource_n source_n 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+) } $deck -> plus_n minus_n
    list [format %.3f [expr {$plus - $plus_n}]] [format %.3f [expr {$minus - $minus_n}]] $offset::swing
} -result {0.200 -0.200 0.2}

test parse-1 {held values from a log} -body {
    offset::parse "held_plus = 1.0e-01\nheld_minus = -9.0e-02\nheld_0 = 2.0e-03\n" 1
} -result {held_plus 1.0e-01 held_minus -9.0e-02 held_0 2.0e-03}

test parse-2 {a missing measure fails} -body {
    offset::parse "held_plus = 1.0e-01\nheld_minus = -9.0e-02\n" 1
} -returnCodes error -result {offset: ngspice printed no held_0}

test parse-3 {a failed measure fails} -body {
    offset::parse "held_plus = 1.0e-01\nheld_minus = -9.0e-02\nheld_0 = failed\n" 1
} -returnCodes error -match glob -result {offset: ngspice*}

test parse-4 {failed gmin stepping followed by source stepping passes} -body {
    offset::parse "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nheld_plus = 1.0e-01\nheld_minus = -9.0e-02\nheld_0 = 2.0e-03\n" 1
} -result {held_plus 1.0e-01 held_minus -9.0e-02 held_0 2.0e-03}

test parse-5 {failed source stepping fails} -body {
    offset::parse "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: Source stepping failed\nheld_plus = 1.0e-01\nheld_minus = -9.0e-02\nheld_0 = 2.0e-03\n" 1
} -returnCodes error -result {offset: ngspice: Warning: Source stepping failed}

test deck-4 {the offset run holds the gain code set for it} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set offset::gain_code 37
} -body {
    set deck [offset::deck {31} 27]
    list [regexp -line {^vgain5 gain5_drive 0 pwl\(0 3.3\)$} $deck] \
        [regexp -line {^vgain4 gain4_drive 0 pwl\(0 0\)$} $deck] \
        [regexp -line {^vgain0 gain0_drive 0 pwl\(0 3.3\)$} $deck]
} -cleanup {
    set offset::gain_code 32
} -result {1 1 1}

test deck-5 {the clock starts in track, so the operating point is solved there} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    list [regexp -line {^vclock clock_drive 0 pulse\(3.3 0 50n 0.2n 0.2n 49.8n 100n\)$} [offset::deck {31} 27]] \
        [regexp -line {^vclock clock_drive 0 pulse\(3.3 0 50n } [offset::gain_deck {31} 27]]
} -result {1 1}

test gain-deck-1 {gain bits of each code in their slots, two periods a code} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [offset::gain_deck {16 47} -40]
    list [regexp -line {^vgain5 gain5_drive 0 pwl\(0 0 6.1e-07 0 6.105e-07 3.3\)$} $deck] \
        [regexp -line {^vgain4 gain4_drive 0 pwl\(0 3.3 6.1e-07 3.3 6.105e-07 0\)$} $deck] \
        [regexp -line {^vgain0 gain0_drive 0 pwl\(0 0 6.1e-07 0 6.105e-07 3.3\)$} $deck] \
        [regexp -line {^vtrim5 trim5_drive 0 pwl\(0 3.3\)$} $deck] \
        [regexp -line {^.meas tran plus_1 find v\(held\) at=6.751e-07$} $deck] \
        [regexp -line {^.meas tran minus_1 find v\(held\) at=7.751e-07$} $deck] \
        [regexp -line {^.tran 0.1n 8e-07 0 2n$} $deck] \
        [regexp -line {^.temp -40$} $deck]
} -result {1 1 1 1 1 1 1 1}

test gain-deck-2 {the input steps by +/-0.3 V differential, 0.15 V a side} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [offset::gain_deck {31} 27]
    regexp -line {^vsource_p source_p 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+) \S+ \S+ \S+ (\S+)\)$} $deck -> warm plus minus
    regexp -line {^vsource_n source_n 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+) } $deck -> warm_n plus_n
    list $warm $plus $minus [format %.3f [expr {$plus - $plus_n}]] [format %.3f [expr {$warm - $warm_n}]]
} -result {0.75 1.05 0.75 0.300 -0.300}

test gain-deck-3 {a gain code outside the DAC fails} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    offset::gain_deck {12 64} 27
} -returnCodes error -result {offset: gain code 64 is not 0 to 63}

test gain-deck-4 {the gain run holds the trim code set for it} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set offset::trim_code 5
} -body {
    set deck [offset::gain_deck {31} 27]
    list [regexp -line {^vtrim2 trim2_drive 0 pwl\(0 3.3\)$} $deck] [regexp -line {^vtrim1 trim1_drive 0 pwl\(0 0\)$} $deck]
} -cleanup {
    set offset::trim_code 32
} -result {1 1}

test gain-parse-1 {held gains from a log, over the 0.6 V step} -body {
    set gains [offset::held_gains "plus_0 = 2.631e-01\nminus_0 = -2.631e-01\nplus_1 = 2.6352e-01\nminus_1 = -2.6268e-01\n" 2]
    lmap gain $gains {format %.5f $gain}
} -result {0.87700 0.87700}

test gain-parse-2 {a missing held value fails} -body {
    offset::held_gains "plus_0 = 2.631e-01\nminus_0 = -2.631e-01\nplus_1 = 2.6352e-01\n" 2
} -returnCodes error -result {offset: ngspice printed no minus_1}

test gain-parse-3 {a failed measure fails} -body {
    offset::held_gains "plus_0 = failed\nminus_0 = -2.631e-01\n" 1
} -returnCodes error -match glob -result {offset: ngspice*}

test gain-parse-4 {a failed source stepping fails} -body {
    offset::held_gains "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nplus_0 = 2.631e-01\nminus_0 = -2.631e-01\n" 1
} -returnCodes error -result {offset: ngspice: Warning: source stepping failed}

# A channel whose held gain moves with the offset code: a gain of G0 at gain
# code centre with trim code 32, step (a fraction of G0) a gain code, and shift
# more gain at trim code 0 than at 32, falling on through code 63. Offsets
# cross zero at trim code zero, 0.98 mV a code, whatever the gain code.
proc coupled {centre step shift trim codes} {
    lappend ::asked [list $trim $codes]
    lmap code $codes {expr {$trim::target_gain * (1 + $step * ($code - $centre)) * (1 + $shift * (32 - $trim) / 32.0)}}
}

proc shorted {zero gain codes} {
    lmap code $codes {expr {0.00098 * ($code - $zero)}}
}

proc error_pct {gain} {
    format %.4f [expr {100.0 * ($gain / $trim::target_gain - 1)}]
}

proc every_code {} {
    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }
    return $all
}

test check-1 {an offset code near the end moves the gain a code down} -body {
    # At trim code 32, gain code 37 is 0.015 % high and nearest. The offset
    # lands on trim code 1, which adds 0.032 %, so 37 reads 0.047 % high and
    # 36 reads 0.033 % low.
    set ::asked {}
    set result [trim::production {coupled 36.8125 0.0008 0.00033} {shorted 1.2}]
    set record $::asked
    set measured [dict get $result checked measured]
    list [dict get $result code] [dict get [dict get $result gained] code] [dict get $result gain_code] \
        [dict get $result moved] [error_pct [dict get $measured 37]] [error_pct [dict get $result gain]] \
        [trim::best_gain [coupled 36.8125 0.0008 0.00033 1 [every_code]]] $record
} -result {1 37 36 1 0.0470 -0.0331 36 {{32 {16 47}} {32 {36 37}} {1 {36 37}}}}

test check-2 {an offset code near mid-scale keeps the gain code} -body {
    set ::asked {}
    set result [trim::production {coupled 36.8125 0.0008 0.00033} {shorted 30.6}]
    list [dict get $result code] [dict get $result gain_code] [dict get $result moved] \
        [error_pct [dict get $result gain]] [lindex $::asked end]
} -result {31 37 0 0.0160 {31 {36 37}}}

test check-3 {an offset code that turns the gain below G0 has the other neighbour measured, and the code kept} -body {
    set ::asked {}
    set result [trim::production {coupled 36.8125 0.0008 0.00033} {shorted 61.8}]
    list [dict get $result code] [dict get $result gain_code] [dict get $result moved] \
        [error_pct [dict get $result gain]] [lrange $::asked 2 end]
} -result {62 37 0 -0.0159 {{62 {36 37}} {62 38}}}

test check-4 {a gain turned past half a step moves to the other neighbour} -body {
    set ::asked {}
    set result [trim::production {coupled 36.9375 0.0008 0.0006} {shorted 61.8}]
    set record [lrange $::asked 2 end]
    list [dict get $result gain_code] [dict get $result moved] [error_pct [dict get $result gain]] \
        [trim::best_gain [coupled 36.9375 0.0008 0.0006 62 [every_code]]] $record
} -result {38 1 0.0287 38 {{62 {36 37}} {62 38}}}

test check-5 {at gain code 63 no neighbour past the end is asked} -body {
    set ::asked {}
    set result [trim::production {coupled 63.25 0.0008 0.00033} {shorted 61.8}]
    list [dict get $result gain_code] [dict get $result moved] [error_pct [dict get $result gain]] $::asked
} -result {63 0 -0.0509 {{32 {16 47}} {32 63} {62 63}}}

test check-6 {at gain code 0 of a falling channel no neighbour past the end is asked} -body {
    # 0.024 % high at trim code 32 and 0.007 % low at 62, so G0 lies past code 0
    set ::asked {}
    set result [trim::production {coupled 0.3 -0.0008 0.00033} {shorted 61.8}]
    list [dict get $result gain_code] [dict get $result moved] [error_pct [dict get $result gain]] $::asked
} -result {0 0 -0.0069 {{32 {16 47}} {32 {0 1}} {62 {0 1}}}}

test check-7 {the check alone, on the gain procedure's result} -body {
    set ::asked {}
    set gained [trim::gain_procedure {coupled 36.8125 0.0008 0.00033 32}]
    set checked [trim::gain_check {coupled 36.8125 0.0008 0.00033 1} $gained]
    list [dict get $checked code] [dict get $checked moved] [dict keys [dict get $checked measured]] [lindex $::asked end]
} -result {36 1 {36 37} {1 {36 37}}}

# gains as the channel's, except for the check at the trimmed offset code
proc broken {reply trim codes} {
    if {$trim == 32} {
        return [coupled 36.8125 0.0008 0.00033 $trim $codes]
    }
    return $reply
}

test check-8 {a check that returns too few gains fails} -body {
    trim::production {broken 0.877} {shorted 1.2}
} -returnCodes error -result {trim: the measurement gave 1 gains for 2 codes}

test check-9 {a check that returns too many gains fails} -body {
    trim::production {broken {0.876 0.877 0.878}} {shorted 1.2}
} -returnCodes error -result {trim: the measurement gave 3 gains for 2 codes}

test check-10 {a garbled check fails} -body {
    trim::production {broken {0.8765 oops}} {shorted 1.2}
} -returnCodes error -result {trim: the measurement gave a gain that is no number: oops}

test check-11 {a check that is not a number fails} -body {
    trim::production {broken {0.8765 Inf}} {shorted 1.2}
} -returnCodes error -result {trim: the measurement gave a gain that is no number: Inf}

test check-12 {a garbled second check fails} -body {
    # the first check is sound; the other neighbour's reading is not
    proc second {trim codes} {
        if {$trim == 32 || [llength $codes] == 2} {
            return [coupled 36.8125 0.0008 0.00033 $trim $codes]
        }
        return {0.8771 0.8772}
    }
    trim::production second {shorted 61.8}
} -returnCodes error -result {trim: the measurement gave 2 gains for 1 codes}

test check-13 {a garbled offset fails before any check} -body {
    set ::asked {}
    list [catch {trim::production {coupled 36.8125 0.0008 0.00033} {apply {{gain codes} {list 0.001 oops}}}} message] \
        $message [llength $::asked]
} -result {1 {trim: the measurement gave an offset that is no number: oops} 2}

test callback-1 {the gain callback runs at its own trim code and leaves trim_code as it was} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    rename offset::simulate offset::simulate_saved
    proc offset::simulate {text} {
        set ::deck $text
        return "plus_0 = 2.631e-01\nminus_0 = -2.631e-01\n"
    }
} -body {
    set gains [offset::gains_at 27 5 {31}]
    list [format %.5f [lindex $gains 0]] [regexp -line {^vtrim2 trim2_drive 0 pwl\(0 3.3\)$} $::deck] \
        [regexp -line {^vtrim1 trim1_drive 0 pwl\(0 0\)$} $::deck] $offset::trim_code
} -cleanup {
    rename offset::simulate {}
    rename offset::simulate_saved offset::simulate
} -result {0.87700 1 1 32}

test callback-2 {the offset callback runs at its own gain code and leaves gain_code as it was} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    rename offset::simulate offset::simulate_saved
    proc offset::simulate {text} {
        set ::deck $text
        return "held_plus = 1.752e-01\nheld_minus = -1.748e-01\nheld_0 = 8.75e-04\n"
    }
} -body {
    set offsets [offset::offsets_at -40 37 {31}]
    list [format %.5f [lindex $offsets 0]] [regexp -line {^vgain5 gain5_drive 0 pwl\(0 3.3\)$} $::deck] \
        [regexp -line {^vgain4 gain4_drive 0 pwl\(0 0\)$} $::deck] [regexp -line {^.temp -40$} $::deck] $offset::gain_code
} -cleanup {
    rename offset::simulate {}
    rename offset::simulate_saved offset::simulate
} -result {0.00100 1 1 1 32}

test callback-3 {a failed run still leaves trim_code as it was} -setup {
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    rename offset::simulate offset::simulate_saved
    proc offset::simulate {text} {
        return "plus_0 = failed\nminus_0 = -2.631e-01\n"
    }
} -body {
    list [catch {offset::gains_at 27 5 {31}}] $offset::trim_code
} -cleanup {
    rename offset::simulate {}
    rename offset::simulate_saved offset::simulate
} -result {1 32}

cleanupTests
