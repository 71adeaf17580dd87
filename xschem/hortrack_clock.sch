v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=clk}
C {ipin.sym} 100 220 0 0 {name=p4 lab=en}
C {ipin.sym} 100 260 0 0 {name=p5 lab=clock_high}
C {opin.sym} 100 300 0 0 {name=p6 lab=track}
C {opin.sym} 100 340 0 0 {name=p7 lab=hold}
C {opin.sym} 100 380 0 0 {name=p8 lab=mute}
C {opin.sym} 100 420 0 0 {name=p9 lab=mute_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MENN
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
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vss}
T {enable inverter} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MENP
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
C {lab_pin.sym} 1120 130 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 1080 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 1120 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l8 lab=vdd}
T {enable inverter} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MRQN
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 70 0 0 {name=l9 lab=hold_drive}
C {lab_pin.sym} 1780 100 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l12 lab=vss}
T {hold request, the only gate between clk and the drivers} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 100 0 0 {name=MRQE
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
C {lab_pin.sym} 2520 70 0 0 {name=l13 lab=hold_drive}
C {lab_pin.sym} 2480 100 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 2520 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l16 lab=vss}
T {request held low while en is low} 2550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 360 0 0 {name=MRQP
W=24
L=0.5
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 390 0 0 {name=l17 lab=hold_drive}
C {lab_pin.sym} 380 360 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=request_mid}
C {lab_pin.sym} 420 360 0 0 {name=l20 lab=vdd}
T {fast rise into the hold pull-up and track pull-down gates} 450 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 360 0 0 {name=MRQS
W=24
L=0.5
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 0 {name=l21 lab=request_mid}
C {lab_pin.sym} 1080 360 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1120 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 360 0 0 {name=l24 lab=vdd}
T {enable switch, always on while enabled} 1150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 360 0 0 {name=MHU
W=28
L=0.5
nf=1
mult=1
ad=8.12
pd=56.58
as=8.12
ps=56.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 330 0 0 {name=l25 lab=clock_high}
C {lab_pin.sym} 1780 360 0 0 {name=l26 lab=hold_drive}
C {lab_pin.sym} 1820 390 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 1820 360 0 0 {name=l28 lab=vss}
T {hold pull-up nfet from clock_high, wide so hold rises ahead of the track fall} 1850 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 360 0 0 {name=MTD
W=7
L=0.5
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 330 0 0 {name=l29 lab=track}
C {lab_pin.sym} 2480 360 0 0 {name=l30 lab=hold_drive}
C {lab_pin.sym} 2520 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2520 360 0 0 {name=l32 lab=vss}
T {track pull-down, narrower than the hold pull-up for make before break} 2550 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 620 0 0 {name=MTE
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
C {lab_pin.sym} 420 590 0 0 {name=l33 lab=track}
C {lab_pin.sym} 380 620 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 420 650 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 620 0 0 {name=l36 lab=vss}
T {keeps track low while en is low} 450 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 620 0 0 {name=MHD
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 590 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 1080 620 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1120 650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1120 620 0 0 {name=l40 lab=vss}
T {hold pull-down straight from clk, off before the request rises} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 620 0 0 {name=MHE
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
C {lab_pin.sym} 1820 590 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 1780 620 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1820 650 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 620 0 0 {name=l44 lab=vss}
T {keeps hold low while en is low} 1850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 620 0 0 {name=MTC
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 590 0 0 {name=l45 lab=clock_high}
C {lab_pin.sym} 2480 620 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2520 650 0 0 {name=l47 lab=track_mid}
C {lab_pin.sym} 2520 620 0 0 {name=l48 lab=vss}
T {track pull-up from clock_high, gate straight from clk, kept off the track node to limit the kick} 2550 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 880 0 0 {name=MTU
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 850 0 0 {name=l49 lab=track_mid}
C {lab_pin.sym} 380 880 0 0 {name=l50 lab=en}
C {lab_pin.sym} 420 910 0 0 {name=l51 lab=track}
C {lab_pin.sym} 420 880 0 0 {name=l52 lab=vss}
T {track pull-up in series, off while en is low} 450 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 880 0 0 {name=MDIN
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
C {lab_pin.sym} 1120 850 0 0 {name=l53 lab=delay_in}
C {lab_pin.sym} 1080 880 0 0 {name=l54 lab=hold_drive}
C {lab_pin.sym} 1120 910 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1120 880 0 0 {name=l56 lab=vss}
T {drives the mute delay RC} 1150 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 880 0 0 {name=MDIP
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
C {lab_pin.sym} 1820 910 0 0 {name=l57 lab=delay_in}
C {lab_pin.sym} 1780 880 0 0 {name=l58 lab=hold_drive}
C {lab_pin.sym} 1820 850 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 880 0 0 {name=l60 lab=vdd}
T {drives the mute delay RC} 1850 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 880 0 0 {name=RDL
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2500 850 0 0 {name=l61 lab=delay_in}
C {lab_pin.sym} 2500 910 0 0 {name=l62 lab=delay_rc}
C {lab_pin.sym} 2480 880 0 0 {name=l63 lab=vss}
T {mute delay resistor} 2550 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1140 0 0 {name=CDL model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l64 lab=delay_rc}
C {lab_pin.sym} 400 1170 0 0 {name=l65 lab=vss}
T {mute delay capacitor} 450 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1140 0 0 {name=MKBA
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1110 0 0 {name=l66 lab=track_b}
C {lab_pin.sym} 1080 1140 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 1120 1170 0 0 {name=l68 lab=track_b_mid}
C {lab_pin.sym} 1120 1140 0 0 {name=l69 lab=vss}
T {track request for the mute, clk and en} 1150 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1140 0 0 {name=MKBB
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1110 0 0 {name=l70 lab=track_b_mid}
C {lab_pin.sym} 1780 1140 0 0 {name=l71 lab=en}
C {lab_pin.sym} 1820 1170 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1820 1140 0 0 {name=l73 lab=vss}
T {track request for the mute, clk and en} 1850 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1140 0 0 {name=MKBC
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
C {lab_pin.sym} 2520 1170 0 0 {name=l74 lab=track_b}
C {lab_pin.sym} 2480 1140 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 2520 1110 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2520 1140 0 0 {name=l77 lab=vdd}
T {track request for the mute, clk and en} 2550 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MKBD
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
C {lab_pin.sym} 420 1430 0 0 {name=l78 lab=track_b}
C {lab_pin.sym} 380 1400 0 0 {name=l79 lab=en}
C {lab_pin.sym} 420 1370 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 420 1400 0 0 {name=l81 lab=vdd}
T {track request for the mute, clk and en} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MDLA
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
C {lab_pin.sym} 1120 1370 0 0 {name=l82 lab=late}
C {lab_pin.sym} 1080 1400 0 0 {name=l83 lab=delay_rc}
C {lab_pin.sym} 1120 1430 0 0 {name=l84 lab=late_mid}
C {lab_pin.sym} 1120 1400 0 0 {name=l85 lab=vss}
T {squares the RC edge, held high while en is low} 1150 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1400 0 0 {name=MDLB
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
C {lab_pin.sym} 1820 1370 0 0 {name=l86 lab=late_mid}
C {lab_pin.sym} 1780 1400 0 0 {name=l87 lab=en}
C {lab_pin.sym} 1820 1430 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l89 lab=vss}
T {squares the RC edge, held high while en is low} 1850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1400 0 0 {name=MDLC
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
C {lab_pin.sym} 2520 1430 0 0 {name=l90 lab=late}
C {lab_pin.sym} 2480 1400 0 0 {name=l91 lab=delay_rc}
C {lab_pin.sym} 2520 1370 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2520 1400 0 0 {name=l93 lab=vdd}
T {squares the RC edge, held high while en is low} 2550 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1660 0 0 {name=MDLD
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
C {lab_pin.sym} 420 1690 0 0 {name=l94 lab=late}
C {lab_pin.sym} 380 1660 0 0 {name=l95 lab=en}
C {lab_pin.sym} 420 1630 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 420 1660 0 0 {name=l97 lab=vdd}
T {squares the RC edge, held high while en is low} 450 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1660 0 0 {name=MMNA
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1630 0 0 {name=l98 lab=mute_mid}
C {lab_pin.sym} 1080 1660 0 0 {name=l99 lab=track_b}
C {lab_pin.sym} 1120 1690 0 0 {name=l100 lab=mute_nand_mid}
C {lab_pin.sym} 1120 1660 0 0 {name=l101 lab=vss}
T {low once the request has been high for the delay, high as soon as track is requested} 1150 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1660 0 0 {name=MMNB
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1630 0 0 {name=l102 lab=mute_nand_mid}
C {lab_pin.sym} 1780 1660 0 0 {name=l103 lab=late}
C {lab_pin.sym} 1820 1690 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1820 1660 0 0 {name=l105 lab=vss}
T {low once the request has been high for the delay, high as soon as track is requested} 1850 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1660 0 0 {name=MMPA
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 1690 0 0 {name=l106 lab=mute_mid}
C {lab_pin.sym} 2480 1660 0 0 {name=l107 lab=track_b}
C {lab_pin.sym} 2520 1630 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2520 1660 0 0 {name=l109 lab=vdd}
T {low once the request has been high for the delay, high as soon as track is requested} 2550 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1920 0 0 {name=MMPB
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1950 0 0 {name=l110 lab=mute_mid}
C {lab_pin.sym} 380 1920 0 0 {name=l111 lab=late}
C {lab_pin.sym} 420 1890 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 420 1920 0 0 {name=l113 lab=vdd}
T {low once the request has been high for the delay, high as soon as track is requested} 450 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1920 0 0 {name=MMDN
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1890 0 0 {name=l114 lab=mute}
C {lab_pin.sym} 1080 1920 0 0 {name=l115 lab=mute_mid}
C {lab_pin.sym} 1120 1950 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1120 1920 0 0 {name=l117 lab=vss}
T {mute driver, two input buffer gates and wire} 1150 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1920 0 0 {name=MMDP
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1950 0 0 {name=l118 lab=mute}
C {lab_pin.sym} 1780 1920 0 0 {name=l119 lab=mute_mid}
C {lab_pin.sym} 1820 1890 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1820 1920 0 0 {name=l121 lab=vdd}
T {mute driver, two input buffer gates and wire} 1850 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1920 0 0 {name=MMCN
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 1890 0 0 {name=l122 lab=mute_b_mid}
C {lab_pin.sym} 2480 1920 0 0 {name=l123 lab=mute_mid}
C {lab_pin.sym} 2520 1950 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2520 1920 0 0 {name=l125 lab=vss}
T {mute_b pre-driver} 2550 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2180 0 0 {name=MMCP
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2210 0 0 {name=l126 lab=mute_b_mid}
C {lab_pin.sym} 380 2180 0 0 {name=l127 lab=mute_mid}
C {lab_pin.sym} 420 2150 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 420 2180 0 0 {name=l129 lab=vdd}
T {mute_b pre-driver} 450 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2180 0 0 {name=MMBN
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 2150 0 0 {name=l130 lab=mute_b}
C {lab_pin.sym} 1080 2180 0 0 {name=l131 lab=mute_b_mid}
C {lab_pin.sym} 1120 2210 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1120 2180 0 0 {name=l133 lab=vss}
T {mute_b driver} 1150 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2180 0 0 {name=MMBP
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 2210 0 0 {name=l134 lab=mute_b}
C {lab_pin.sym} 1780 2180 0 0 {name=l135 lab=mute_b_mid}
C {lab_pin.sym} 1820 2150 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1820 2180 0 0 {name=l137 lab=vdd}
T {mute_b driver} 1850 2120 0 0 0.2 0.2 {}
