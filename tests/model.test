# The real-number model's testbench, its parameter fits and its spectrum path, against known answers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench blocks.tcl]
source [file join $root bench icarus.tcl]

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set scratch [file join [pwd] build tests model]
file mkdir $scratch
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# testbench on a parameter file, at the block runs' codes of the fits: its
# summary line, and whether vvp passed
proc testbench {parameters} {
    global root scratch
    set image [file join $scratch hortrack_tb.vvp]
    exec iverilog -g2012 -Wall -I [file join $root model] -o $image \
        [file join $root model hortrack.sv] [file join $root model hortrack_tb.sv] 2>@1
    set status [catch {exec vvp -n $image +params=$parameters +fit_trim=$blocks::code \
        +fit_gain=$blocks::gain_code 2>@1} output]
    regexp -line {^model testbench: .*$} $output summary
    list [expr {$status == 0}] [expr {[info exists summary] ? $summary : "no summary"}]
}

# Fits

test nodes-1 {Chebyshev nodes run from the top down, symmetric about the centre} -body {
    set levels [poly::nodes 1.0 0.2 4]
    list [format %.6f [lindex $levels 0]] [format %.6f [expr {[lindex $levels 0] + [lindex $levels 3]}]]
} -result {1.184776 2.000000}

test fit-1 {a cubic is fitted exactly, with its signs} -body {
    set xs [poly::nodes 2.0 0.2 24]
    set ys [lmap x $xs {expr {1.1 + 0.93 * ($x - 2.0) + 0.02 * ($x - 2.0) ** 2 - 7.2e-3 * ($x - 2.0) ** 3}}]
    lmap value [poly::fit $xs $ys 3 2.0] {format %.9f $value}
} -result {1.100000000 0.930000000 0.020000000 -0.007200000}

test fit-2 {a fifth-order term folds into the cubic as its Chebyshev projection} -body {
    # x^5 = (10 T1 + 5 T3 + T5) / 16, so its cubic part is (10 x + 5 (4 x^3 - 3 x)) / 16
    set xs [poly::nodes 0 1.0 32]
    set ys [lmap x $xs {expr {$x ** 5}}]
    lmap value [poly::fit $xs $ys 3 0] {format %.6f [expr {round($value * 1e6) / 1e6}]}
} -result {0.000000 -0.312500 0.000000 1.250000}

test fit-3 {a fit with one level fails} -body {
    poly::fit {1 1 1 1 1} {1 2 3 4 5} 3 1
} -returnCodes error -result {poly: every level equals the centre}

test fit-4 {a value that is no number fails} -body {
    poly::fit {0 1 2 3 4} {0 1 x 3 4} 3 2
} -returnCodes error -result {poly: value x is no number}

test hd3-1 {HD3 of a cubic at an amplitude} -body {
    # a3 A^3 / 4 over a1 A + 3 a3 A^3 / 4, with a1 = 1, a3 = 0.01, A = 1
    format %.4f [poly::hd3 {0 1 0 0.01} 1.0]
} -result [format %.4f [expr {20 * log10(0.0025 / 1.0075)}]]

test fit-5 {a fifth-order fit keeps every term with its sign} -body {
    set xs [poly::nodes 1.0 0.2 24]
    set ys [lmap x $xs {expr {0.9 + 0.92 * ($x - 1.0) - 0.012 * ($x - 1.0) ** 2 + 0.026 * ($x - 1.0) ** 3
        - 0.02 * ($x - 1.0) ** 4 - 0.11 * ($x - 1.0) ** 5}}]
    lmap value [poly::fit $xs $ys 5 1.0] {format %.6f $value}
} -result {0.900000 0.920000 -0.012000 0.026000 -0.020000 -0.110000}

test least-1 {least squares recovers the weights of its columns} -body {
    set rows {}
    set values {}
    foreach x {-2 -1 0 1 2 3} {
        lappend rows [list 1.0 [expr {$x * 1e-9}] [expr {$x * $x}]]
        lappend values [expr {0.5 + 3.0 * $x - 0.25 * $x * $x}]
    }
    lmap value [poly::least_squares $rows $values] {format %.6g $value}
} -result {0.5 3e+09 -0.25}

test least-2 {a column that is zero everywhere fails} -body {
    poly::least_squares {{1 0} {2 0} {3 0}} {1 2 3}
} -returnCodes error -result {poly: a term is zero at every point}

test invert-1 {a cubic taken back from its value} -body {
    format %.9f [poly::invert {1.0 0.9 0.0 0.01} 2.0 [poly::value {1.0 0.9 0.0 0.01} 2.0 2.17] 2.0]
} -result 2.170000000

