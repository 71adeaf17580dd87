#!/usr/bin/env tclsh
# Output noise from ngspice's noise summary, with each block's share and 2kT/C_H

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23

    # cap_mim_m3_1 per corner: F/um2 and the edge growth in um, from the PDK
    variable mim {typ {2.0e-15 0.15} high {2.23e-15 0.245} low {1.78e-15 0.055}}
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

# Contributions that are not the sum of finer ones listed beside them
proc noise::leaves {contributions} {
    set names [dict keys $contributions]
    set leaves {}
    foreach name $names {
        if {$name eq "onoise_total"} continue
        set parent 0
        foreach other $names {
            if {$other ne $name && ([string first $name. $other] == 0 || [string first ${name}_ $other] == 0)} {
                set parent 1
                break
            }
        }
        if {!$parent} {
            dict set leaves $name [dict get $contributions $name]
        }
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
        set runs [noise::runs [read $channel]]
        close $channel
        foreach run {differential single_ended} {
            if {![dict exists $runs $run]} {
                error "noise: the log has no $run summary"
            }
        }
        set differential [dict get $runs differential]
        set track [noise::total $differential]
        noise::total [dict get $runs single_ended]

        # sampled noise of both hold capacitors, taken at unit gain to the output
        set sampled [expr {2 * $noise::boltzmann * ($temperature + 273.15) / $capacitance}]
        set output [expr {sqrt($track * $track + $sampled)}]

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
