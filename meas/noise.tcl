#!/usr/bin/env tclsh
# Output noise from ngspice's noise summary, with each block's share, 2kT/C_H and
# a bound on the fully on nfets that the summary leaves out

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23

    # cap_mim_m3_1 per corner: F/um2 and the edge growth in um, from the PDK
    variable mim {typ {2.0e-15 0.15} high {2.23e-15 0.245} low {1.78e-15 0.055}}

    # the bench's noise band in Hz
    variable band {1e3 10e9}
}

# Capacitance of count square MIM units of side um at a passive corner
proc noise::capacitance {count side corner} {
    variable mim
    if {![dict exists $mim $corner]} {
        error "noise: no MIM values for the corner $corner"
    }
    lassign [dict get $mim $corner] density growth
    return [expr {$count * $density * ($side + $growth) ** 2}]
}

# {run name} -> {contribution path -> integrated V rms} from a log with
# "noise_run NAME" markers before each summary
proc noise::runs {text} {
    set runs {}
    set run {}
    foreach line [split $text \n] {
        if {[regexp {^noise_run (\S+)} $line -> run]} {
            dict set runs $run {}
            continue
        }
        if {$run ne {} && [regexp {^(onoise_total\S*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "noise: $name is no number: $value"
            }
            dict set runs $run $name $value
        }
    }
    return $runs
}

# Contributions that are not the sum of finer ones listed beside them. A
# name is a parent when another one goes on from it with a dot or an
# underscore. The prefixes are collected first, because comparing every pair
# of some 7,400 names took over a minute a run.
proc noise::leaves {contributions} {
    set parents {}
    foreach name [dict keys $contributions] {
        foreach index [regexp -all -indices -inline {[._]} $name] {
            dict set parents [string range $name 0 [expr {[lindex $index 0] - 1}]] {}
        }
    }
    set leaves {}
    dict for {name value} $contributions {
        if {$name eq "onoise_total" || [dict exists $parents $name]} continue
        dict set leaves $name $value
    }
    return $leaves
}

# Per block instance under xdut: squared sum of its leaves
proc noise::shares {leaves} {
    set shares {}
    foreach {name value} $leaves {
        if {[string match -nocase *nan* $value]} continue
        if {![regexp {\.xdut\.(x[a-z_]+)} $name -> block]} {
            set block other
        }
        if {![dict exists $shares $block]} {
            dict set shares $block 0.0
        }
        dict set shares $block [expr {[dict get $shares $block] + $value * $value}]
    }
    return [dict map {block power} $shares {expr {sqrt($power)}}]
}

# Leaves that are not a number: the PDK gives these for an nfet that is fully
# on with no drain-source voltage, and ngspice's total leaves them out
proc noise::undefined {contributions} {
    dict filter [leaves $contributions] script {name value} {string match -nocase *nan* $value}
}

# Devices whose channel noise the summary leaves undefined, as paths under
# xdut (xclock.xmhd). Any other undefined leaf fails, since no bound covers it.
proc noise::fully_on {contributions} {
    set devices {}
    foreach name [dict keys [undefined $contributions]] {
        if {![regexp {^onoise_total\.m\.xdut\.(\S+)\.msky130_fd_pr__nfet_g5v0d10v5(\.id)?$} $name -> device]} {
            error "noise: $name is undefined and is no nfet's channel noise"
        }
        lappend devices $device
    }
    return [lsort -unique $devices]
}

# {probe -> {high low}}, the dc levels on either side of each probe, from the
# deck's "fully_on_candidate PROBE HIGH LOW" lines
proc noise::candidates {text} {
    set candidates {}
    foreach line [split $text \n] {
        if {![string match fully_on_candidate* $line]} continue
        if {![regexp {^fully_on_candidate (\S+) (\S+) (\S+)\s*$} $line -> probe high low]
                || ![string is double -strict $high] || ![string is double -strict $low]
                || [string match -nocase *nan* "$high $low"]} {
            error "noise: unreadable candidate line: $line"
        }
        dict set candidates $probe [list $high $low]
    }
    return $candidates
}

# Integral of a density over frequency, exact for a power law between points
proc noise::integrate {frequencies values} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $values]} {
        error "noise: a density needs two or more points, one value per frequency"
    }
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            s0 [lrange $values 0 end-1] s1 [lrange $values 1 end] {
        if {$f0 <= 0 || $f1 <= $f0 || $s0 < 0 || $s1 < 0} {
            error "noise: frequencies must rise from above zero and densities must not be negative"
        }
        if {$s0 == 0 || $s1 == 0} {
            set total [expr {$total + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
            continue
        }
        set ratio [expr {log($f1 / $f0)}]
        set exponent [expr {log($s1 / $s0) / $ratio + 1}]
        if {abs($exponent) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * $ratio}]
        } else {
            set total [expr {$total + $s0 * $f0 * (exp($exponent * $ratio) - 1) / $exponent}]
        }
    }
    return $total
}