test halves-1 {the p and n halves keep their own terms} -body {
    set xs [poly::nodes 1.0 0.1 8]
    set table [dict create in_p $xs in_n $xs \
        out_p [lmap x $xs {expr {2.0 + ($x - 1.0) + 0.01 * ($x - 1.0) ** 2}}] \
        out_n [lmap x $xs {expr {2.0 + ($x - 1.0) + 0.03 * ($x - 1.0) ** 2}}]]
    set result [blocks::halves block $table {in_p in_n} {out_p out_n} {1.0 1.0}]
    lmap name {block_p_a2 block_n_a2 block_p_a5 block_n_a5} {format %.6f [expr {abs([dict get $result $name])}]}
} -result {0.010000 0.030000 0.000000 0.000000}

# samples of a tone whose kept gate departs from the gate by known terms
proc kept_samples {terms x0 sign known omega amplitude phases} {
    lassign $known t0 t1 t2 s2 c0 c1 c2
    set samples {}
    foreach phase $phases {
        set angle [expr {$phase * acos(-1) / 180}]
        set d [expr {$sign * $amplitude * sin($angle)}]
        set slope [expr {$sign * $amplitude * $omega * cos($angle)}]
        set curvature [expr {-$omega * $omega * $d}]
        set kept [expr {$x0 + $d + $slope * ($t0 + $t1 * $d + $t2 * $d * $d) + $s2 * $slope * $slope
            + $curvature * ($c0 + $c1 * $d + $c2 * $d * $d)}]
        lappend samples [list [expr {$x0 + $d}] $slope $curvature [poly::value $terms $x0 $kept]]
    }
    return $samples
}

test kept-1 {the kept gate's terms from one tone on two halves, each through its own held terms} -body {
    # the n half sits lower, bends the other way and sees the p half's
    # samples mirrored; twelve phases a half, as the held run's six segments
    # of two samples 177 degrees apart give
    set known {-1.6e-10 2e-11 -4e-11 -5e-17 -5e-18 2e-17 1e-17}
    set phases {}
    foreach phase {15 45 75 105 135 165} {
        lappend phases $phase [expr {$phase + 177.1875}]
    }
    set halves {}
    foreach terms {{1.0 0.92 -0.01 0.03 0 0} {0.98 0.93 0.012 0.028 0 0}} x0 {2.0 1.9} sign {1 -1} {
        lappend halves [list $terms $x0 [kept_samples $terms $x0 $sign $known 3.0925e7 0.19 $phases]]
    }
    lmap value [blocks::kept $halves] {format %.4g $value}
} -result {-1.6e-10 2e-11 -4e-11 -5e-17 -5e-18 2e-17 1e-17}

test kept-2 {ramps, with no curvature, do not decide the curvature terms} -body {
    set terms {1.0 0.92 -0.01 0.03 0 0}
    set ramps {}
    foreach d {-0.18 -0.1 -0.03 0.04 0.12 0.19} {
        foreach slope {5e6 -5e6 2e6 -2e6} {
            lappend ramps [list [expr {2.0 + $d}] $slope 0.0 [poly::value $terms 2.0 [expr {2.0 + $d + 70e-12 * $slope}]]]
        }
    }
    blocks::kept [list [list $terms 2.0 $ramps]]
} -returnCodes error -result {poly: a term is zero at every point}

test model-gate-1 {the model's gate on a windowed sine: the input terms through the discrete pole} -body {
    # a linear input block, so the gate after the window's transient is the
    # one-pole recursion's steady response to the sampled sine
    set front {input_p_x0 0.9 input_p_y0 2.0 input_p_a1 0.95 input_p_a2 0 input_p_a3 0 input_p_a4 0 input_p_a5 0
        input_pole_hz 2.2e8}
    set omega [expr {2 * acos(-1) * 4.921875e6}]
    set edges {150e-9 250e-9}
    set result {}
    foreach {gate slope curvature} [concat {*}[blocks::model_gate $front p [list 0.9 1 0.2 $omega 0.7] 0.0 $edges]] \
        edge $edges {
        set factor [expr {1 - exp(-2 * acos(-1) * 2.2e8 * $blocks::step)}]
        set z [expr {$omega * $blocks::step}]
        # H = factor / (1 - (1 - factor) e^-jz)
        set re [expr {1 - (1 - $factor) * cos($z)}]
        set im [expr {(1 - $factor) * sin($z)}]
        set gain [expr {$factor / hypot($re, $im)}]
        set shift [expr {-atan2($im, $re)}]
        set want [lmap t [list $edge [expr {$edge - $blocks::step}] [expr {$edge - 2 * $blocks::step}]] {
            expr {2.0 + 0.95 * 0.2 * $gain * sin($omega * $t + 0.7 + $shift)}
        }]
        lassign $want g0 g1 g2
        lappend result [expr {abs($gate - $g0) < 1e-9}] \
            [expr {abs($slope - ($g0 - $g1) / $blocks::step) < 1e-3 * 0.19 * $omega}] \
            [expr {abs($curvature - ($g0 - 2 * $g1 + $g2) / $blocks::step ** 2) < 1e-3 * 0.19 * $omega ** 2}]
    }
    set result
} -result {1 1 1 1 1 1}

