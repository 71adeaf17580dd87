v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 160 0 0 {name=p3 lab=pbias}
C {ipin.sym} 40 200 0 0 {name=p4 lab=track}
C {ipin.sym} 40 240 0 0 {name=p5 lab=hold}
C {ipin.sym} 40 280 0 0 {name=p6 lab=en}
C {iopin.sym} 40 320 0 0 {name=p7 lab=gate_p}
C {iopin.sym} 40 360 0 0 {name=p8 lab=gate_n}
C {iopin.sym} 40 400 0 0 {name=p9 lab=hold_p}
C {iopin.sym} 40 440 0 0 {name=p10 lab=hold_n}
C {iopin.sym} 40 480 0 0 {name=p11 lab=diode_p}
C {iopin.sym} 40 520 0 0 {name=p12 lab=diode_n}
T {hortrack tail steering and hold pull-down, both halves} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MENP
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 280 600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l4 lab=vdd}
T {enable inverter} 390 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 760 0 0 {name=MENN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 730 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 280 760 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 790 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=l8 lab=vss}
T {enable inverter} 390 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=MBP
W=31.25
L=2
nf=1
mult=1
ad=9.0625
pd=63.08
as=4.53125
ps=31.54
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1030 0 1 {name=l9 lab=diode_p}
C {lab_pin.sym} 280 1000 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 320 970 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l12 lab=vdd}
T {diode feed, 6.25 pbias units (62.5 uA)} 390 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1160 0 0 {name=MDP
W=100
L=1.5
nf=2
mult=1
ad=29
pd=201.16
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1130 0 1 {name=l13 lab=diode_p}
C {lab_pin.sym} 280 1160 0 0 {name=l14 lab=diode_p}
C {lab_pin.sym} 320 1190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 1160 0 1 {name=l16 lab=vss}
T {tail diode, one tail unit at 62.5 uA, Vov 0.10 V, wide for a low Vdsat (0.17 V at fs_hot). Drawn as two W=50 fingers at the two ends of the common-centroid row. No capacitor on this node: C_R's current must reach the tail within a few ns of an input step in track} 390 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1160 0 0 {name=MTP1
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 1130 0 1 {name=l17 lab=tail_p}
C {lab_pin.sym} 880 1160 0 0 {name=l18 lab=diode_p}
C {lab_pin.sym} 920 1190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 1160 0 1 {name=l20 lab=vss}
T {tail, k = 4 separate copies of the diode so each draws its own mismatch, 600 um2 in all. Each unit is two W=50 fingers placed mirror-wise about the middle of one row with the n half, so both halves' diodes and tails share a centroid} 990 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1160 0 0 {name=MTP2
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 1130 0 1 {name=l21 lab=tail_p}
C {lab_pin.sym} 1440 1160 0 0 {name=l22 lab=diode_p}
C {lab_pin.sym} 1480 1190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 1160 0 1 {name=l24 lab=vss}
T {tail unit} 1550 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 1160 0 0 {name=MTP3
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 1130 0 1 {name=l25 lab=tail_p}
C {lab_pin.sym} 2000 1160 0 0 {name=l26 lab=diode_p}
C {lab_pin.sym} 2040 1190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2040 1160 0 1 {name=l28 lab=vss}
T {tail unit} 2110 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 1160 0 0 {name=MTP4
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2600 1130 0 1 {name=l29 lab=tail_p}
C {lab_pin.sym} 2560 1160 0 0 {name=l30 lab=diode_p}
C {lab_pin.sym} 2600 1190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2600 1160 0 1 {name=l32 lab=vss}
T {tail unit} 2670 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=MSTP
W=64
L=0.5
nf=1
mult=1
ad=18.56
pd=128.58
as=9.28
ps=64.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 1 {name=l33 lab=hold_p}
C {lab_pin.sym} 880 1000 0 0 {name=l34 lab=track}
C {lab_pin.sym} 920 1030 0 1 {name=l35 lab=tail_p}
C {lab_pin.sym} 920 1000 0 1 {name=l36 lab=vss}
T {track side, saturated with its gate at clock_high, Vgs 1.0 V at 240 uA, Vdsat 0.12 V (0.20 V at fs_hot). Not wider, because HD3 at fs_hot grows with its width} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1000 0 0 {name=MSHP
W=64
L=0.5
nf=1
mult=1
ad=18.56
pd=128.58
as=9.28
ps=64.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 970 0 1 {name=l37 lab=gate_p}
C {lab_pin.sym} 1440 1000 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1480 1030 0 1 {name=l39 lab=tail_p}
C {lab_pin.sym} 1480 1000 0 1 {name=l40 lab=vss}
T {hold side, turns the tail onto the gate node in hold, as wide as the track side so the tail splits evenly while both are on} 1550 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1400 0 0 {name=MQBP
W=12.5
L=2
nf=1
mult=1
ad=3.625
pd=25.58
as=1.8125
ps=12.79
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1430 0 1 {name=l41 lab=pull_diode_p}
C {lab_pin.sym} 280 1400 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 320 1370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 1400 0 1 {name=l44 lab=vdd}
T {pull diode feed, 2.5 pbias units (25 uA)} 390 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1560 0 0 {name=MQDP
W=10
L=1.5
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1530 0 1 {name=l45 lab=pull_diode_p}
C {lab_pin.sym} 280 1560 0 0 {name=l46 lab=pull_diode_p}
C {lab_pin.sym} 320 1590 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 1560 0 1 {name=l48 lab=vss}
T {pull diode, kept apart from the tail diode so C_R cannot starve it} 390 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1560 0 0 {name=MQMP
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=21.75
ps=150.87
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 1530 0 1 {name=l49 lab=pull_p}
C {lab_pin.sym} 880 1560 0 0 {name=l50 lab=pull_diode_p}
C {lab_pin.sym} 920 1590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l52 lab=vss}
T {pull mirror, 250 uA, above the 200 uA of the input buffer while it is not yet muted. Two W=50 fingers, the height of the tail row} 990 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1400 0 0 {name=MQSP
W=34
L=0.5
nf=1
mult=1
ad=9.86
pd=68.58
as=9.86
ps=68.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 880 1400 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 920 1430 0 1 {name=l55 lab=pull_p}
C {lab_pin.sym} 920 1400 0 1 {name=l56 lab=vss}
T {pull switch, the gate node keeps falling in hold even while C_R stops the tail} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1000 0 0 {name=MEDP
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 970 0 1 {name=l57 lab=diode_p}
C {lab_pin.sym} 3280 1000 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 3320 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3320 1000 0 1 {name=l60 lab=vss}
T {tail diode off when disabled} 3390 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1160 0 0 {name=MEQP
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 1130 0 1 {name=l61 lab=pull_diode_p}
C {lab_pin.sym} 3280 1160 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 3320 1190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3320 1160 0 1 {name=l64 lab=vss}
T {pull diode off when disabled} 3390 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1400 0 0 {name=MEGP
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 1370 0 1 {name=l65 lab=gate_p}
C {lab_pin.sym} 3280 1400 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 3320 1430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3320 1400 0 1 {name=l68 lab=vss}
T {gate node low when disabled, follower off} 3390 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1900 0 0 {name=MBN
W=31.25
L=2
nf=1
mult=1
ad=9.0625
pd=63.08
as=4.53125
ps=31.54
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1930 0 1 {name=l69 lab=diode_n}
C {lab_pin.sym} 280 1900 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 320 1870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 1900 0 1 {name=l72 lab=vdd}
T {diode feed, 6.25 pbias units (62.5 uA)} 390 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2060 0 0 {name=MDN
W=100
L=1.5
nf=2
mult=1
ad=29
pd=201.16
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 2030 0 1 {name=l73 lab=diode_n}
C {lab_pin.sym} 280 2060 0 0 {name=l74 lab=diode_n}
C {lab_pin.sym} 320 2090 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 2060 0 1 {name=l76 lab=vss}
T {tail diode, one tail unit at 62.5 uA, Vov 0.10 V, wide for a low Vdsat (0.17 V at fs_hot). Drawn as two W=50 fingers either side of the row's middle tap} 390 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2060 0 0 {name=MTN1
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 2030 0 1 {name=l77 lab=tail_n}
C {lab_pin.sym} 880 2060 0 0 {name=l78 lab=diode_n}
C {lab_pin.sym} 920 2090 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 2060 0 1 {name=l80 lab=vss}
T {tail, k = 4 separate copies of the diode so each draws its own mismatch, 600 um2 in all. In the same row as the p half, its units interleaved with the p units} 990 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2060 0 0 {name=MTN2
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 2030 0 1 {name=l81 lab=tail_n}
C {lab_pin.sym} 1440 2060 0 0 {name=l82 lab=diode_n}
C {lab_pin.sym} 1480 2090 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1480 2060 0 1 {name=l84 lab=vss}
T {tail unit} 1550 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 2060 0 0 {name=MTN3
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 2030 0 1 {name=l85 lab=tail_n}
C {lab_pin.sym} 2000 2060 0 0 {name=l86 lab=diode_n}
C {lab_pin.sym} 2040 2090 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2040 2060 0 1 {name=l88 lab=vss}
T {tail unit} 2110 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 2060 0 0 {name=MTN4
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2600 2030 0 1 {name=l89 lab=tail_n}
C {lab_pin.sym} 2560 2060 0 0 {name=l90 lab=diode_n}
C {lab_pin.sym} 2600 2090 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2600 2060 0 1 {name=l92 lab=vss}
T {tail unit} 2670 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1900 0 0 {name=MSTN
W=64
L=0.5
nf=1
mult=1
ad=18.56
pd=128.58
as=9.28
ps=64.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 1870 0 1 {name=l93 lab=hold_n}
C {lab_pin.sym} 880 1900 0 0 {name=l94 lab=track}
C {lab_pin.sym} 920 1930 0 1 {name=l95 lab=tail_n}
C {lab_pin.sym} 920 1900 0 1 {name=l96 lab=vss}
T {track side, saturated with its gate at clock_high, Vgs 1.0 V at 240 uA, Vdsat 0.12 V (0.20 V at fs_hot). Not wider, because HD3 at fs_hot grows with its width} 990 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1900 0 0 {name=MSHN
W=64
L=0.5
nf=1
mult=1
ad=18.56
pd=128.58
as=9.28
ps=64.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 1870 0 1 {name=l97 lab=gate_n}
C {lab_pin.sym} 1440 1900 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 1480 1930 0 1 {name=l99 lab=tail_n}
C {lab_pin.sym} 1480 1900 0 1 {name=l100 lab=vss}
T {hold side, turns the tail onto the gate node in hold, as wide as the track side so the tail splits evenly while both are on} 1550 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2300 0 0 {name=MQBN
W=12.5
L=2
nf=1
mult=1
ad=3.625
pd=25.58
as=1.8125
ps=12.79
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 2330 0 1 {name=l101 lab=pull_diode_n}
C {lab_pin.sym} 280 2300 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 320 2270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 320 2300 0 1 {name=l104 lab=vdd}
T {pull diode feed, 2.5 pbias units (25 uA)} 390 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2460 0 0 {name=MQDN
W=10
L=1.5
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 2430 0 1 {name=l105 lab=pull_diode_n}
C {lab_pin.sym} 280 2460 0 0 {name=l106 lab=pull_diode_n}
C {lab_pin.sym} 320 2490 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 2460 0 1 {name=l108 lab=vss}
T {pull diode, kept apart from the tail diode so C_R cannot starve it} 390 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2460 0 0 {name=MQMN
W=100
L=1.5
nf=2
mult=1
ad=14.5
pd=100.58
as=21.75
ps=150.87
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 2430 0 1 {name=l109 lab=pull_n}
C {lab_pin.sym} 880 2460 0 0 {name=l110 lab=pull_diode_n}
C {lab_pin.sym} 920 2490 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 2460 0 1 {name=l112 lab=vss}
T {pull mirror, 250 uA, above the 200 uA of the input buffer while it is not yet muted. Two W=50 fingers, the height of the tail row} 990 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2300 0 0 {name=MQSN
W=34
L=0.5
nf=1
mult=1
ad=9.86
pd=68.58
as=9.86
ps=68.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 2270 0 1 {name=l113 lab=gate_n}
C {lab_pin.sym} 880 2300 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 920 2330 0 1 {name=l115 lab=pull_n}
C {lab_pin.sym} 920 2300 0 1 {name=l116 lab=vss}
T {pull switch, the gate node keeps falling in hold even while C_R stops the tail} 990 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1900 0 0 {name=MEDN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 1870 0 1 {name=l117 lab=diode_n}
C {lab_pin.sym} 3280 1900 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 3320 1930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3320 1900 0 1 {name=l120 lab=vss}
T {tail diode off when disabled} 3390 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 2060 0 0 {name=MEQN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 2030 0 1 {name=l121 lab=pull_diode_n}
C {lab_pin.sym} 3280 2060 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 3320 2090 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3320 2060 0 1 {name=l124 lab=vss}
T {pull diode off when disabled} 3390 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 2300 0 0 {name=MEGN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 2270 0 1 {name=l125 lab=gate_n}
C {lab_pin.sym} 3280 2300 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 3320 2330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3320 2300 0 1 {name=l128 lab=vss}
T {gate node low when disabled, follower off} 3390 2280 0 0 0.2 0.2 {}
