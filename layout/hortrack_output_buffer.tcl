# hortrack_output_buffer: output follower pair, current sources and enable logic, drawn in Magic

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell hortrack_output_buffer

# metal1 line 0.32 um wide from y1 to y2, wide enough for a via1 landing
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# cell outline, which the vss substrate ring follows
set cell_x2 35.75
set cell_y2 79.2

# Followers

# Each half's follower is two W = 60 fingers, placed p n n p along x and
# mirrored about the middle. Every finger has an n-well of its own, on its
# source, 2 um from the next (nwell.8), so that both halves see the same well
# and junction capacitance. The guard rings are the body ties.
set finger_bottom 16.6
set finger_top [expr {$finger_bottom + 60.0}]
set yf [expr {$finger_bottom + 30.18}]
set followers {
    MFP1 p 3.0 left
    MFN1 n 8.1 left
    MFN2 n 13.2 right
    MFP2 p 18.3 right
}
set follower {w 60 l 0.5 nf 1 guard 1 botc 0 viagl 100 viagr 100}

# metal1 lines by net, for the straps to land on
set lines [dict create out_p {} out_n {} vss {}]
foreach {name half x drain} $followers {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $follower [expr {$x - 1.065}] [expr {$yf - 30.835}]
    set side [expr {$drain eq "left" ? -1 : 1}]
    dict lappend lines vss [expr {$x + $side * 0.395}]
    dict lappend lines out_$half [expr {$x - $side * 0.395}] [expr {$x - 1.065}] [expr {$x + 1.065}]
}

# Current sources

# Two nf = 2 devices whose guard rings overlap in the middle of one vdd well,
# gates p n | n p. Each finger has a drain strip of its own at the outside of
# its device, so both halves carry the same drain area on their outputs.
set source_top [expr {$finger_bottom + 50.0}]
set ys [expr {$finger_bottom + 24.82}]
set sources {
    MSA 25.29 p n
    MSB 31.21 n p
}
set source_lines [dict create out_p {} out_n {} vdd {}]
set source_gates [dict create p {} n {}]
foreach {name x left right} $sources {
    place sky130_fd_pr__pfet_g5v0d10v5 $name {w 50 l 2 nf 2 guard 1 topc 0 viagl 100 viagr 100} [expr {$x - 2.96}] [expr {$ys - 25.835}]
    dict lappend source_lines out_$left [expr {$x - 2.29}]
    dict lappend source_lines out_$right [expr {$x + 2.29}]
    dict lappend source_lines vdd [expr {$x - 2.96}] $x [expr {$x + 2.96}]
    dict lappend source_gates $left [expr {$x - 1.145}]
    dict lappend source_gates $right [expr {$x + 1.145}]
}
dict set source_lines vdd [lsort -unique -real [dict get $source_lines vdd]]

# the kit's 0.23 um lines widened to take via1 along their length
foreach net {out_p out_n vss} {
    foreach x [dict get $lines $net] {
        stub $x $finger_bottom $finger_top
    }
}
foreach net {out_p out_n vdd} {
    foreach x [dict get $source_lines $net] {
        stub $x $finger_bottom $source_top
    }
}

# Output columns and the vdd spine

# Both columns run over the current sources and leave east at the top, out_n
# first and out_p above it.
set columns [dict create out_p {23.3 25.3} out_n {29.5 31.5} vdd {20.9 21.9}]
set column_bottom 5.4
set out_n_exit {74.65 76.45}
set out_p_exit {76.85 78.45}
foreach net {out_p out_n} {
    lassign [dict get $columns $net] x1 x2
    lassign [set ${net}_exit] y1 y2
    rect metal3 $x1 $column_bottom $x2 $y2
    rect metal3 $x1 $y1 $cell_x2 $y2
}
lassign [dict get $columns vdd] x1 x2
rect metal3 $x1 11.8 $x2 $cell_y2

# Straps

