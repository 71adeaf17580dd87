# hortrack_input_buffer: follower pair, current sources and mute switches, drawn in Magic

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell hortrack_input_buffer

# via1 along a source or drain stripe, which is then its own metal2 strap
proc strap {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 to metal3 on one point, the metal1 long enough for via.5a
proc stack {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y 0.3
    via via2 $x $y 0.4
}

# The generator's fixed box is the guard ring's centre line, so a device
# centred on (x, y) is placed at its half size below and to the left.
proc pfet {name parameters half x y} {
    lassign $half half_x half_y
    place sky130_fd_pr__pfet_g5v0d10v5 $name $parameters [expr {$x - $half_x}] [expr {$y - $half_y}]
}

# Cell outline and buses

# the row is centred on y = 0, the substrate ring on vss around it
set ring_x1 -4.2
set ring_x2 33.7
set ring_y1 -28.1
set ring_y2 28.1
set ring_width 0.6

# horizontal metal3 buses over the row, mirrored about its centre line
set vdd_y 0.0
set out_p_y 5.0
set out_n_y -5.0
set vss_y {10.0 -10.0}
set supply_p_y 15.0
set supply_n_y -15.0
set bus_half 0.3

# Gate buses above and below the followers, joined on the west side. The
# in_n join is the outer one, beside the substrate ring, to make up for the
# longer in_p buses, so both inputs see about the same capacitance to vss.
set in_p_y 23.4
set in_n_y 22.2
set in_p_x -2.3
set in_n_x -3.0

proc bus {x1 x2 y} {
    rect metal3 $x1 [expr {$y - $::bus_half}] $x2 [expr {$y + $::bus_half}]
}

# Followers

# One finger of W = 40 um each, p n n p along x so both halves share a
# centroid. Each finger's n-well is its own source, so each p finger sits in
# an island of its own, 2 um (nwell.8) from the n pair's joined island. The
# sources face outwards in each half's two fingers, and the guard ring's
# metal1 column is on the source side only.
# Finger geometry from the generator, about the device's centre: source and
# drain stripes 0.395 um either side, the guard ring's metal1 column 0.95 to
# 1.18 um out, gate pads 20.205 to 20.435 um above and below.
set follower_half {1.065 21.01}
set follower_x {-0.5 4.6 7.68 12.78}
set follower_names {MFP1 MFN1 MFN2 MFP2}
set follower_halves {p n n p}
set follower_sides {-1 -1 1 1}

foreach xc $follower_x name $follower_names side $follower_sides {
    set guard [expr {$side < 0 ? "viagl 100 viagr 0" : "viagl 0 viagr 100"}]
    pfet $name [list w 40 l 0.5 nf 1 guard 1 {*}$guard] $follower_half $xc 0.0
}

foreach xc $follower_x half $follower_halves side $follower_sides {
    set drain_x [expr {$xc - $side * 0.395}]
    set out_y [expr {$half eq "p" ? $out_p_y : $out_n_y}]
    set in_y [expr {$half eq "p" ? $in_p_y : $in_n_y}]

    # source and guard ring joined on metal1, out to the half's bus
    rect metal1 [expr {$xc + $side * 0.28}] -19.9 [expr {$xc + $side * 1.18}] 19.9
    stack [expr {$xc + $side * 0.73}] $out_y

    # drain to both vss buses
    strap $drain_x -19.9 19.9
    foreach y $vss_y {
        via via2 $drain_x $y 0.4
    }

    # gate contacted at both ends, each up or down to its own bus
    foreach sign {1 -1} {
        rect metal1 [expr {$xc - 0.23}] [expr {$sign * 20.205}] [expr {$xc + 0.23}] [expr {$sign * 20.7}]
        via via1 $xc [expr {$sign * 20.5}] 0.3
        rect metal2 [expr {$xc - 0.15}] [expr {$sign * 20.3}] [expr {$xc + 0.15}] [expr {$sign * $in_y}]
        via via2 $xc [expr {$sign * $in_y}] 0.4
    }
}

# gate buses and their joins on the west side
foreach {x y x2} [list $in_p_x $in_p_y [expr {[lindex $follower_x 3] + 0.2}] $in_n_x $in_n_y [expr {[lindex $follower_x 2] + 0.2}]] {
    bus $ring_x1 $x2 $y
    bus [expr {$x - 0.2}] $x2 -$y
    rect metal2 [expr {$x - 0.2}] [expr {-$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y 0.4
    via via2 $x -$y 0.4
}

# Current sources and mute switches

# Two nf = 2 current sources whose guard rings overlap in the middle, gates
# p n and n p. Each finger has a drain strip of its own at the outside of its
# device and the vdd source in the middle, so both halves carry the same
# drain junction. Each half's mute pair is one two-finger device, its middle
# diffusion the shared supply node, with mute on the out side and mute_b on
# the vss side.
set current_source_half {2.96 26.01}
set current_sources {
    MSA 19.775 p n
    MSB 25.695 n p
}
set current_source_left [expr {[lindex $current_sources 1] - 2.96}]
set current_source_right [expr {[lindex $current_sources 5] + 2.96}]

set drain_lines [dict create p {} n {}]
set source_lines {}
set guard_columns $current_source_right
foreach {name x left right} $current_sources {
    pfet $name {w 50 l 2 nf 2 guard 1 viagl 100 viagr 100} $current_source_half $x 0.0
    dict lappend drain_lines $left [expr {$x - 2.29}]
    dict lappend drain_lines $right [expr {$x + 2.29}]
    lappend source_lines $x
    lappend guard_columns [expr {$x - 2.96}]
}

set switch_half {1.46 11.01}
set switch_x 30.685
set switch_y 11.5
pfet MMP {w 20 l 0.5 nf 2 guard 1 viagl 100 viagr 0} $switch_half $switch_x $switch_y
pfet MMN {w 20 l 0.5 nf 2 guard 1 viagl 100 viagr 0} $switch_half $switch_x -$switch_y

# one n-well on vdd over the current sources and both switches
rect nwell [expr {$current_source_left - 0.475}] -26.485 [expr {$switch_x + 1.935}] 26.485

# current source stripes to their buses
foreach half {p n} y [list $supply_p_y $supply_n_y] {
    foreach x [dict get $drain_lines $half] {
        strap $x -24.85 24.85
        via via2 $x $y 0.4
    }
}

# Every guard column carries a vdd strap as well, so that each drain strap
# has vdd metal2 on both sides. Without them the p drains at the block's
# edges couple to the followers and the switches, and supply_p ends up with
# 3.5 fF more wiring than supply_n.
foreach x [concat $source_lines $guard_columns] {
    strap $x -24.85 24.85
    via via2 $x $vdd_y 0.4
}

# pbias on a bar under each device's gates, the two joined on metal2 across
# the shared guard column
foreach x $source_lines {
    rect metal1 [expr {$x - 2.125}] -25.7 [expr {$x + 2.125}] -25.205
    via via1 $x -25.45 0.3
}
rect metal2 [expr {$current_source_left + 0.835}] -25.7 [expr {$current_source_right - 0.835}] -25.2

# switch stripes: out, supply, vss
foreach sign {1 -1} out_y [list $out_p_y $out_n_y] supply_y [list $supply_p_y $supply_n_y] vss $vss_y {
    set yc [expr {$sign * $switch_y}]
    set y1 [expr {$yc - 9.85}]
    set y2 [expr {$yc + 9.85}]
    strap [expr {$switch_x - 0.79}] $y1 $y2
    strap $switch_x $y1 $y2
    strap [expr {$switch_x + 0.79}] $y1 $y2
    via via2 [expr {$switch_x - 0.79}] $out_y 0.4
    via via2 $switch_x $supply_y 0.4
    via via2 [expr {$switch_x + 0.79}] $vss 0.4
}

# mute and mute_b gates of both switches joined across the guard rings
foreach dx {-0.395 0.395} {
    rect metal1 [expr {$switch_x + $dx - 0.23}] -1.295 [expr {$switch_x + $dx + 0.23}] 1.295
}

# switch guard rings to vdd through the sources' right column
rect metal1 [expr {$current_source_right - 0.115}] -22.4 [expr {$switch_x - 1.345}] 22.4

# Buses

bus [expr {[lindex $follower_x 0] - 0.93}] $ring_x2 $out_p_y
bus [expr {[lindex $follower_x 1] - 0.93}] $ring_x2 $out_n_y
bus [expr {$current_source_left - 0.2}] $ring_x2 $vdd_y

# both supply buses start at the outer drains, so that each crosses the
# same straps
foreach y [list $supply_p_y $supply_n_y] {
    bus [expr {$current_source_left + 0.47}] [expr {$switch_x + 0.2}] $y
}
foreach y $vss_y {
    bus $ring_x1 $ring_x2 $y
    stack [expr {$ring_x1 + $ring_width / 2.0}] $y
    stack [expr {$ring_x2 - $ring_width / 2.0}] $y
}

# Substrate ring on vss

tapring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width mvpsd mvpsc

# South pins

set pin_bottom $ring_y1
set pin_top [expr {$ring_y1 + 1.0}]
set stub_y -25.3

# pbias from the gate bars' metal2 join
set pbias_x 22.6
rect metal2 [expr {$pbias_x - 0.15}] -26.9 [expr {$pbias_x + 0.15}] -25.25
via via2 $pbias_x -26.9 0.4
rect metal3 [expr {$pbias_x - 0.3}] $pin_bottom [expr {$pbias_x + 0.3}] -26.7

# mute and mute_b from the lower switch's gates, spread apart below the ends
# of the current source straps
set mute_x 28.3
set mute_b_x 31.9
foreach dx {-0.395 0.395} pin_x [list $mute_x $mute_b_x] {
    set x [expr {$switch_x + $dx}]
    rect metal1 [expr {$x - 0.23}] -22.2 [expr {$x + 0.23}] -21.705
    via via1 $x -21.95 0.3
    rect metal2 [expr {$x - 0.15}] $stub_y [expr {$x + 0.15}] -21.75
    via via2 $x $stub_y 0.4
    rect metal3 [expr {min($x - 0.2, $pin_x - 0.3)}] [expr {$stub_y - 0.3}] [expr {max($x + 0.2, $pin_x + 0.3)}] [expr {$stub_y + 0.3}]
    rect metal3 [expr {$pin_x - 0.3}] $pin_bottom [expr {$pin_x + 0.3}] $stub_y
}

# Ports and net labels

set west $ring_x1
set east $ring_x2
port_label vdd metal3 [expr {$east - 1.0}] [expr {$vdd_y - $bus_half}] $east [expr {$vdd_y + $bus_half}] 1
port_label vss metal1 14.0 [expr {$ring_y2 - $ring_width}] 15.0 $ring_y2 2
port_label in_p metal3 $west [expr {$in_p_y - $bus_half}] [expr {$west + 1.0}] [expr {$in_p_y + $bus_half}] 3
port_label in_n metal3 $west [expr {$in_n_y - $bus_half}] [expr {$west + 1.0}] [expr {$in_n_y + $bus_half}] 4
port_label out_p metal3 [expr {$east - 1.0}] [expr {$out_p_y - $bus_half}] $east [expr {$out_p_y + $bus_half}] 5
port_label out_n metal3 [expr {$east - 1.0}] [expr {$out_n_y - $bus_half}] $east [expr {$out_n_y + $bus_half}] 6
port_label pbias metal3 [expr {$pbias_x - 0.3}] $pin_bottom [expr {$pbias_x + 0.3}] $pin_top 7
port_label mute metal3 [expr {$mute_x - 0.3}] $pin_bottom [expr {$mute_x + 0.3}] $pin_top 8
port_label mute_b metal3 [expr {$mute_b_x - 0.3}] $pin_bottom [expr {$mute_b_x + 0.3}] $pin_top 9

box [um 26.0] [um [expr {$supply_p_y - $bus_half}]] [um 27.0] [um [expr {$supply_p_y + $bus_half}]]
label supply_p c metal3
box [um 26.0] [um [expr {$supply_n_y - $bus_half}]] [um 27.0] [um [expr {$supply_n_y + $bus_half}]]
label supply_n c metal3

finish_cell hortrack_input_buffer
