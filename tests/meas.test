# Measurement scripts against signals with known answers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach script {wave fit channel spectrum tone startup noise} {
    source [file join $root meas $script.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A made-up channel: source sine, clock, and outputs that hold
# gain * source(edge + delay) + offset from 25 ns after each falling edge
# With inverted, the clock handed over is upside down while the outputs still
# hold from its true falling edges, as with track and hold exchanged.
proc synthetic_channel {gain offset delay {inverted 0}} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k <= 44000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set phase [expr {fmod($t, 100e-9)}]
        set high [expr {$phase < 50e-9}]
        set clock [expr {($high ^ $inverted) ? 3.3 : 0.0}]
        set source [expr {0.4 * sin(2 * $pi * 1.1e6 * $t)}]
        set last [expr {floor($t / 100e-9) * 100e-9 + 50e-9}]
        if {$last > $t} {
            set last [expr {$last - 100e-9}]
        }
        set held [expr {$gain * 0.4 * sin(2 * $pi * 1.1e6 * ($last + $delay)) + $offset}]
        lappend rows [list $t [expr {0.9 + $source / 2}] [expr {0.9 - $source / 2}] \
            [expr {2.1 + $held / 2}] [expr {2.1 - $held / 2}] $clock]
    }
    return [dict create names {time v(source_p) v(source_n) v(outp) v(outn) v(clk)} rows $rows]
}

test wave-read-1 {a table reads back by name} -body {
    set table [wave::read [file join $cases ramp.txt]]
    lmap value [wave::column $table v(b)] {expr {$value + 0}}
} -result {1.0 1.0 0.0 0.0}