# Metal2 rows across both blocks: supply, out_p, supply, out_n in turn, so
# that no out_p row lies beside an out_n row. A supply row is vss over the
# followers and vdd over the current sources.
set spans [dict create out_p {1.7 33.8} out_n {6.8 31.5} vss {0.1 19.0} vdd {20.8 34.5}]
set rows 40
for {set row 0} {$row < $rows} {incr row} {
    set y1 [expr {$finger_bottom + 0.25 + 1.5 * $row}]
    set y2 [expr {$y1 + 1.0}]
    set nets [lindex {{vss vdd} out_p {vss vdd} out_n} [expr {$row % 4}]]
    set over_sources [expr {$y2 < $source_top - 0.05}]
    foreach net $nets {
        if {$net eq "vdd" && !$over_sources} continue
        set landings {}
        if {[dict exists $lines $net]} { set landings [dict get $lines $net] }
        if {$over_sources && [dict exists $source_lines $net]} { lappend landings {*}[dict get $source_lines $net] }
        if {$net eq "vss"} { lappend landings 0.3 }
        lassign [dict get $spans $net] x1 x2
        rect metal2 $x1 $y1 $x2 $y2
        foreach x $landings {
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
        if {[dict exists $columns $net]} {
            lassign [dict get $columns $net] x1 x2
            rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
        }
    }
}

# Follower gates

# in_n on metal2 level with the gate contacts, in_p one track higher
set in_n_y [expr {$finger_top + 0.365}]
set in_p_y [expr {$finger_top + 1.4}]
set pad_y1 [expr {$finger_top + 0.205}]
set pad_y2 [expr {$finger_top + 0.525}]
set gate_ends [dict create p {} n {}]
foreach {name half x drain} $followers {
    if {$half eq "n"} {
        rect metal1 [expr {$x - 0.23}] $pad_y1 [expr {$x + 0.23}] $pad_y2
        via via1 $x $in_n_y 0.26
    } else {
        stub $x $pad_y1 [expr {$in_p_y + 0.23}]
        via via1 $x $in_p_y 0.26
    }
    dict lappend gate_ends $half $x
}
rect metal2 0 [expr {$in_n_y - 0.2}] [expr {[lindex [dict get $gate_ends n] end] + 0.3}] [expr {$in_n_y + 0.2}]
rect metal2 0 [expr {$in_p_y - 0.2}] [expr {[lindex [dict get $gate_ends p] end] + 0.3}] [expr {$in_p_y + 0.2}]

# Current source gates

# Metal1 from every gate pad down to a metal2 bar for each half below the
# well, source_gate_n above source_gate_p
set bar_y [dict create n 14.6 p 13.6]
foreach half {p n} {
    set y [dict get $bar_y $half]
    set xs_on [dict get $source_gates $half]
    foreach x $xs_on {
        stub $x [expr {$y - 0.2}] [expr {$finger_bottom - 0.3}]
        via via1 $x $y 0.26
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs_on] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_on] + 0.2}] [expr {$y + 0.2}]
}

# Enable logic

# One row of small devices: nfets over the substrate, pfets in one vdd well
# with its own tap ring. Drain and source nets run on metal2 tracks below the
# row, gate nets on two tracks above it.
set tracks [dict create pbias 2.6 source_gate_p 3.4 source_gate_n 4.2 en_b 5.0 out_p 5.8 out_n 6.6]
set gate_tracks [dict create en 10.5 en_b 11.3]
set row_bottom 7.4

# name, kind, W, x, left line, right line, gate
set logic {
    M6P nfet 2 2.6 out_p vss en_b
    M8 nfet 1 5.0 en_b vss en
    M6N nfet 2 7.4 out_n vss en_b
    M4P nfet 1 10.6 pbias source_gate_p en
    M4N nfet 1 13.0 pbias source_gate_n en
    M5P pfet 1 22.6 source_gate_p vdd en
    M3P pfet 2 24.8 source_gate_p pbias en_b
    M3N pfet 2 27.0 pbias source_gate_n en_b
    M5N pfet 1 29.2 vdd source_gate_n en
    M7 pfet 2 31.4 en_b vdd en
}

# lower left of each generated device, and its gate pad's bottom, from its origin
set corner [dict create nfet1 {-0.54 -0.785} nfet2 {-0.54 -1.285} pfet1 {-0.72 -0.99} pfet2 {-0.72 -1.49}]
set bottom [dict create nfet1 -0.655 nfet2 -1.155 pfet1 -0.68 pfet2 -1.18]
set pad [dict create nfet1 0.505 nfet2 1.005 pfet1 0.525 pfet2 1.025]