# Output noise power of one device from its probe table (frequency, transfer
# in V2/A2, across in Ohm): 4kT gds times the transfer, over the band
proc noise::bound {table conductance kelvin} {
    variable boltzmann
    variable band
    set frequencies [wave::column $table frequency]
    lassign $band low high
    if {[lindex $frequencies 0] > $low * 1.001 || [lindex $frequencies end] < $high * 0.999} {
        error "noise: the probe table covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not the noise band"
    }
    set transfer [wave::column $table transfer]
    return [expr {4 * $boltzmann * $kelvin * $conductance * [integrate $frequencies $transfer]}]
}

# Conductance seen across the probe, from its impedance at the lowest frequency
proc noise::conductance {table} {
    set across [lindex [wave::column $table across] 0]
    if {![string is double -strict $across] || $across <= 0} {
        error "noise: the probe table has no impedance across the probe"
    }
    return [expr {1.0 / $across}]
}

# Bound on the noise of the fully on devices, from probes {probe -> {levels
# table}} named BLOCK.DEVICE after the schematic. Returns the squared bound in
# V2 and the probes it covers.
#
# A probe counts where the operating point leaves both its sides within 10 mV
# of vss: a pull-down whose gate is high and whose drain carries no current.
# The kit gives those undefined noise, or about 1% of 4kT g_on at ss. The
# transmission gates and the idle mirrors between live nets get sensible noise
# from the kit and are left to it. The conductance is the one seen across the
# probe, which takes in anything in parallel, so the bound errs high.
#
# An undefined device named as a probe must have that probe counted. An
# extracted cell renumbers its devices (xsteering.x12), so there its block must
# have at least as many counted probes as undefined devices.
proc noise::fully_on_bound {contributions probes kelvin} {
    set power 0.0
    set covered {}
    set blocks {}
    dict for {probe reading} $probes {
        lassign $reading levels table
        if {max(abs([lindex $levels 0]), abs([lindex $levels 1])) >= 0.01} continue
        set conductance [conductance $table]
        if {$conductance < 1e-6} {
            error "noise: the probe of $probe sees [format %.3g [expr {1.0 / $conductance}]] Ohm across a device with no voltage across it"
        }
        set power [expr {$power + [bound $table $conductance $kelvin]}]
        lappend covered $probe
        dict incr blocks [lindex [split $probe .] 0]
    }
    set renumbered {}
    foreach device [fully_on $contributions] {
        if {[dict exists $probes $device]} {
            if {$device ni $covered} {
                error "noise: $device is fully on and its probe sits at [lindex [dict get $probes $device] 0] V"
            }
        } elseif {[regexp {^(x[a-z_]+)\.x\d+$} $device -> block] && [dict exists $blocks $block]} {
            dict incr renumbered $block
            if {[dict get $renumbered $block] > [dict get $blocks $block]} {
                error "noise: $block has more fully on devices than counted probes"
            }
        } else {
            error "noise: $device is fully on and no probe covers it"
        }
    }
    return [list $power $covered]
}