# Block-run tables

test corner-1 {the -3 dB frequency of a single pole at 100 MHz} -body {
    set path [file join $scratch pole.txt]
    set channel [open $path w]
    puts $channel "frequency out in"
    for {set decade 0} {$decade <= 160} {incr decade} {
        set frequency [expr {1e6 * 10 ** ($decade / 40.0)}]
        puts $channel "$frequency [expr {0.9 / sqrt(1 + ($frequency / 1e8) ** 2)}] 1.0"
    }
    close $channel
    expr {abs([blocks::corner $path] / 1e8 - 1) < 0.01}
} -result 1

test corner-2 {a response that never falls fails} -body {
    set path [file join $scratch flat.txt]
    set channel [open $path w]
    puts $channel "frequency out in\n1e6 1 1\n1e9 1 1"
    close $channel
    blocks::corner $path
} -returnCodes error -match glob -result {*never falls 3 dB*}

test check-1 {a transient that stops early fails its log} -body {
    offset::check run "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 2.1e-07\nrun simulation(s) aborted"
} -returnCodes error -result {run: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.1e-07}

test check-2 {a failed gmin stepping that source stepping recovers passes} -body {
    offset::check run "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Transient op finished successfully"
} -result {}

# wire estimates from a top cell excerpt
proc with_top {body} {
    global cases
    set saved $blocks::top
    set blocks::top [file join $cases model_top.spice]
    set status [catch {uplevel 1 $body} result]
    set blocks::top $saved
    return -code $status $result
}

test wires-1 {every estimate and coupling among a run's nets comes from the top cell} -body {
    with_top {blocks::wires {inp hold_p pbias}}
} -result {{cwire_inp inp 0 30f} {cwire_pbias pbias vdd 60f} {cwire_gain_hold_p hold_p 0 6f} {ccouple_gain_hold_p inp hold_p 1.5f} {cwire_hold_p hold_p 0 16.5f}}

test wires-2 {a coupling to a net outside the run is left out} -body {
    with_top {blocks::wires {hold_p}}
} -result {{cwire_gain_hold_p hold_p 0 6f} {cwire_hold_p hold_p 0 16.5f}}

test wires-3 {a net with no estimate in the top cell fails} -body {
    with_top {blocks::wires {inp nowhere}}
} -returnCodes error -result {blocks: the top cell has no wire estimate on nowhere}

test top-1 {the gain trim instance is found across a continuation line} -body {
    with_top {blocks::channel_gain_trim}
} -result 1

