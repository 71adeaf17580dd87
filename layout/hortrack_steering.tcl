# hortrack_steering: tail mirrors, steering pairs and hold pull-downs of both halves, drawn in Magic

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell hortrack_steering

# via1 on a metal1 line no wider than the via, whose metal1 must still
# reach 0.03 um past it along the line (via.5a)
proc via1_on {x y direction} {
    via via1 $x $y 0.26
    if {$direction eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# via1, metal2 pad and via2 on a metal1 line, for a metal3 route
proc stack {x y direction} {
    via1_on $x $y $direction
    via metal2 $x $y 0.4
    via via2 $x $y 0.4
}

# via1 column along a vertical metal1 strip
proc strap {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# a quarter turn clockwise keeps the lower left, and the gates then run east to west
proc place_turned {generator name parameters x y} {
    place $generator $name $parameters $x $y
    select cell $name
    clockwise 90
    select clear
}

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

# substrate ring on vss
set ring_x2 85.0
set ring_y2 68.4

# Common-centroid row

# The ten W=100 L=1.5 devices of both halves are split into two fingers
# of W=50. Reading west to east (p and n halves):
#   Dp Tp Tp Tn Tn Tp Tp Tn Tn Dn | Dn Tn Tn Tp Tp Tn Tn Tp Tp Dp
# so each device's two fingers mirror about the middle, and every device,
# and each half's diode and tails, have the same centroid. Fingers that
# meet at a drain belong to one net. The row is broken in the middle for a
# substrate tap, because a 50 um finger is otherwise more than 15 um from
# any tap (LU.2), and every diode finger has a dummy beyond its break.
set row_y 5.0
set pitch 1.79
set row_unit {w 50 l 1.5 guard 0 botc 0}
set half_x {5.58 30.47}
set dummy_x {3.0 24.27 27.89 49.16}
place $nfet MROWW [concat $row_unit {nf 10}] [lindex $half_x 0] $row_y
place $nfet MROWE [concat $row_unit {nf 10}] [lindex $half_x 1] $row_y
foreach x $dummy_x index {1 2 3 4} {
    place $nfet MDUM$index [concat $row_unit {nf 1}] $x $row_y
}

# columns 0 to 21 and fingers 0 to 19 across both halves of the row
proc column_x {j} {
    set half [expr {$j > 10}]
    return [expr {[lindex $::half_x $half] + 0.145 + $::pitch * ($j - 11 * $half)}]
}
proc finger_x {k} {
    set half [expr {$k > 9}]
    return [expr {[lindex $::half_x $half] + 1.04 + $::pitch * ($k - 10 * $half)}]
}
set p_fingers {0 1 2 5 6 13 14 17 18 19}
set n_fingers {3 4 7 8 9 10 11 12 15 16}
set vss_columns {1 3 5 7 9 12 14 16 18 20}
set tail_p_columns {2 6 15 19}
set tail_n_columns {4 8 13 17}
set diode_p_columns {0 21}
set diode_n_columns {10 11}

# substrate taps: in the row's break, east of the row and east of the mirrors
proc tapstrip {x1 y1 x2 y2 diffusion contact} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
set tap_x {26.82 51.7 60.75}
foreach x $tap_x {
    tapstrip $x [expr {$row_y + 0.13}] [expr {$x + 0.6}] [expr {$row_y + 50.13}] mvpsd mvpsc
}

# vss sheet over the row, with the substrate ring on its west end
set sheet_y {7.0 38.0}
rect metal2 0.05 [lindex $sheet_y 0] 66.0 [lindex $sheet_y 1]
for {set y 8.0} {$y < 37.5} {set y [expr {$y + 2.0}]} {
    via via1 0.3 $y 0.26
}
foreach x $tap_x {
    strap [expr {$x + 0.3}] 7.2 37.8
}

# sources
foreach j $vss_columns {
    strap [column_x $j] 7.2 37.8
}

# dummies: every terminal on vss
foreach x $dummy_x {
    strap [expr {$x + 0.145}] 7.2 37.8
    strap [expr {$x + 1.935}] 7.2 37.8
    rect metal1 [expr {$x + 0.03}] [expr {$row_y + 50.0}] [expr {$x + 2.05}] [expr {$row_y + 50.52}]
}

# tails
set tail_n_y {43.0 45.0}
set tail_p_y {45.6 47.6}
rect metal2 [expr {[column_x 4] - 0.3}] [lindex $tail_n_y 0] [expr {[column_x 17] + 0.3}] [lindex $tail_n_y 1]
rect metal2 [expr {[column_x 2] - 0.3}] [lindex $tail_p_y 0] [expr {[column_x 19] + 0.3}] [lindex $tail_p_y 1]
foreach j $tail_n_columns {
    strap [column_x $j] [expr {[lindex $tail_n_y 0] + 0.2}] [expr {[lindex $tail_n_y 1] - 0.2}]
}
foreach j $tail_p_columns {
    strap [column_x $j] [expr {[lindex $tail_p_y 0] + 0.2}] [expr {[lindex $tail_p_y 1] - 0.2}]
}

# diodes: the p gates and drains on one bus over the gate contacts, the n
# gates on stubs up to a second bus, and the n drains beside the break
# through metal3
set diode_p_y {54.55 55.7}
set diode_n_y {56.3 57.2}
foreach k $p_fingers {
    via1_on [finger_x $k] [expr {$row_y + 50.405}] h
}
foreach j $diode_p_columns {
    via1_on [column_x $j] [expr {$row_y + 49.78}] v
}
foreach k $n_fingers {
    set x [finger_x $k]
    rect metal1 [expr {$x - 0.13}] [expr {$row_y + 50.29}] [expr {$x + 0.13}] [lindex $diode_n_y 1]
    via via1 $x 56.75 0.26
}
rect metal2 [expr {[column_x 10] - 0.3}] 48.2 [expr {[column_x 11] + 0.3}] 50.6
foreach j $diode_n_columns {
    strap [column_x $j] 48.4 50.4
}
set x [expr {[lindex $tap_x 0] + 0.3}]
via via2 $x 50.2 0.4
rect metal3 [expr {$x - 0.2}] 50.0 [expr {$x + 0.2}] 56.95
via via2 $x 56.75 0.4

# Hold pull-down mirrors

# both mirrors in one diffusion: vss, pull_p, vss, pull_n, vss
set mirror_x 52.8
place $nfet MQM {w 50 l 1.5 nf 4 guard 0 topc 0} $mirror_x $row_y
proc mirror_column_x {j} { return [expr {$::mirror_x + 0.145 + $::pitch * $j}] }
proc mirror_finger_x {k} { return [expr {$::mirror_x + 1.04 + $::pitch * $k}] }
foreach j {0 2 4} {
    strap [mirror_column_x $j] 7.2 37.8
}

# gates from below: p on the bus at the contacts, n on stubs to a lower bus
set pull_diode_p_y {4.55 5.45}
set pull_diode_n_y {2.3 3.1}
rect metal2 [expr {$mirror_x - 0.2}] [lindex $pull_diode_p_y 0] 73.43 [lindex $pull_diode_p_y 1]
rect metal2 [expr {[mirror_finger_x 2] - 0.4}] [lindex $pull_diode_n_y 0] 78.0 [lindex $pull_diode_n_y 1]
foreach k {0 1} {
    via1_on [mirror_finger_x $k] [expr {$row_y + 0.165}] h
}
foreach k {2 3} {
    set x [mirror_finger_x $k]
    rect metal1 [expr {$x - 0.13}] [lindex $pull_diode_n_y 0] [expr {$x + 0.13}] [expr {$row_y + 0.28}]
    via via1 $x 2.7 0.26
}

# drains west and up to metal3 above the capacitors, clear of the tail buses
set pull_p_y {43.0 45.0}
set pull_n_y {48.4 50.4}
set pull_p_x 43.0
set pull_n_x 40.8
set x [mirror_column_x 1]
strap $x [expr {[lindex $pull_p_y 0] + 0.2}] [expr {[lindex $pull_p_y 1] - 0.2}]
rect metal2 [expr {$pull_p_x - 0.3}] [lindex $pull_p_y 0] [expr {$x + 0.3}] [lindex $pull_p_y 1]
via via2 $pull_p_x 44.0 0.4
set x [mirror_column_x 3]
strap $x [expr {[lindex $pull_n_y 0] + 0.2}] [expr {[lindex $pull_n_y 1] - 0.2}]
rect metal2 [expr {$pull_n_x - 0.3}] [lindex $pull_n_y 0] [expr {$x + 0.3}] [lindex $pull_n_y 1]
via via2 $pull_n_x 49.4 0.4

# Small devices east of the mirrors

# The pull diodes and enable pulls have their source on the west, their
# drain on the east and their gate contact on top, with en_b on a metal1
# line to the east.
set small {w 1 l 0.5 nf 1 guard 0 botc 0}
set pull_diode {w 10 l 1.5 nf 1 guard 0 botc 0}
set en_b_x 67.2
set tap_east [expr {[lindex $tap_x 2] + 0.6}]
rect metal1 $en_b_x 5.9 [expr {$en_b_x + 0.3}] 53.6

# gate to drain on top of a device
proc diode_tie {x y width length} {
    rect metal1 [expr {$x + 0.31}] [expr {$y + $width + 0.29}] [expr {$x + $length + 0.55}] [expr {$y + $width + 0.52}]
    rect metal1 [expr {$x + $length + 0.32}] [expr {$y + $width}] [expr {$x + $length + 0.55}] [expr {$y + $width + 0.52}]
}
# source to the tap strip on the west
proc source_tie {x y} {
    rect metal1 [expr {$::tap_east - 0.1}] [expr {$y + 0.3}] [expr {$x + 0.26}] [expr {$y + 0.9}]
}
# gate contact to the en_b line
proc en_b_tie {x y width} {
    rect metal1 [expr {$x + 0.31}] [expr {$y + $width + 0.29}] [expr {$::en_b_x + 0.3}] [expr {$y + $width + 0.52}]
}

place $nfet MQDP $pull_diode 62.0 6.5
diode_tie 62.0 6.5 10 1.5
source_tie 62.0 6.5
rect metal1 63.805 [lindex $pull_diode_p_y 0] 64.065 6.63
via via1 63.935 4.9 0.26

place $nfet MQDN $pull_diode 64.6 6.5
diode_tie 64.6 6.5 10 1.5
strap 64.745 7.2 16.4
rect metal1 66.405 [lindex $pull_diode_n_y 0] 66.665 6.63
via via1 66.535 2.7 0.26

place $nfet MEQN $small 64.6 18.0
strap 64.745 18.4 18.86
rect metal1 65.42 16.9 65.65 18.2
en_b_tie 64.6 18.0 1

place $nfet MEQP $small 62.0 20.5
source_tie 62.0 20.5
rect metal1 62.82 16.9 63.05 20.7
en_b_tie 62.0 20.5 1

place $nfet MEGN $small 62.0 44.5
source_tie 62.0 44.5
stack 62.935 45.13 v
en_b_tie 62.0 44.5 1

place $nfet MEGP $small 63.6 47.0
source_tie 63.6 47.0
stack 64.535 47.63 v
en_b_tie 63.6 47.0 1

place $nfet MEDN $small 65.2 49.5
source_tie 65.2 49.5
stack 66.135 50.13 v
rect metal3 65.935 49.93 66.335 56.95
via via2 66.135 56.75 0.4
en_b_tie 65.2 49.5 1

place $nfet MEDP $small 62.0 52.0
source_tie 62.0 52.0
via1_on 62.935 52.63 v
rect metal2 62.805 52.47 63.065 [lindex $diode_p_y 1]
en_b_tie 62.0 52.0 1

# enable inverter, en from the south edge
place $nfet MENN $small 68.0 9.0
rect metal1 $en_b_x 9.3 68.26 9.9
rect metal1 68.82 0.3 69.05 9.2
set en_x 69.8
rect metal1 68.31 10.29 [expr {$en_x + 0.3}] 10.52
rect metal1 $en_x 1.0 [expr {$en_x + 0.3}] 12.9
via via1 [expr {$en_x + 0.15}] 1.2 0.26
via via1 [expr {$en_x + 0.15}] 12.65 0.26
rect metal2 [expr {$en_x - 0.05}] 0.0 [expr {$en_x + 0.35}] 1.4
rect metal2 [expr {$en_x - 0.05}] 12.4 79.65 12.9

# en_b from the pfet on metal2 below the sheet
set en_b_y {5.9 6.3}
rect metal2 [expr {$en_b_x - 0.05}] [lindex $en_b_y 0] 79.27 [lindex $en_b_y 1]
via via1 [expr {$en_b_x + 0.15}] 6.1 0.26

# Pfets in one n-well

set pfet_x 72.8
set feed_y 23.0
set pull_feed_y 9.3
place $pfet MB {w 31.25 l 2 nf 2 guard 0 topc 0} $pfet_x $feed_y
place $pfet MQB {w 12.5 l 2 nf 2 guard 0 botc 0} $pfet_x $pull_feed_y
place $pfet MENP {w 2 l 0.5 nf 1 guard 0 botc 0} 78.8 10.0
set pfet_columns [list [expr {$pfet_x + 0.325}] [expr {$pfet_x + 2.615}] [expr {$pfet_x + 4.905}]]
lassign $pfet_columns feed_p_x supply_x feed_n_x

# pbias: both pairs of gate contacts in one metal1 block, down to the south edge
set pbias_x 71.0
rect metal1 [expr {$pfet_x + 0.49}] [expr {$pull_feed_y + 13.015}] [expr {$pfet_x + 4.74}] [expr {$feed_y + 0.295}]
rect metal1 $pbias_x 22.4 [expr {$pfet_x + 0.6}] 23.2
rect metal1 $pbias_x 1.0 [expr {$pbias_x + 0.3}] 23.2
via via1 [expr {$pbias_x + 0.15}] 1.2 0.26
rect metal2 [expr {$pbias_x - 0.05}] 0.0 [expr {$pbias_x + 0.35}] 1.4

# drains
via1_on $feed_p_x 54.75 v
rect metal1 [expr {$feed_n_x - 0.13}] 54.7 [expr {$feed_n_x + 0.13}] [lindex $diode_n_y 1]
via via1 $feed_n_x 56.75 0.26
rect metal1 [expr {$feed_p_x - 0.13}] [lindex $pull_diode_p_y 0] [expr {$feed_p_x + 0.13}] 9.7
via via1 $feed_p_x 4.9 0.26
rect metal1 [expr {$feed_n_x - 0.13}] [lindex $pull_diode_n_y 0] [expr {$feed_n_x + 0.13}] 9.7
via via1 $feed_n_x 2.7 0.26

# MENP: en_b drain down to its metal2, source to the n-tap
rect metal1 78.995 [lindex $en_b_y 0] 79.255 10.4
via via1 79.125 6.1 0.26
via1_on 79.52 12.63 h

# n-well, its tap strip and vdd
set ntap_x 80.8
rect nwell 71.9 8.6 82.2 55.5
tapstrip $ntap_x 9.2 [expr {$ntap_x + 0.6}] 55.0 mvnsd mvnsc
rect metal1 79.8 10.6 [expr {$ntap_x + 0.1}] 11.2
strap $supply_x 30.0 48.0
strap $supply_x 13.4 20.0
rect metal2 [expr {$supply_x - 0.2}] 38.0 [expr {$ntap_x + 0.6}] 40.0
rect metal2 [expr {$supply_x - 0.2}] 30.0 [expr {$supply_x + 0.2}] 48.0
rect metal2 [expr {$supply_x - 0.2}] 14.0 [expr {$ntap_x + 0.6}] 16.0
rect metal2 [expr {$supply_x - 0.2}] 13.4 [expr {$supply_x + 0.2}] 20.0
strap [expr {$ntap_x + 0.3}] 14.2 15.8
strap [expr {$ntap_x + 0.3}] 38.2 39.8
set vdd_y {26.0 26.6}
rect metal2 $ntap_x [lindex $vdd_y 0] $ring_x2 [lindex $vdd_y 1]
strap [expr {$ntap_x + 0.3}] [lindex $vdd_y 0] [lindex $vdd_y 1]

# Diode buses to the feeds

rect metal2 [expr {[column_x 0] - 0.3}] [lindex $diode_p_y 0] [expr {$feed_p_x + 0.3}] [lindex $diode_p_y 1]
rect metal2 [expr {[finger_x 3] - 0.3}] [lindex $diode_n_y 0] [expr {$feed_n_x + 0.3}] [lindex $diode_n_y 1]

# Diode ports

# metal3 from the diode buses up to the north edge
set diode_p_x 38.0
set diode_n_x 46.0
set y [expr {([lindex $diode_p_y 0] + [lindex $diode_p_y 1]) / 2.0}]
via via2 $diode_p_x $y 0.4
rect metal3 [expr {$diode_p_x - 0.2}] $y [expr {$diode_p_x + 0.2}] $ring_y2
via via2 $diode_n_x 56.75 0.4
rect metal3 [expr {$diode_n_x - 0.2}] 56.75 [expr {$diode_n_x + 0.2}] $ring_y2

# Steering pairs and pull switches

# Turned so that the W=64 and W=34 fingers run east to west, the gate
# contacts at the west end. The two halves mirror about a substrate tap, so
# that each hold node has vss beside it and each gate node its own pull
# switch: pull_p, gate_p | gate_p, tail_p, hold_p | tap | hold_n, tail_n,
# gate_n | gate_n, pull_n from south to north. A steering pair shares its
# tail row, and its track-side gate lies between the tail and the hold row.
set steer_x 7.0
set switch_x 9.5
set switch_p_y 58.0
set steer_p_y 60.0
set steer_n_y 63.4
set switch_n_y 66.2
place_turned $nfet MSQP {w 34 l 0.5 nf 1 guard 0 topc 0} $switch_x $switch_p_y
place_turned $nfet MSP {w 64 l 0.5 nf 2 guard 0 topc 0} $steer_x $steer_p_y
place_turned $nfet MSN {w 64 l 0.5 nf 2 guard 0 topc 0} $steer_x $steer_n_y
place_turned $nfet MSQN {w 34 l 0.5 nf 1 guard 0 topc 0} $switch_x $switch_n_y
tapstrip 0.3 62.32 72.0 62.92 mvpsd mvpsc

# rows of a turned device from its base, and its gate contacts
proc row_y {base row} { return [expr {$base + 0.145 + 0.79 * $row}] }
proc gate_y {base finger} { return [expr {$base + 0.54 + 0.79 * $finger}] }

# tails down to their buses
set tail_p_x 14.0
set tail_n_x 20.0
via via2 $tail_p_x [expr {([lindex $tail_p_y 0] + [lindex $tail_p_y 1]) / 2.0}] 0.4
rect metal3 [expr {$tail_p_x - 0.2}] 46.4 [expr {$tail_p_x + 0.2}] [expr {[row_y $steer_p_y 1] + 0.2}]
stack $tail_p_x [row_y $steer_p_y 1] h
via via2 $tail_n_x [expr {([lindex $tail_n_y 0] + [lindex $tail_n_y 1]) / 2.0}] 0.4
rect metal3 [expr {$tail_n_x - 0.2}] 43.8 [expr {$tail_n_x + 0.2}] [expr {[row_y $steer_n_y 1] + 0.2}]
stack $tail_n_x [row_y $steer_n_y 1] h

# pull switch sources down to the mirrors
rect metal3 [expr {$pull_p_x - 0.2}] 43.8 [expr {$pull_p_x + 0.2}] [expr {[row_y $switch_p_y 0] + 0.2}]
stack $pull_p_x [row_y $switch_p_y 0] h
rect metal3 [expr {$pull_n_x - 0.2}] 49.2 [expr {$pull_n_x + 0.2}] [expr {[row_y $switch_n_y 1] + 0.2}]
stack $pull_n_x [row_y $switch_n_y 1] h

# hold and gate nodes north, the gate pulls joining from below
set hold_p_x 26.0
set hold_n_x 68.0
set gate_p_x 64.535
set gate_n_x 62.935
stack $hold_p_x [row_y $steer_p_y 2] h
rect metal3 [expr {$hold_p_x - 0.2}] [expr {[row_y $steer_p_y 2] - 0.2}] [expr {$hold_p_x + 0.2}] $ring_y2
stack $hold_n_x [row_y $steer_n_y 0] h
rect metal3 [expr {$hold_n_x - 0.2}] [expr {[row_y $steer_n_y 0] - 0.2}] [expr {$hold_n_x + 0.2}] $ring_y2
stack $gate_p_x [row_y $steer_p_y 0] h
rect metal3 [expr {$gate_p_x - 0.2}] 47.43 [expr {$gate_p_x + 0.2}] $ring_y2
stack $gate_n_x [row_y $steer_n_y 2] h
rect metal3 [expr {$gate_n_x - 0.2}] 44.93 [expr {$gate_n_x + 0.2}] $ring_y2

# switch drains onto the gate rows in metal1
rect metal1 30.0 [expr {[row_y $switch_p_y 1] - 0.115}] 30.4 [expr {[row_y $steer_p_y 0] + 0.115}]
rect metal1 30.0 [expr {[row_y $steer_n_y 2] - 0.115}] 30.4 [expr {[row_y $switch_n_y 0] + 0.115}]

# gates from the west on metal3: hold beside the contacts, track further out
set hold_x 4.8
set track_x 2.8
set gate_x [expr {$steer_x + 0.165}]
set switch_gate_x [expr {$switch_x + 0.165}]
proc gate_tie {x y line_x} {
    via1_on $x $y v
    rect metal2 [expr {$line_x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via metal2 $line_x $y 0.4
    via via2 $line_x $y 0.4
}
set hold_pads [list [list $switch_gate_x [gate_y $switch_p_y 0]] [list $gate_x [gate_y $steer_p_y 0]] \
    [list $gate_x [gate_y $steer_n_y 1]] [list $switch_gate_x [gate_y $switch_n_y 0]]]
foreach pad $hold_pads {
    gate_tie {*}$pad $hold_x
}
gate_tie $gate_x [gate_y $steer_p_y 1] $track_x
gate_tie $gate_x [gate_y $steer_n_y 0] $track_x
set hold_y [list [expr {[gate_y $switch_p_y 0] - 0.2}] [expr {[gate_y $switch_p_y 0] + 0.2}]]
set track_y {62.4 62.8}
rect metal3 [expr {$hold_x - 0.2}] [lindex $hold_y 0] [expr {$hold_x + 0.2}] [expr {[gate_y $switch_n_y 0] + 0.2}]
rect metal3 0.0 [lindex $hold_y 0] [expr {$hold_x + 0.2}] [lindex $hold_y 1]
rect metal3 [expr {$track_x - 0.2}] [expr {[gate_y $steer_p_y 1] - 0.2}] [expr {$track_x + 0.2}] [expr {[gate_y $steer_n_y 0] + 0.2}]
rect metal3 0.0 [lindex $track_y 0] [expr {$track_x + 0.2}] [lindex $track_y 1]

# Substrate ring on vss

tapring 0.0 0.0 $ring_x2 $ring_y2 0.6 mvpsd mvpsc

# Ports and probed nets

port_label vdd metal2 [expr {$ring_x2 - 1.0}] [lindex $vdd_y 0] $ring_x2 [lindex $vdd_y 1] 1
port_label vss metal1 40.0 [expr {$ring_y2 - 0.6}] 41.0 $ring_y2 2
port_label pbias metal2 [expr {$pbias_x - 0.05}] 0.0 [expr {$pbias_x + 0.35}] 0.6 3
port_label track metal3 0.0 [lindex $track_y 0] 0.6 [lindex $track_y 1] 4
port_label hold metal3 0.0 [lindex $hold_y 0] 0.6 [lindex $hold_y 1] 5
port_label en metal2 [expr {$en_x - 0.05}] 0.0 [expr {$en_x + 0.35}] 0.6 6
set index 7
foreach {net x} [list gate_p $gate_p_x gate_n $gate_n_x hold_p $hold_p_x hold_n $hold_n_x diode_p $diode_p_x diode_n $diode_n_x] {
    port_label $net metal3 [expr {$x - 0.2}] [expr {$ring_y2 - 0.6}] [expr {$x + 0.2}] $ring_y2 $index
    incr index
}
net_label tail_p metal2 10.0 [lindex $tail_p_y 0] 11.0 [lindex $tail_p_y 1]
net_label tail_n metal2 14.0 [lindex $tail_n_y 0] 15.0 [lindex $tail_n_y 1]
net_label pull_p metal2 [expr {$pull_p_x + 1.0}] [lindex $pull_p_y 0] [expr {$pull_p_x + 2.0}] [lindex $pull_p_y 1]
net_label pull_n metal2 [expr {$pull_n_x + 1.0}] [lindex $pull_n_y 0] [expr {$pull_n_x + 2.0}] [lindex $pull_n_y 1]
net_label en_b metal1 $en_b_x 30.0 [expr {$en_b_x + 0.3}] 31.0

finish_cell hortrack_steering
