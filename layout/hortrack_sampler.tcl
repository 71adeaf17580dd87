# hortrack_sampler: follower quad in deep n-well above the MIM array, drawn in Magic

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell hortrack_sampler

# substrate ring on vss around the deep n-well and the array
set ring_x1 -14.0
set ring_x2 112.0
set ring_y1 -80.8
set ring_y2 34.0

# Followers

# W = 33.5 um and L = 1 um per follower as in the schematic. Four fingers keep
# each p-well island near square and small, since its junction to the deep
# n-well loads the hold node. The generator snaps the finger to 8.38 um.
set follower {w 8.375 l 1 nf 4 guard 1 viagb 100 topc 1 botc 1}
set island_x {34.875 44.025 53.175 62.325}

# the generator's p-well around each device is the island
set island_half_x 3.575
set island_half_y 5.48
set yf 20.0
set names {MFP1 MFN1 MFN2 MFP2}
set halves {p n n p}

foreach xc $island_x name $names {
    place sky130_fd_pr__nfet_g5v0d10v5 $name $follower [expr {$xc - 3.25}] [expr {$yf - 5.155}]
}

# deep n-well, its n-well ring and the n-well strips between islands
set well_x1 [expr {[lindex $island_x 0] - $island_half_x}]
set well_x2 [expr {[lindex $island_x 3] + $island_half_x}]
set well_y1 [expr {$yf - $island_half_y}]
set well_y2 [expr {$yf + $island_half_y}]
rect dnwell [expr {$well_x1 - 2.6}] [expr {$well_y1 - 2.6}] [expr {$well_x2 + 2.6}] [expr {$well_y2 + 2.6}]
rect nwell [expr {$well_x1 - 3.0}] [expr {$well_y1 - 3.0}] [expr {$well_x2 + 3.0}] [expr {$well_y2 + 3.0}]
foreach xc $island_x {
    clear nwell [expr {$xc - $island_half_x}] $well_y1 [expr {$xc + $island_half_x}] $well_y2
}
tapring [expr {$well_x1 - 1.6}] [expr {$well_y1 - 1.6}] [expr {$well_x2 + 1.6}] [expr {$well_y2 + 1.6}] 0.6 mvnsd mvnsc

# buses: holds below the islands, supply and gates above
set hold_p_y {9.4 10.0}
set hold_n_y {12.0 12.6}
set vdd_y {26.48 27.28}
set gate_p_y {28.4 29.0}
set gate_n_y {29.8 30.4}
set left_x -10.0
set right_x 108.0
rect metal3 $left_x [lindex $hold_p_y 0] 65.2 [lindex $hold_p_y 1]
rect metal3 41.2 [lindex $hold_n_y 0] $right_x [lindex $hold_n_y 1]
rect metal3 29.5 [lindex $vdd_y 0] 67.7 [lindex $vdd_y 1]
rect metal3 31.0 [lindex $gate_p_y 0] 66.2 [lindex $gate_p_y 1]
rect metal3 31.0 [lindex $gate_n_y 0] 66.2 [lindex $gate_n_y 1]

# fingers: sources out at the bottom, drains at the top, gate bar between drains
foreach xc $island_x half $halves {
    set hold_y [expr {$half eq "p" ? $hold_p_y : $hold_n_y}]
    set gate_y [expr {$half eq "p" ? $gate_p_y : $gate_n_y}]
    foreach dx {-2.58 0 2.58} {
        set x [expr {$xc + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$yf - 4.0}] [expr {$x + 0.13}] [expr {$yf + 4.0}]
        rect metal2 [expr {$x - 0.13}] [lindex $hold_y 0] [expr {$x + 0.13}] [expr {$yf + 4.0}]
        via via2 $x [expr {([lindex $hold_y 0] + [lindex $hold_y 1]) / 2.0}] 0.4
    }
    foreach dx {-1.29 1.29} {
        set x [expr {$xc + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$yf - 4.0}] [expr {$x + 0.13}] [expr {$yf + 4.0}]
        rect metal2 [expr {$x - 0.13}] [expr {$yf - 4.0}] [expr {$x + 0.13}] [lindex $vdd_y 1]
        via via2 $x [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2.0}] 0.4
    }
    rect metal1 [expr {$xc - 2.415}] [expr {$yf + 4.35}] [expr {$xc + 2.415}] [expr {$yf + 4.9}]
    rect metal1 [expr {$xc - 2.415}] [expr {$yf - 4.58}] [expr {$xc + 2.415}] [expr {$yf - 4.35}]
    via via1 $xc [expr {$yf + 4.62}] 0.3
    rect metal2 [expr {$xc - 0.2}] [expr {$yf + 4.47}] [expr {$xc + 0.2}] [lindex $gate_y 1]
    via via2 $xc [expr {([lindex $gate_y 0] + [lindex $gate_y 1]) / 2.0}] 0.4
}