set span [dict create]
foreach {name kind width x left right gate} $logic {
    set key $kind$width
    set y [expr {$row_bottom - [dict get $bottom $key]}]
    lassign [dict get $corner $key] dx dy
    place sky130_fd_pr__${kind}_g5v0d10v5 $name [list w $width l 0.5 nf 1 guard 0 botc 0] [expr {$x + $dx}] [expr {$y + $dy}]
    foreach net [list $left $right] line [list [expr {$x - 0.395}] [expr {$x + 0.395}]] {
        switch $net {
            vss { stub $line 0.3 [expr {$row_bottom + 0.1}] }
            vdd { stub $line 1.7 [expr {$row_bottom + 0.1}] }
            default {
                set yt [dict get $tracks $net]
                stub $line [expr {$yt - 0.2}] [expr {$row_bottom + 0.1}]
                via via1 $line $yt 0.26
                dict lappend span $net $line
            }
        }
    }
    set yt [dict get $gate_tracks $gate]
    set pad_bottom [expr {$y + [dict get $pad $key]}]
    stub $x $pad_bottom [expr {$yt + 0.2}]
    via via1 $x $yt 0.26
    dict lappend span gate_$gate $x
}

# links between tracks and to the ports, on metal3
set en_x 9.0
set pbias_x 15.8
set links [list \
    en $en_x gate_en \
    pbias $pbias_x pbias \
    en_b 3.8 {en_b gate_en_b} \
    source_gate_p 26.0 {source_gate_p bar_p} \
    source_gate_n 27.0 {source_gate_n bar_n} \
    out_p 24.3 out_p \
    out_n 30.5 out_n]
foreach {net x ends} $links {
    set ys_on {}
    foreach end $ends {
        switch -glob $end {
            gate_* {
                set y [dict get $gate_tracks [string range $end 5 end]]
                dict lappend span $end $x
            }
            bar_* { set y [dict get $bar_y [string range $end 4 end]] }
            default {
                set y [dict get $tracks $end]
                dict lappend span $end $x
            }
        }
        via via2 $x $y 0.4
        lappend ys_on $y
    }
    if {$net in {en pbias}} {
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {[lindex $ys_on 0] + 0.3}]
    } elseif {[llength $ys_on] == 2} {
        rect metal3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys_on] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys_on] + 0.3}]
    }
}

foreach net [dict keys $tracks] {
    set xs_on [dict get $span $net]
    set yt [dict get $tracks $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs_on] - 0.3}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_on] + 0.3}] [expr {$yt + 0.2}]
}
foreach net [dict keys $gate_tracks] {
    set xs_on [dict get $span gate_$net]
    set yt [dict get $gate_tracks $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs_on] - 0.3}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}$xs_on] + 0.3}] [expr {$yt + 0.2}]
}

# pfet well, its tap ring on vdd and the spine's landing
set well {21.0 1.4 33.0 12.5}
lassign $well wx1 wy1 wx2 wy2
rect nwell [expr {$wx1 - 0.33}] [expr {$wy1 - 0.33}] [expr {$wx2 + 0.33}] [expr {$wy2 + 0.33}]
tapring $wx1 $wy1 $wx2 $wy2 0.6 mvnsd mvnsc
lassign [dict get $columns vdd] x1 x2
set spine_x [expr {($x1 + $x2) / 2.0}]
via via1 $spine_x [expr {$wy2 - 0.3}] 0.26
via metal2 $spine_x [expr {$wy2 - 0.3}] 0.5
via via2 $spine_x [expr {$wy2 - 0.3}] 0.4

# Substrate ring on vss

tapring 0 0 $cell_x2 $cell_y2 0.6 mvpsd mvpsc

# Ports

lassign [dict get $columns vdd] x1 x2
port_label vdd metal3 $x1 [expr {$cell_y2 - 0.6}] $x2 $cell_y2 1
port_label vss metal1 10.0 [expr {$cell_y2 - 0.6}] 11.0 $cell_y2 2
port_label in_p metal2 0 [expr {$in_p_y - 0.2}] 1.0 [expr {$in_p_y + 0.2}] 3
port_label in_n metal2 0 [expr {$in_n_y - 0.2}] 1.0 [expr {$in_n_y + 0.2}] 4
port_label out_p metal3 [expr {$cell_x2 - 1.0}] [lindex $out_p_exit 0] $cell_x2 [lindex $out_p_exit 1] 5
port_label out_n metal3 [expr {$cell_x2 - 1.0}] [lindex $out_n_exit 0] $cell_x2 [lindex $out_n_exit 1] 6
port_label pbias metal3 [expr {$pbias_x - 0.3}] 0 [expr {$pbias_x + 0.3}] 0.6 7
port_label en metal3 [expr {$en_x - 0.3}] 0 [expr {$en_x + 0.3}] 0.6 8

foreach net {source_gate_p source_gate_n en_b} {
    set yt [dict get $tracks $net]
    set x [lindex [dict get $span $net] 0]
    net_label $net metal2 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}

finish_cell hortrack_output_buffer