# gain trim's instance from a netlist
proc with_netlist {text body} {
    global scratch env
    set path [file join $scratch netlist.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set env(SIGNOFF_NETLIST) $path
    set status [catch {uplevel 1 $body} result]
    unset env(SIGNOFF_NETLIST)
    return -code $status $result
}

test gain-trim-1 {the gain trim's ports map onto the block runs' nets} -body {
    blocks::nets {vdd vss gain5 gain4 gain3 gain2 gain1 gain0 en hold_p hold_n pbias out_p out_n}
} -result {vdd 0 gain5 gain4 gain3 gain2 gain1 gain0 en hold_p hold_n pbias outp outn}

test gain-trim-2 {a netlist without the gain trim fails} -body {
    with_netlist ".subckt hortrack_trim vdd vss\n.ends" {
        blocks::gain_trim
    }
} -returnCodes error -result {blocks: the run's netlist holds no hortrack_gain_trim, so the model has no gain weights}

test gain-trim-3 {a port with no net in the block runs fails} -body {
    blocks::nets {vdd vss en hold_p mystery}
} -returnCodes error -result {blocks: the gain trim's port mystery has no net in the block runs}

# The transistor THD deck at another tone

test thd-deck-1 {a tone below full scale in 64 samples} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set text [blocks::thd_deck 0.1 19 64]
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    list [regexp -all -line {^\.param frequency=2968750 common=0\.9$} $text] [regexp -all {sin\(\{common\} 0\.1 } $text] \
        [regexp -all {sin\(\{common\} -0\.1 } $text] [regexp -all -line {^\.tran 100n 7\.3751u 1\.0751u 0\.5n$} $text] \
        [regexp -all -line {^\.option reltol} $text]
} -result {1 1 1 1 0}

test thd-deck-2 {a reltol of its own comes after the includes} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set lines [split [blocks::thd_deck 0.1 19 64 1e-5] \n]
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    list [lsearch -all -exact $lines {.option reltol=1e-5}] [lsearch -glob $lines {.include*fixture.spice*}]
} -result {5 4}

# Parameter file

test parameters-1 {a missing name fails} -body {
    icarus::write_parameters [file join $scratch short.params] title {step_s 1e-10}
} -returnCodes error -result {icarus: the parameters lack input_p_x0}

# Spectrum path: ngspice's fft of held samples

test spectrum-1 {held samples with a known third harmonic give its HD3} -constraints ngspice -body {
    set path [file join $scratch known_held.txt]
    set channel [open $path w]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < 128} {incr index} {
        set phase [expr {2 * $pi * 63 * $index / 128.0}]
        puts $channel [format "%.12e %.12e" [expr {1.0751e-6 + $index * 100e-9}] \
            [expr {0.35 * sin($phase) + 0.35e-3 * sin(3 * $phase + 0.4)}]]
    }
    close $channel
    set result [icarus::distortion [icarus::spectrum $path $scratch] 63]
    list [format %.3f [dict get $result hd3]] [expr {[dict get $result hd2] < -150}]
} -result {-60.000 1}

test spectrum-2 {a record that is not a power of two fails} -body {
    set path [file join $scratch odd_held.txt]
    set channel [open $path w]
    for {set index 0} {$index < 100} {incr index} {
        puts $channel "[expr {$index * 1e-7}] 0.1"
    }
    close $channel
    icarus::spectrum $path $scratch
} -returnCodes error -result {icarus: 100 samples is no record of a power-of-two length}

# The model's own testbench

test testbench-1 {the testbench passes on hand-written known answers} -constraints icarus -body {
    lindex [testbench [file join $cases model_known.params]] 0
} -result 1

test testbench-2 {the testbench passes on a realistic hand-written file} -constraints icarus -body {
    lindex [testbench [file join $cases model_typical_like.params]] 0
} -result 1

test testbench-3 {the testbench passes on the typical corner's generated parameters} -constraints icarus -body {
    lindex [testbench [file join $root model hortrack_typical.params]] 0
} -result 1

# a copy of a parameter file with some names' values replaced
proc replaced {source path values} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    dict for {name value} $values {
        if {![regsub -line "^$name .*\$" $text "$name $value" text]} {
            error "$source has no $name"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test testbench-5 {the testbench fails on a file that counts the trim at the fit code twice} -constraints icarus -body {
    # trim_offset as the whole output at code 0, output terms and all, as
    # the block runs once took it: the trim at code 32 then reads 1 mV twice
    lindex [testbench [replaced [file join $cases model_known.params] [file join $scratch twice.params] \
        {trim_offset -15e-3}]] 0
} -result 0

test testbench-4 {the testbench fails on a file that lacks a name} -constraints icarus -body {
    set path [file join $scratch lacking.params]
    set channel [open [file join $cases model_known.params] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^gain_weight5 .*$} $text ""]
    close $channel
    lindex [testbench $path] 0
} -result 0

# Offsets of the model through the trim bench's parser

# gain 0.97 * 2 * (0.9 * 0.1 + 0.01 * 0.1^3) / 0.2 = 0.873097; the output
# terms' own 1 mV at code 32, plus 0.5 mV * (code - 32), over the gain
test offsets-1 {the model's offset at each code, from the known file} -constraints icarus -body {
    set image [icarus::compile offset_bench $scratch]
    lmap value [icarus::offsets $image [file join $cases model_known.params] 0 {0 32 63}] {format %.6f $value}
} -result [lmap output {-15e-3 1e-3 16.5e-3} {format %.6f [expr {$output / 0.873097}]}]

# The trim DAC's terms from the block runs' outputs

# Outputs at the fit code 32, then at codes 0, 1, 2, 4, 8, 16, 32, 33, 34,
# 36, 40 and 48: 1 mV at code 32 from the output followers, and the lower
# bits' steps 0.52 mV a code from code 0 and 0.48 mV a code from code 32,
# a mean of 0.5 mV
set dac_outputs [list 1e-3 [concat [lmap code {0 1 2 4 8 16} {expr {(-15 + 0.52 * $code) * 1e-3}}] \
    [lmap code {0 1 2 4 8 16} {expr {(1 + 0.48 * $code) * 1e-3}}]]]

test trim-terms-1 {trim_offset takes the fit code to code 0, and each lower bit takes its mean step over both halves} -body {
    set terms [blocks::trim_terms {*}$dac_outputs]
    lmap name {trim_offset trim_weight0 trim_weight1 trim_weight4 trim_weight5} {format %.6f [expr {[dict get $terms $name] * 1e3}]}
} -result {-16.000000 0.500000 1.000000 8.000000 16.000000}

test trim-terms-2 {the trim DAC's outputs must cover its codes} -body {
    blocks::trim_terms 1e-3 {0 1 2}
} -returnCodes error -result {blocks: the trim DAC needs its output at 12 codes, not 3}

test trim-deck-1 {the trim DAC's run steps the codes in the track phase and reads each 25.1 ns into hold} -body {
    # the project's top cell for the wire estimates, the gain trim left out
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set env(SIGNOFF_VDD) 3.3
    rename blocks::channel_gain_trim blocks::saved_gain_trim
    proc blocks::channel_gain_trim {} {return 0}
    set status [catch {blocks::trim_deck} text]
    rename blocks::channel_gain_trim {}
    rename blocks::saved_gain_trim blocks::channel_gain_trim
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST) env(SIGNOFF_VDD)
    if {$status} {
        error $text
    }
    # code 32 from the start, 48 (bits 5 and 4) from 1.61 us, read at 1.6751 us
    list [regexp -all -line {^\.meas tran trim_\d+ } $text] \
        [regexp -line {^\.meas tran trim_12 find v\(held\) at=1\.6751e-06$} $text] \
        [regexp -line {^vtrim4 trim4_drive 0 pwl\(.* 1\.61e-06 0 1\.6105e-06 3\.3\)$} $text] \
        [regexp -line {^vtrim5 trim5_drive 0 pwl\(0 3\.3 .* 1\.6105e-06 3\.3\)$} $text]
} -result {13 1 1 1}

test offsets-2 {the model's offset at the fit code is the output terms' own, the trim counted once} -constraints icarus -body {
    # the known file's output terms hold 1 mV at code 32, as the DAC's run
    # reads there; taking the trim terms from that run must leave the model
    # at 1 mV over the gain at code 32, not at 2 mV
    set path [replaced [file join $cases model_known.params] [file join $scratch from_dac.params] \
        [blocks::trim_terms {*}$dac_outputs]]
    set image [icarus::compile offset_bench $scratch]
    lmap value [icarus::offsets $image $path 0 {0 32 63}] {format %.6f $value}
} -result [lmap output {-15e-3 1e-3 16.5e-3} {format %.6f [expr {$output / 0.873097}]}]

# Gains of the model through the gain bench

# held gain (0.97 + g) * 2 * (0.9 * 0.15 + 0.01 * 0.15^3) / 0.3, with
# g = gain_mid + the weights of the set bits
test gains-1 {the model's held gain at gain codes, from the known file} -constraints icarus -body {
    set image [icarus::compile gain_bench $scratch]
    lmap value [icarus::gains $image [file join $cases model_known.params] 0.3 {0 32 63}] {format %.6f $value}
} -result [lmap g {-0.0256 0 0.0248} {format %.6f [expr {(0.97 + $g) * 2 * (0.9 * 0.15 + 0.01 * 0.15 ** 3) / 0.3}]}]

test scale-1 {an injected gain error scales every held term of both halves} -constraints icarus -body {
    set path [icarus::scale_held [file join $cases model_known.params] [file join $scratch scaled.params] 0.02]
    set image [icarus::compile gain_bench $scratch]
    set plain [icarus::gains $image [file join $cases model_known.params] 0.3 {32}]
    set scaled [icarus::gains $image $path 0.3 {32}]
    format %.6f [expr {$scaled / $plain}]
} -result 1.020000

test scale-2 {a file without the held terms fails} -body {
    icarus::scale_held [file join $cases garbled.txt] [file join $scratch scaled.params] 0.02
} -returnCodes error -result "icarus: [file join $cases garbled.txt] holds 0 held terms, not 10"

cleanupTests