# island taps on their sources, with the via1 just off the tap's mcon row
foreach xc $island_x {
    foreach dx {-2.58 0 2.58} {
        set x [expr {$xc + $dx}]
        rect metal1 [expr {$x - 0.2}] [expr {$yf - 5.85}] [expr {$x + 0.2}] [expr {$yf - 5.1}]
        via via1 $x [expr {$yf - 5.55}] 0.3
    }
}

# n-well ring to vdd between the islands
foreach x [list [expr {$well_x1 - 1.3}] 39.45 48.6 57.75 [expr {$well_x2 + 1.3}]] {
    set y [expr {$well_y2 + 1.3}]
    via via1 $x $y 0.3
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [lindex $vdd_y 1]
    via via2 $x [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2.0}] 0.4
}

# Capacitor array

# 6 rows of 7 units at equal pitch: C_H columns P N . N P around the C_R
# column in the middle, and a ring of dummies. The 5 um column gap keeps
# capm.11 between the C_R bottom plates and the vss sheet and leaves room
# for the m5 exits of the C_R nets.
# the schematic's unit, 259 fF
set cap_unit {w 11.2 l 11.2}
set pitch_x 16.2
set pitch_y 14.2
set columns 7
set rows 6
set core {
    {D D D D D D D}
    {D P N RP N P D}
    {D P N RN N P D}
    {D P N RN N P D}
    {D P N RP N P D}
    {D D D D D D D}
}
set count [dict create P 0 N 0 RP 0 RN 0 D 0]
set prefix [dict create P CHP N CHN RP CRP RN CRN D CD]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $core $row $column]
        dict incr count $kind
        set name [dict get $prefix $kind][dict get $count $kind]
        set xc [expr {$column * $pitch_x}]
        set yc [expr {-$row * $pitch_y}]
        # C_RN units are mirrored, so their bottom contact faces the left channel
        set shift [expr {$kind eq "RN" ? 7.26 : 5.8}]
        place sky130_fd_pr__cap_mim_m3_1 $name $cap_unit [expr {$xc - $shift}] [expr {$yc - 5.8}]
        if {$kind eq "RN"} {
            select cell $name
            sideways
            select clear
        }
        if {$kind eq "D"} {
            rect metal4 [expr {$xc + 5.3}] [expr {$yc - 2.0}] [expr {$xc + 6.8}] [expr {$yc + 2.0}]
        }
    }
}
set array_x1 -5.8
set array_x2 [expr {6 * $pitch_x + 5.8}]
set array_y1 [expr {-5 * $pitch_y - 5.8}]
set array_y2 5.8

# vss bottom plates: one metal3 sheet with a hole around the C_R column
set rx [expr {3 * $pitch_x}]
rect metal3 $array_x1 $array_y1 [expr {$array_x2 + 1.66}] $array_y2
clear metal3 [expr {$rx - 7.76}] [expr {-4 * $pitch_y - 6.94}] [expr {$rx + 7.76}] [expr {-$pitch_y + 6.94}]

# the two C_RN bottom plates joined across their row gap
rect metal3 [expr {$rx - 7.26}] [expr {-2 * $pitch_y - 5.8}] [expr {$rx + 5.8}] [expr {-3 * $pitch_y + 5.8}]
rect metal4 [expr {$rx - 7.24}] [expr {-2 * $pitch_y - 5.74}] [expr {$rx - 6.76}] [expr {-3 * $pitch_y + 5.74}]

