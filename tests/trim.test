# The trim procedure and the offset bench's deck, against known answers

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

cleanupTests
