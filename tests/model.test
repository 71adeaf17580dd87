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

# testbench on a parameter file: its summary line, and whether vvp passed
proc testbench {parameters} {
    global root scratch
    set image [file join $scratch hortrack_tb.vvp]
    exec iverilog -g2012 -Wall -I [file join $root model] -o $image \
        [file join $root model hortrack.sv] [file join $root model hortrack_tb.sv] 2>@1
    set status [catch {exec vvp -n $image +params=$parameters 2>@1} output]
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

test cubic-1 {mirrored halves average to one symmetric block} -body {
    set xs [poly::nodes 1.0 0.1 8]
    set p [lmap x $xs {expr {2.0 + ($x - 1.0) + 0.01 * ($x - 1.0) ** 2}}]
    set n [lmap x $xs {expr {2.0 + ($x - 1.0) + 0.03 * ($x - 1.0) ** 2}}]
    lmap value [blocks::cubic $xs $p $xs $n 1.0] {format %.6f $value}
} -result {2.000000 1.000000 0.020000 0.000000}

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

# Parameter file

test parameters-1 {a missing name fails} -body {
    icarus::write_parameters [file join $scratch short.params] title {step_s 1e-10}
} -returnCodes error -result {icarus: the parameters lack input_x0}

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

test testbench-4 {the testbench fails on a file that lacks a name} -constraints icarus -body {
    set path [file join $scratch lacking.params]
    set channel [open [file join $cases model_known.params] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^trim_weight5 .*$} $text ""]
    close $channel
    lindex [testbench $path] 0
} -result 0

# Offsets of the model through the trim bench's parser

# gain 0.97 * 2 * (0.9 * 0.1 + 0.01 * 0.1^3) / 0.2 = 0.873097, offsets (0.5 mV * code - 32 mV) / gain
test offsets-1 {the model's offset at each code, from the known file} -constraints icarus -body {
    set image [icarus::compile offset_bench $scratch]
    lmap value [icarus::offsets $image [file join $cases model_known.params] 0 {0 32 63}] {format %.5f $value}
} -result {-0.03665 -0.01833 -0.00057}

cleanupTests