# hold nodes: column straps on metal4 into the channels above and below the core
foreach column {1 5} {
    set xc [expr {$column * $pitch_x}]
    rect metal4 [expr {$xc - 2.0}] [expr {-4 * $pitch_y}] [expr {$xc + 2.0}] -6.35
}
foreach column {2 4} {
    set xc [expr {$column * $pitch_x}]
    rect metal4 [expr {$xc - 2.0}] [expr {-4 * $pitch_y - 7.85}] [expr {$xc + 2.0}] [expr {-$pitch_y}]
}
rect metal4 $left_x -7.85 [expr {5 * $pitch_x + 2.0}] -6.35
rect metal4 [expr {2 * $pitch_x - 2.0}] [expr {-4 * $pitch_y - 7.85}] $right_x [expr {-4 * $pitch_y - 6.35}]
rect metal4 $left_x -7.85 [expr {$left_x + 1.5}] [lindex $hold_p_y 1]
via via3 [expr {$left_x + 0.75}] [expr {([lindex $hold_p_y 0] + [lindex $hold_p_y 1]) / 2.0}] 0.5
rect metal4 [expr {$right_x - 1.5}] [expr {-4 * $pitch_y - 7.85}] $right_x [lindex $hold_n_y 1]
via via3 [expr {$right_x - 0.75}] [expr {([lindex $hold_n_y 0] + [lindex $hold_n_y 1]) / 2.0}] 0.5

# C_R nets leave downwards on metal5 over the core and its two side channels
set exit_y [expr {$ring_y1 - 1.6}]

# the two C_RN top plates joined across their row gap
rect metal4 [expr {$rx - 2.0}] [expr {-2 * $pitch_y - 5.3}] [expr {$rx + 2.0}] [expr {-3 * $pitch_y + 5.3}]
foreach {net x1 x2 rows_on} [list \
        pin_n [expr {$rx - 5.0}] [expr {$rx - 3.0}] {1 4} \
        pin_p [expr {$rx + 3.0}] [expr {$rx + 5.0}] {2 3} \
        diode_n [expr {$rx - 8.48}] [expr {$rx - 6.88}] {2 3} \
        diode_p [expr {$rx + 6.88}] [expr {$rx + 8.48}] {1 4}] {
    set top [expr {-[lindex $rows_on 0] * $pitch_y + 0.8}]
    rect metal5 $x1 $exit_y $x2 $top
    foreach row $rows_on {
        set yc [expr {-$row * $pitch_y}]
        set xv [expr {($x1 + $x2) / 2.0}]
        if {$net eq "diode_n"} {
            rect metal4 [expr {$rx - 8.6}] [expr {$yc - 1.0}] [expr {$rx - 6.76}] [expr {$yc + 1.0}]
        } elseif {$net eq "diode_p"} {
            rect metal4 [expr {$rx + 6.76}] [expr {$yc - 1.0}] [expr {$rx + 8.6}] [expr {$yc + 1.0}]
        }
        via via4 $xv $yc 1.2
    }
}

# Substrate ring on vss around the wells and the array

tapring $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.6 mvpsd mvpsc
rect metal3 $array_x1 [expr {$ring_y1 + 0.05}] [expr {$array_x2 + 1.66}] $array_y1
rect metal2 $array_x1 [expr {$ring_y1 + 0.05}] [expr {$array_x2 + 1.66}] [expr {$ring_y1 + 0.55}]
for {set x [expr {$array_x1 + 1.0}]} {$x < $array_x2} {set x [expr {$x + 4.0}]} {
    via via1 $x [expr {$ring_y1 + 0.3}] 0.3
    via via2 $x [expr {$ring_y1 + 0.3}] 0.4
}

# Ports

set ring_mid_x [expr {($ring_x1 + $ring_x2) / 2.0}]
port_label vdd metal3 48.0 [lindex $vdd_y 0] 49.2 [lindex $vdd_y 1] 1
port_label vss metal1 $ring_mid_x [expr {$ring_y2 - 0.6}] [expr {$ring_mid_x + 1.0}] $ring_y2 2
port_label gate_p metal3 31.2 [lindex $gate_p_y 0] 32.2 [lindex $gate_p_y 1] 3
port_label gate_n metal3 31.2 [lindex $gate_n_y 0] 32.2 [lindex $gate_n_y 1] 4
port_label hold_p metal3 $left_x [lindex $hold_p_y 0] [expr {$left_x + 1.0}] [lindex $hold_p_y 1] 5
port_label hold_n metal3 [expr {$right_x - 1.0}] [lindex $hold_n_y 0] $right_x [lindex $hold_n_y 1] 6
foreach {net x1 x2 index} [list \
        pin_p [expr {$rx + 3.0}] [expr {$rx + 5.0}] 7 \
        pin_n [expr {$rx - 5.0}] [expr {$rx - 3.0}] 8 \
        diode_p [expr {$rx + 6.88}] [expr {$rx + 8.48}] 9 \
        diode_n [expr {$rx - 8.48}] [expr {$rx - 6.88}] 10] {
    port_label $net metal5 $x1 $exit_y $x2 [expr {$exit_y + 1.6}] $index
}

finish_cell hortrack_sampler