# Check one summary and return its total. A negative contribution fails,
# since it would make the total read low.
proc noise::total {contributions} {
    if {![dict exists $contributions onoise_total]} {
        error "noise: the summary has no onoise_total"
    }
    set total [dict get $contributions onoise_total]
    set leaves [dict filter [leaves $contributions] script {name value} {expr {![string match -nocase *nan* $value]}}]
    set negative [dict filter $leaves script {name value} {expr {$value < 0}}]
    if {[dict size $negative] > 0} {
        error "noise: [dict size $negative] contributions are negative: [lindex [dict keys $negative] 0]"
    }
    set power 0.0
    foreach value [dict values $leaves] {
        set power [expr {$power + $value * $value}]
    }
    if {[string match -nocase *nan* $total] || abs(sqrt($power) - $total) > 0.01 * $total} {
        error "noise: the contributions add up to [format %.4g [expr {sqrt($power)}]] V, not onoise_total $total V"
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "Error: usage: noise.tcl HOLD_UNITS UNIT_SIDE_UM"
        exit 1
    }
    lassign $argv units side
    foreach name {SIGNOFF_TEMP SIGNOFF_CAP} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; run this under signoff"
            exit 1
        }
    }
    set temperature $env(SIGNOFF_TEMP)
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set capacitance [noise::capacitance $units $side $env(SIGNOFF_CAP)]
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        set runs [noise::runs $log]
        foreach run {differential single_ended} {
            if {![dict exists $runs $run]} {
                error "noise: the log has no $run summary"
            }
        }
        set differential [dict get $runs differential]
        set track [noise::total $differential]
        noise::total [dict get $runs single_ended]

        # sampled noise of both hold capacitors, taken at unit gain to the output
        set kelvin [expr {$temperature + 273.15}]
        set sampled [expr {2 * $noise::boltzmann * $kelvin / $capacitance}]

        # fully on nfets, from the deck's probes
        set candidates [noise::candidates $log]
        if {[dict size $candidates] == 0} {
            error "noise: the log lists no fully on candidates"
        }
        set probes [dict map {probe levels} $candidates {
            list $levels [wave::read [file join $folder fully_on_$probe.txt]]
        }]
        noise::fully_on_bound [dict get $runs single_ended] $probes $kelvin
        lassign [noise::fully_on_bound $differential $probes $kelvin] bound covered

        # The bound comes to 1.2 to 1.4% of the total at every corner, more than
        # the 1% that could be left out, so it is added here.
        set output [expr {sqrt($track * $track + $sampled + $bound)}]

        set resistor 0.0
        foreach {name value} [noise::leaves [dict get $runs single_ended]] {
            if {[string match *xbias* $name] && [string match onoise_total_r.* $name]} {
                set resistor [expr {hypot($resistor, $value)}]
            }
        }
        if {$resistor <= 0} {
            error "noise: the bias block's poly resistor makes no noise at outp"
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts [format "output_uvrms = %.3f" [expr {$output * 1e6}]]
    puts [format "track_uvrms = %.3f" [expr {$track * 1e6}]]
    puts [format "sampled_uvrms = %.3f" [expr {sqrt($sampled) * 1e6}]]
    puts [format "fully_on_bound_uvrms = %.3f" [expr {sqrt($bound) * 1e6}]]
    puts [format "fully_on_bound_percent = %.3f" [expr {100 * sqrt($bound) / $output}]]
    puts "fully_on_bound_devices = [llength $covered]"
    foreach {block value} [noise::shares [noise::leaves $differential]] {
        puts [format "share_%s_uvrms = %.3f" [string range $block 1 end] [expr {$value * 1e6}]]
    }
    puts [format "bias_resistor_uvrms = %.4f" [expr {$resistor * 1e6}]]
    set fully_on {}
    foreach name [dict keys [noise::undefined $differential]] {
        if {[regexp {\.xdut\.x([a-z]+)} $name -> block]} {
            dict incr fully_on $block
        }
    }
    puts [format "fully_on_nfets = %d" [expr {int([tcl::mathfunc::sum 0 {*}[dict values $fully_on]])}]]
    foreach {block count} $fully_on {
        puts "fully_on_${block} = $count"
    }
}