test wave-read-2 {a missing file fails} -body {
    wave::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {wave: no table at *}

test wave-read-3 {a garbled number fails} -body {
    wave::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*no number: 1.2O00000000e+00}

test wave-read-4 {a short row fails} -body {
    wave::read [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test wave-read-5 {a table without names fails} -body {
    wave::read [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test wave-column-1 {an absent vector fails} -body {
    wave::column [wave::read [file join $cases ramp.txt]] v(c)
} -returnCodes error -match glob -result {wave: no vector v(c)*}

test wave-at-1 {interpolation on an uneven grid} -body {
    set table [wave::read [file join $cases ramp.txt]]
    wave::at [wave::column $table time] [wave::column $table v(a)] 2.5e-9
} -result 2.5

test wave-at-2 {a time outside the table fails} -body {
    wave::at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the table}

test wave-crossings-1 {rising and falling crossings are told apart} -body {
    set table [wave::read [file join $cases ramp.txt]]
    set times [wave::column $table time]
    set values [wave::column $table v(a)]
    lassign [wave::crossings $times $values 2 rise] up
    lassign [wave::crossings $times $values 2 fall] down
    list [near $up 2e-9 1e-18] [near $down 3.5e-9 1e-18]
} -result {1 1}

test fit-line-1 {a line through exact points} -body {
    lassign [fit::line {0 1 2 3} {0.5 2.5 4.5 6.5}] gain offset
    list [near $gain 2 1e-12] [near $offset 0.5 1e-12]
} -result {1 1}

test fit-line-2 {a constant source has no gain} -body {
    fit::line {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*no gain can be fitted}

test channel-1 {gain, offset and aperture delay of a clean channel} -body {
    set result [channel::figures [synthetic_channel 0.93 0.004 1.3e-9]]
    list [near [dict get $result gain] 0.93 1e-4] [near [dict get $result offset] 0.004 1e-5] \
        [near [dict get $result delay] 1.3e-9 0.1e-9] [expr {[dict get $result error] < 20e-6}] \
        [near [dict get $result common] 2.1 1e-9]
} -result {1 1 1 1 1}

test channel-2 {a negative aperture delay is found with its sign} -body {
    set result [channel::figures [synthetic_channel 0.93 0.0 -2.0e-9]]
    near [dict get $result delay] -2.0e-9 0.1e-9
} -result 1

test channel-3 {samples taken a half period late do not fit within 5 ns} -body {
    set result [channel::figures [synthetic_channel 0.93 0.0 0.0 1]]
    expr {[dict get $result error] > 5e-3}
} -result 1

test channel-5 {a dead output does not fit itself away with a zero gain} -body {
    set table [synthetic_channel 0.93 0.0 0.0]
    dict set table rows [lmap row [dict get $table rows] {lreplace $row 3 4 2.1 2.1}]
    set result [channel::figures $table]
    list [dict get $result gain] [expr {[dict get $result error] > 0.25}]
} -result {0.75 1}

test channel-6 {an inverted channel is held to the least gain} -body {
    set result [channel::figures [synthetic_channel -0.9 0.0 0.0]]
    list [dict get $result gain] [expr {[dict get $result error] > 0.5}]
} -result {0.75 1}

test channel-4 {too few hold edges fail} -body {
    channel::figures [synthetic_channel 0.93 0.0 0.0] samples 100
} -returnCodes error -match glob -result {channel: 34 hold edges*100 needed}

test channel-7 {MOSFETs of an expanded listing, per block under xdut} -body {
    channel::devices [file join $cases listing_known.txt]
} -result {bias 1 trim 1 sampler 2 other 1}

test channel-8 {a missing listing fails} -body {
    channel::devices [file join $cases listing_absent.txt]
} -returnCodes error -match glob -result {channel: no device listing at *}

test channel-9 {a listing cut short of .end fails} -body {
    channel::devices [file join $cases listing_truncated.txt]
} -returnCodes error -match glob -result {*stops before .end}

test channel-10 {a garbled listing line fails} -body {
    channel::devices [file join $cases listing_garbled.txt]
} -returnCodes error -match glob -result {*line 5 of the device listing * is no listing line}

test channel-11 {a MOSFET line without its nodes and model fails} -body {
    channel::devices [file join $cases listing_short.txt]
} -returnCodes error -match glob -result {*line 6 of the device listing * is no whole MOSFET}

test spectrum-1 {known harmonics from a magnitude list} -body {
    set magnitudes [lrepeat 65 1e-9]
    lset magnitudes 63 0.5
    lset magnitudes [spectrum::alias 63 2 128] 0.5e-3
    lset magnitudes [spectrum::alias 63 3 128] 0.5e-4
    set result [spectrum::distortion $magnitudes 63]
    list [format %.3f [dict get $result hd2]] [format %.3f [dict get $result hd3]] \
        [format %.3f [dict get $result thd]]
} -result {-60.000 -80.000 -59.957}

test spectrum-2 {a larger third harmonic leads the total} -body {
    set magnitudes [lrepeat 65 1e-9]
    lset magnitudes 63 1.0
    lset magnitudes [spectrum::alias 63 2 128] 1e-4
    lset magnitudes [spectrum::alias 63 3 128] 1e-3
    set result [spectrum::distortion $magnitudes 63]
    list [format %.2f [dict get $result hd2]] [format %.2f [dict get $result hd3]] \
        [format %.2f [dict get $result thd]]
} -result {-80.00 -60.00 -59.96}

test spectrum-3 {harmonics fold about half the sample rate} -body {
    list [spectrum::alias 63 2 128] [spectrum::alias 63 3 128] [spectrum::alias 63 4 128]
} -result {2 61 4}

test spectrum-4 {a record that is not a power of two fails} -body {
    spectrum::distortion [lrepeat 60 1.0] 7
} -returnCodes error -match glob -result {*no record of a power-of-two length}

test spectrum-5 {ngspice's fft of a signal with known distortion} -body {
    set folder [makeDirectory spectrum_run]
    file copy -force [file join $cases distortion.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b distortion.sp" >& [file join $folder run.log]
    set table [wave::read [file join $folder spectrum.txt]]
    set result [spectrum::distortion [wave::column $table mag(v(held))] 63]
    list [expr {[llength [dict get $table rows]]}] [format %.1f [dict get $result hd2]] \
        [format %.1f [dict get $result hd3]] [format %.1f [dict get $result thd]]
} -result {65 -60.0 -70.0 -59.6}

test spectrum-6 {CPU seconds from ngspice's resource report} -body {
    spectrum::cpu_seconds "Total analysis time (seconds) = 301.5\nTransient analysis time = 298.25\nTransient load time = 120.1\n"
} -result 298.25

test spectrum-7 {a log without the report fails} -body {
    spectrum::cpu_seconds "No. of Data Rows : 128\n"
} -returnCodes error -result {spectrum: the log has no transient analysis time}

test tone-1 {amplitude of a tone over whole periods, with offset and droop} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend times $t
        lappend values [expr {1.3 + 2e2 * $t + 0.25 * sin(2 * $pi * 4.9e6 * $t + 0.4)}]
    }
    format %.4f [tone::amplitude $times $values 4.9e6 0.1e-6 6]
} -result 0.2500

test tone-2 {a window past the table fails} -body {
    tone::amplitude {0 1e-6} {0 0} 4.9e6 0 10
} -returnCodes error -match glob -result {*not inside the table}

proc synthetic_startup {delay tau final} {
    set times {}
    set current {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        lappend current [expr {$t < $delay ? 1e-6 : $final * (1 - exp(-($t - $delay) / $tau))}]
    }
    return [list $times $current]
}

test startup-1 {delay plus four time constants to 2 percent} -body {
    lassign [synthetic_startup 1e-6 0.5e-6 1e-3] times current
    format %.2f [expr {[startup::time $times $current 0 10e-6 0.5e-3] * 1e6}]
} -result 2.96

test startup-2 {a core that never starts takes the whole window, although it is settled} -body {
    lassign [synthetic_startup 20e-6 0.5e-6 1e-3] times current
    format %.2f [expr {[startup::time $times $current 0 10e-6 0.5e-3] * 1e6}]
} -result 10.00

test startup-4 {an event with no settled tail after it fails} -body {
    lassign [synthetic_startup 1e-6 0.5e-6 1e-3] times current
    startup::time $times $current 9.5e-6 10e-6 0.5e-3
} -returnCodes error -match glob -result {startup: event at*leaves no settled tail*}

test startup-3 {a slow event after a fast one decides the worst} -body {
    lassign [synthetic_startup 1e-6 0.2e-6 1e-3] times current
    set first [startup::time $times $current 0 10e-6 0.5e-3]
    lassign [synthetic_startup 2e-6 0.2e-6 1e-3] times current
    set second [startup::time $times $current 0 10e-6 0.5e-3]
    list [expr {$second > $first}] [format %.2f [expr {($second - $first) * 1e6}]]
} -result {1 1.00}

# A made-up noise summary: two devices in two blocks and a resistor
set summary {
noise_run differential
onoise_total = 5.000000e-05
onoise_total.m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_g5v0d10v5 = 3.000000e-05
onoise_total.m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_g5v0d10v5.id = 2.400000e-05
onoise_total.m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_g5v0d10v5.1overf = 1.800000e-05
onoise_total.m.xdut.xoutput_n.xm2.msky130_fd_pr__pfet_g5v0d10v5 = 4.000000e-05
onoise_total.m.xdut.xoutput_n.xm2.msky130_fd_pr__pfet_g5v0d10v5.id = 4.000000e-05
onoise_total_r.xdut.xbias.xr1.rbody = 0.000000e+00
onoise_total_r.xdut.xbias.xr1.rbody_thermal = 0.000000e+00
noise_run single_ended
onoise_total = 1.000000e-05
onoise_total_r.xdut.xbias.xr1.rbody = 1.000000e-05
onoise_total_r.xdut.xbias.xr1.rbody_thermal = 1.000000e-05
}

test noise-1 {the finest contributions add up to the total} -body {
    set runs [noise::runs $summary]
    list [lsort [dict keys $runs]] [format %.3g [noise::total [dict get $runs differential]]] \
        [llength [dict keys [noise::leaves [dict get $runs differential]]]]
} -result {{differential single_ended} 5e-05 4}

test noise-1b {a parent goes on with a dot or an underscore, a longer device name is no child} -body {
    dict keys [noise::leaves [dict create onoise_total 4e-5 \
        onoise_total.m.xdut.xclock.xm1.msky130_fd_pr__nfet_g5v0d10v5 2e-5 \
        onoise_total.m.xdut.xclock.xm1.msky130_fd_pr__nfet_g5v0d10v5.id 2e-5 \
        onoise_total.m.xdut.xclock.xm10.msky130_fd_pr__nfet_g5v0d10v5 3e-5 \
        onoise_total_r.xdut.xbias.xr1.rbody 1e-5 \
        onoise_total_r.xdut.xbias.xr1.rbody_thermal 1e-5]]
} -result {onoise_total.m.xdut.xclock.xm1.msky130_fd_pr__nfet_g5v0d10v5.id onoise_total.m.xdut.xclock.xm10.msky130_fd_pr__nfet_g5v0d10v5 onoise_total_r.xdut.xbias.xr1.rbody_thermal}

test noise-2 {each block's share} -body {
    set shares [noise::shares [noise::leaves [dict get [noise::runs $summary] differential]]]
    list [format %.3g [dict get $shares xinput_p]] [format %.3g [dict get $shares xoutput_n]] \
        [format %.3g [dict get $shares xbias]]
} -result {3e-05 4e-05 0}

test noise-3 {a negative contribution fails} -body {
    noise::total [dict create onoise_total 1e-5 onoise_total.m.xdut.xsteering.xm5.msky130_fd_pr__nfet_g5v0d10v5 -1e-5]
} -returnCodes error -match glob -result {noise: 1 contributions are negative*}

test noise-3b {a fully on nfet's undefined share is counted and left out} -body {
    set contributions [dict create onoise_total 1e-5 \
        onoise_total.m.xdut.xclock.xm5.msky130_fd_pr__nfet_g5v0d10v5 -nan \
        onoise_total.m.xdut.xoutput_p.xm1.msky130_fd_pr__pfet_g5v0d10v5 1e-5]
    list [noise::total $contributions] [dict keys [noise::undefined $contributions]]
} -result {1e-5 onoise_total.m.xdut.xclock.xm5.msky130_fd_pr__nfet_g5v0d10v5}

test noise-4 {contributions that miss the total fail} -body {
    noise::total [dict create onoise_total 1e-5 onoise_total.m.xdut.xclock.xm1.msky130_fd_pr__nfet_g5v0d10v5 2e-5]
} -returnCodes error -match glob -result {noise: the contributions add up to*}

test noise-5 {a summary without its total fails} -body {
    noise::total [dict create onoise_total.m.xdut.xclock.xm1.msky130_fd_pr__nfet_g5v0d10v5 2e-5]
} -returnCodes error -result {noise: the summary has no onoise_total}

test noise-6 {hold capacitance of 8 units at the three passive corners} -body {
    lmap corner {typ high low} {format %.4g [noise::capacitance 8 11.2 $corner]}
} -result {2.061e-12 2.337e-12 1.804e-12}

test noise-7 {power-law integration: flat, 1/f and 1/f2 densities} -body {
    list [format %.6g [noise::integrate {1e3 1e4} {2 2}]] \
        [format %.6g [noise::integrate {1 10 100} {1 0.1 0.01}]] \
        [format %.6g [noise::integrate {1 10} {1 0.01}]]
} -result {18000 4.60517 0.9}

test noise-8 {integration rejects falling frequencies and negative densities} -body {
    list [catch {noise::integrate {1e4 1e3} {1 1}}] [catch {noise::integrate {1e3 1e4} {1 -1}}] \
        [catch {noise::integrate {1e3} {1}}]
} -result {1 1 1}

# The probe table is flat at 1e6 V2/A2 to 1 MHz and falls as 1/f2 above, so
# its integral over 1 kHz to 10 GHz is 9.99e11 + 9.999e11 = 1.9989e12 V2/Hz/A2.
test noise-9 {a device's output noise from its probe table, 4kT g_on over the band} -body {
    set table [wave::read [file join $cases noise_probe.txt]]
    list [format %.5g [noise::bound $table 1e-3 300]] [format %.3g [noise::conductance $table]]
} -result {3.3117e-11 0.001}

test noise-10 {a probe table short of the noise band fails} -body {
    noise::bound [wave::read [file join $cases noise_probe_short.txt]] 1e-3 300
} -returnCodes error -match glob -result {noise: the probe table covers 1.0000000000e+03 to 1.0000000000e+09 Hz, not the noise band}

test noise-11 {a garbled probe table fails} -body {
    wave::read [file join $cases noise_probe_garbled.txt]
} -returnCodes error -match glob -result {wave: * line 6 has a field that is no number: 1.0000O00000e+04}

test noise-12 {candidate lines give the levels on either side of each probe; a garbled one fails} -body {
    set text "noise_run differential\nfully_on_candidate xclock.xmhd -2.5e-10 0\nfully_on_candidate xtrim.xme4 2.31 2.31000004\n"
    list [noise::candidates $text] [catch {noise::candidates "fully_on_candidate xclock.xmhd 0\n"}] \
        [catch {noise::candidates "fully_on_candidate xclock.xmhd 3.3V 0\n"}] \
        [catch {noise::candidates "fully_on_candidate xclock.xmhd -nan 0\n"}]
} -result {{xclock.xmhd {-2.5e-10 0} xtrim.xme4 {2.31 2.31000004}} 1 1 1}

test noise-13 {undefined channel noise names the device; any other undefined leaf fails} -body {
    set contributions [dict create onoise_total 1e-5 \
        onoise_total.m.xdut.xclock.xmhd.msky130_fd_pr__nfet_g5v0d10v5.id -nan \
        onoise_total.m.xdut.xclock.xmhd.msky130_fd_pr__nfet_g5v0d10v5.1overf 1e-12 \
        onoise_total.m.xdut.xtrim.xme2.msky130_fd_pr__nfet_g5v0d10v5.id nan]
    list [noise::fully_on $contributions] \
        [catch {noise::fully_on [dict create onoise_total_r.xdut.xbias.xr1.rbody -nan]}]
} -result {{xclock.xmhd xtrim.xme2} 1}

# Four probes on one table: an undefined pull-down, a defined one, a
# transmission gate between two live nets, and an off pull-down. Both
# pull-downs count.
test noise-14 {the bound takes every probe with both sides at vss, in power} -body {
    set table [wave::read [file join $cases noise_probe.txt]]
    set estimate [noise::bound $table 1e-3 300]
    set probes [dict create xtrim.xmd5b [list {1e-9 0} $table] xtrim.xmd4d [list {-2e-4 0} $table] \
        xoutput.xm4p [list {2.31 2.31} $table] xtrim.xmd5d [list {3.3 0} $table]]
    set contributions [dict create \
        onoise_total.m.xdut.xtrim.xmd5b.msky130_fd_pr__nfet_g5v0d10v5.id -nan \
        onoise_total.m.xdut.xtrim.xmd4d.msky130_fd_pr__nfet_g5v0d10v5.id 1e-9 \
        onoise_total.m.xdut.xoutput.xm4p.msky130_fd_pr__nfet_g5v0d10v5.id 2e-5]
    lassign [noise::fully_on_bound $contributions $probes 300] power covered
    list [format %.5g [expr {$power / $estimate}]] $covered
} -result {2 {xtrim.xmd5b xtrim.xmd4d}}

test noise-15 {an undefined device without a probe fails} -body {
    noise::fully_on_bound [dict create onoise_total.m.xdut.xclock.xmfoo.msky130_fd_pr__nfet_g5v0d10v5.id -nan] \
        [dict create xclock.xmhd [list {0 0} [wave::read [file join $cases noise_probe.txt]]]] 300
} -returnCodes error -result {noise: xclock.xmfoo is fully on and no probe covers it}

# An extracted cell's devices are numbered; its block's counted probes cover
# as many of them
test noise-15b {renumbered devices need as many counted probes in their own block} -body {
    set table [wave::read [file join $cases noise_probe.txt]]
    set name {onoise_total.m.xdut.xsteering.%s.msky130_fd_pr__nfet_g5v0d10v5.id}
    set one [dict create [format $name x12] -nan]
    set two [dict create [format $name x12] -nan [format $name x3] nan]
    set probes [dict create xsteering.xmenn [list {0 0} $table] xclock.xmhd [list {0 0} $table]]
    list [lindex [noise::fully_on_bound $one $probes 300] 1] \
        [catch {noise::fully_on_bound $two $probes 300} message] $message \
        [catch {noise::fully_on_bound $one [dict create xclock.xmhd [list {0 0} $table]] 300} message] $message
} -result {{xsteering.xmenn xclock.xmhd} 1 {noise: xsteering has more fully on devices than counted probes} 1 {noise: xsteering.x12 is fully on and no probe covers it}}

test noise-16 {an undefined device whose probe is not counted, or a counted probe that sees no device, fails} -body {
    set table [wave::read [file join $cases noise_probe.txt]]
    set open [dict create names {frequency transfer across} rows [lmap row [dict get $table rows] {
        lreplace $row 2 2 1e7}]]
    set undefined [dict create onoise_total.m.xdut.xclock.xmhd.msky130_fd_pr__nfet_g5v0d10v5.id -nan]
    list [catch {noise::fully_on_bound $undefined [dict create xclock.xmhd [list {1.5 1.5} $table]] 300} off] $off \
        [catch {noise::fully_on_bound $undefined [dict create xclock.xmhd [list {0 0} $open]] 300} high] $high
} -result {1 {noise: xclock.xmhd is fully on and its probe sits at 1.5 1.5 V} 1 {noise: the probe of xclock.xmhd sees 1e+07 Ohm across a device with no voltage across it}}

# The whole script on a made-up run folder, as signoff calls it
proc noise_run {folder} {
    set status [catch {
        exec env SIGNOFF_TEMP=85 SIGNOFF_CAP=typ SIGNOFF_DIR=$folder \
            tclsh [file join $::root meas noise.tcl] 8 11.2 2>@1
    } output]
    return [list $status $output]
}

proc noise_folder {name log probes} {
    set folder [makeDirectory $name]
    file copy -force [file join $::cases $log] [file join $folder run.log]
    foreach device $probes {
        file copy -force [file join $::cases noise_probe.txt] [file join $folder fully_on_$device.txt]
    }
    return $folder
}

test noise-17 {the script adds the bound to the output noise} -body {
    lassign [noise_run [noise_folder noise_whole noise_run.log {xtrim.xmd5b xtrim.xmd5d}]] status output
    set figures [dict create {*}[regsub -all {\s*=\s*} $output " "]]
    list $status [dict get $figures fully_on_bound_uvrms] [dict get $figures output_uvrms] \
        [dict get $figures fully_on_bound_devices] [dict get $figures fully_on_nfets]
} -result {0 6.288 85.660 1 1}

test noise-18 {a missing probe table fails the script} -body {
    noise_run [noise_folder noise_missing noise_run.log {xtrim.xmd5d}]
} -match glob -result {1 {Error: wave: no table at */fully_on_xtrim.xmd5b.txt*}}

test noise-19 {a fully on device that no candidate line covers fails the script} -body {
    set folder [noise_folder noise_uncovered noise_run.log {xtrim.xmd5b xtrim.xmd5d}]
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [regsub {fully_on_candidate xtrim.xmd5b [^\n]*\n} $text {}]
    close $channel
    noise_run $folder
} -match glob -result {1 {Error: noise: xtrim.xmd5b is fully on and no probe covers it*}}

cleanupTests
