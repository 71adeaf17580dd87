#!/usr/bin/env tclsh
# Channel figures from the held samples of the channel bench

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here fit.tcl]

namespace eval channel {
    variable settings {
        file channel.txt start 1e-6 samples 32 read 25e-9 bound 5e-9 gains {0.75 1.0}
        threshold {}
    }
}

# Hold edges (clk falling) after start, the first count of them
proc channel::edges {times clock threshold start count} {
    set edges [lmap t [wave::crossings $times $clock $threshold fall] {
        if {$t < $start} continue
        set t
    }]
    if {[llength $edges] < $count} {
        error "channel: [llength $edges] hold edges after $start s, $count needed"
    }
    return [lrange $edges 0 [expr {$count - 1}]]
}

# Figures of one table: gain, aperture, worst residual and output common mode
proc channel::figures {table args} {
    variable settings
    set options [dict merge $settings $args]
    dict with options {}

    set times [wave::column $table time]
    set clock [wave::column $table v(clk)]
    if {$threshold eq {}} {
        set threshold [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    }
    set edges [edges $times $clock $threshold $start $samples]

    set source_p [wave::column $table v(source_p)]
    set source_n [wave::column $table v(source_n)]
    set source [lmap p $source_p n $source_n {expr {$p - $n}}]
    set out_p [wave::column $table v(outp)]
    set out_n [wave::column $table v(outn)]

    set held {}
    set common {}
    foreach edge $edges {
        set t [expr {$edge + $read}]
        set p [wave::at $times $out_p $t]
        set n [wave::at $times $out_n $t]
        lappend held [expr {$p - $n}]
        lappend common [expr {($p + $n) / 2.0}]
    }

    set result [fit::held [list wave::at $times $source] $edges $held $bound $gains]
    dict set result common [expr {[tcl::mathfunc::sum {*}$common] / [llength $common]}]
    return $result
}

# MOSFETs that ngspice simulates, per block under xdut, from its expanded
# listing (listing expand). Each instance counts once, whatever its m.
proc channel::devices {path} {
    if {![file readable $path]} {
        error "channel: no device listing at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # the title, then numbered lines, the last of them .end
    set devices {}
    set last {}
    set number 0
    set title 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {!$title} {
            set title 1
            continue
        }
        if {![regexp {^\s*\d+ : (.*)$} $line -> last]} {
            error "channel: line $number of the device listing at $path is no listing line"
        }
        if {![regexp -nocase {^m\S*} $last name]} continue
        if {[llength [regexp -all -inline {\S+} $last]] < 6} {
            error "channel: line $number of the device listing at $path is no whole MOSFET"
        }

        # m.xdut.xbias.xmenn.msky130_fd_pr__nfet_g5v0d10v5 counts for bias
        set parts [split $name .]
        if {[lindex $parts 1] eq "xdut" && [llength $parts] > 3} {
            dict incr devices [string range [lindex $parts 2] 1 end]
        } else {
            dict incr devices other
        }
    }
    if {[string trim [string tolower $last]] ne ".end"} {
        error "channel: the device listing at $path stops before .end"
    }
    if {[dict size $devices] == 0} {
        error "channel: the device listing at $path holds no MOSFET"
    }
    return $devices
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [file join $folder [expr {[llength $argv] ? [lindex $argv 0] : "channel.txt"}]]
    set listing [file join $folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "listing.txt"}]]
    if {[catch {
        set result [channel::figures [wave::read $path]]
        set devices [channel::devices $listing]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts [format "sample_error_mv = %.6g" [expr {[dict get $result error] * 1e3}]]
    puts [format "aperture_ns = %.6g" [expr {[dict get $result delay] * 1e9}]]
    puts [format "gain = %.6g" [dict get $result gain]]
    puts [format "offset_mv = %.6g" [expr {[dict get $result offset] * 1e3}]]
    puts [format "output_cm_v = %.6g" [dict get $result common]]
    # the macro's own devices; the bench's copies for V_dsat count apart
    set macro [dict remove $devices other]
    puts "device_count = [tcl::mathop::+ 0 {*}[dict values $macro]]"
    foreach block [lsort [dict keys $macro]] {
        puts "device_count_$block = [dict get $macro $block]"
    }
    if {[dict exists $devices other]} {
        puts "device_count_bench = [dict get $devices other]"
    }
}
