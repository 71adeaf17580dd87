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

cleanupTests
