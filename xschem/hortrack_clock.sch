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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MI1N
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
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=clk_n}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vss}
T {clk input inverter, small load on the 50 Ohm source} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MI1P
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
C {lab_pin.sym} 1120 130 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} 1080 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 1120 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l8 lab=vdd}
T {clk input inverter, small load on the 50 Ohm source} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MI2N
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
C {lab_pin.sym} 1820 70 0 0 {name=l9 lab=clk_buf}
C {lab_pin.sym} 1780 100 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 1820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l12 lab=vss}
T {clk buffer} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 100 0 0 {name=MI2P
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
C {lab_pin.sym} 2520 130 0 0 {name=l13 lab=clk_buf}
C {lab_pin.sym} 2480 100 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 2520 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2520 100 0 0 {name=l16 lab=vdd}
T {clk buffer} 2550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=MOTNC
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
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=mot_nmid}
C {lab_pin.sym} 380 360 0 0 {name=l18 lab=en}
C {lab_pin.sym} 420 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l20 lab=vss}
T {track request is en and (clk or hold still off), so track falls after hold rises} 450 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 360 0 0 {name=MOTNA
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
C {lab_pin.sym} 1120 330 0 0 {name=l21 lab=track_off}
C {lab_pin.sym} 1080 360 0 0 {name=l22 lab=clk_buf}
C {lab_pin.sym} 1120 390 0 0 {name=l23 lab=mot_nmid}
C {lab_pin.sym} 1120 360 0 0 {name=l24 lab=vss}
T {track request is en and (clk or hold still off), so track falls after hold rises} 1150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 360 0 0 {name=MOTNB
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
C {lab_pin.sym} 1820 330 0 0 {name=l25 lab=track_off}
C {lab_pin.sym} 1780 360 0 0 {name=l26 lab=hold_pull_down}
C {lab_pin.sym} 1820 390 0 0 {name=l27 lab=mot_nmid}
C {lab_pin.sym} 1820 360 0 0 {name=l28 lab=vss}
T {track request is en and (clk or hold still off), so track falls after hold rises} 1850 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 360 0 0 {name=MOTPC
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
C {lab_pin.sym} 2520 390 0 0 {name=l29 lab=track_off}
C {lab_pin.sym} 2480 360 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2520 330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2520 360 0 0 {name=l32 lab=vdd}
T {track request is en and (clk or hold still off), so track falls after hold rises} 2550 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 620 0 0 {name=MOTPA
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
C {lab_pin.sym} 420 650 0 0 {name=l33 lab=mot_pmid}
C {lab_pin.sym} 380 620 0 0 {name=l34 lab=clk_buf}
C {lab_pin.sym} 420 590 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 620 0 0 {name=l36 lab=vdd}
T {track request is en and (clk or hold still off), so track falls after hold rises} 450 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 620 0 0 {name=MOTPB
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
C {lab_pin.sym} 1120 650 0 0 {name=l37 lab=track_off}
C {lab_pin.sym} 1080 620 0 0 {name=l38 lab=hold_pull_down}
C {lab_pin.sym} 1120 590 0 0 {name=l39 lab=mot_pmid}
C {lab_pin.sym} 1120 620 0 0 {name=l40 lab=vdd}
T {track request is en and (clk or hold still off), so track falls after hold rises} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 620 0 0 {name=MOHNC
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
C {lab_pin.sym} 1820 590 0 0 {name=l41 lab=moh_nmid}
C {lab_pin.sym} 1780 620 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1820 650 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 620 0 0 {name=l44 lab=vss}
T {hold request is en and (not clk or track still off)} 1850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 620 0 0 {name=MOHNA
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
C {lab_pin.sym} 2520 590 0 0 {name=l45 lab=hold_off}
C {lab_pin.sym} 2480 620 0 0 {name=l46 lab=clk_n}
C {lab_pin.sym} 2520 650 0 0 {name=l47 lab=moh_nmid}
C {lab_pin.sym} 2520 620 0 0 {name=l48 lab=vss}
T {hold request is en and (not clk or track still off)} 2550 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 880 0 0 {name=MOHNB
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
C {lab_pin.sym} 420 850 0 0 {name=l49 lab=hold_off}
C {lab_pin.sym} 380 880 0 0 {name=l50 lab=track_pull_down}
C {lab_pin.sym} 420 910 0 0 {name=l51 lab=moh_nmid}
C {lab_pin.sym} 420 880 0 0 {name=l52 lab=vss}
T {hold request is en and (not clk or track still off)} 450 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 880 0 0 {name=MOHPC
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
C {lab_pin.sym} 1120 910 0 0 {name=l53 lab=hold_off}
C {lab_pin.sym} 1080 880 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1120 850 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 880 0 0 {name=l56 lab=vdd}
T {hold request is en and (not clk or track still off)} 1150 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 880 0 0 {name=MOHPA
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
C {lab_pin.sym} 1820 910 0 0 {name=l57 lab=moh_pmid}
C {lab_pin.sym} 1780 880 0 0 {name=l58 lab=clk_n}
C {lab_pin.sym} 1820 850 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 880 0 0 {name=l60 lab=vdd}
T {hold request is en and (not clk or track still off)} 1850 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 880 0 0 {name=MOHPB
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
C {lab_pin.sym} 2520 910 0 0 {name=l61 lab=hold_off}
C {lab_pin.sym} 2480 880 0 0 {name=l62 lab=track_pull_down}
C {lab_pin.sym} 2520 850 0 0 {name=l63 lab=moh_pmid}
C {lab_pin.sym} 2520 880 0 0 {name=l64 lab=vdd}
T {hold request is en and (not clk or track still off)} 2550 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1140 0 0 {name=MRTN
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
C {lab_pin.sym} 420 1110 0 0 {name=l65 lab=track_on}
C {lab_pin.sym} 380 1140 0 0 {name=l66 lab=track_off}
C {lab_pin.sym} 420 1170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 1140 0 0 {name=l68 lab=vss}
T {request inverter} 450 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1140 0 0 {name=MRTP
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
C {lab_pin.sym} 1120 1170 0 0 {name=l69 lab=track_on}
C {lab_pin.sym} 1080 1140 0 0 {name=l70 lab=track_off}
C {lab_pin.sym} 1120 1110 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 1140 0 0 {name=l72 lab=vdd}
T {request inverter} 1150 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1140 0 0 {name=MNTNA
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
C {lab_pin.sym} 1820 1110 0 0 {name=l73 lab=track_n_raw}
C {lab_pin.sym} 1780 1140 0 0 {name=l74 lab=track_on}
C {lab_pin.sym} 1820 1170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 1140 0 0 {name=l76 lab=vss}
T {pull-down request, waits for the nfet pull-up to go off} 1850 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1140 0 0 {name=MNTNB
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
C {lab_pin.sym} 2520 1110 0 0 {name=l77 lab=track_n_raw}
C {lab_pin.sym} 2480 1140 0 0 {name=l78 lab=track_pull_up}
C {lab_pin.sym} 2520 1170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2520 1140 0 0 {name=l80 lab=vss}
T {pull-down request, waits for the nfet pull-up to go off} 2550 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MNTPA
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
C {lab_pin.sym} 420 1430 0 0 {name=l81 lab=mnt_mid}
C {lab_pin.sym} 380 1400 0 0 {name=l82 lab=track_on}
C {lab_pin.sym} 420 1370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 1400 0 0 {name=l84 lab=vdd}
T {pull-down request, waits for the nfet pull-up to go off} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MNTPB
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
C {lab_pin.sym} 1120 1430 0 0 {name=l85 lab=track_n_raw}
C {lab_pin.sym} 1080 1400 0 0 {name=l86 lab=track_pull_up}
C {lab_pin.sym} 1120 1370 0 0 {name=l87 lab=mnt_mid}
C {lab_pin.sym} 1120 1400 0 0 {name=l88 lab=vdd}
T {pull-down request, waits for the nfet pull-up to go off} 1150 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1400 0 0 {name=MPTNA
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
C {lab_pin.sym} 1820 1370 0 0 {name=l89 lab=track_p_raw}
C {lab_pin.sym} 1780 1400 0 0 {name=l90 lab=track_off}
C {lab_pin.sym} 1820 1430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l92 lab=vss}
T {nfet pull-up request, waits for the pull-down to go off} 1850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1400 0 0 {name=MPTNB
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
C {lab_pin.sym} 2520 1370 0 0 {name=l93 lab=track_p_raw}
C {lab_pin.sym} 2480 1400 0 0 {name=l94 lab=track_pull_down}
C {lab_pin.sym} 2520 1430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2520 1400 0 0 {name=l96 lab=vss}
T {nfet pull-up request, waits for the pull-down to go off} 2550 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1660 0 0 {name=MPTPA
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
C {lab_pin.sym} 420 1690 0 0 {name=l97 lab=mpt_mid}
C {lab_pin.sym} 380 1660 0 0 {name=l98 lab=track_off}
C {lab_pin.sym} 420 1630 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1660 0 0 {name=l100 lab=vdd}
T {nfet pull-up request, waits for the pull-down to go off} 450 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1660 0 0 {name=MPTPB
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
C {lab_pin.sym} 1120 1690 0 0 {name=l101 lab=track_p_raw}
C {lab_pin.sym} 1080 1660 0 0 {name=l102 lab=track_pull_down}
C {lab_pin.sym} 1120 1630 0 0 {name=l103 lab=mpt_mid}
C {lab_pin.sym} 1120 1660 0 0 {name=l104 lab=vdd}
T {nfet pull-up request, waits for the pull-down to go off} 1150 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1660 0 0 {name=MBNT1N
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
C {lab_pin.sym} 1820 1630 0 0 {name=l105 lab=track_n_mid}
C {lab_pin.sym} 1780 1660 0 0 {name=l106 lab=track_n_raw}
C {lab_pin.sym} 1820 1690 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 1660 0 0 {name=l108 lab=vss}
T {pull-down gate buffer} 1850 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1660 0 0 {name=MBNT1P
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
C {lab_pin.sym} 2520 1690 0 0 {name=l109 lab=track_n_mid}
C {lab_pin.sym} 2480 1660 0 0 {name=l110 lab=track_n_raw}
C {lab_pin.sym} 2520 1630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2520 1660 0 0 {name=l112 lab=vdd}
T {pull-down gate buffer} 2550 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1920 0 0 {name=MBNT2N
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
C {lab_pin.sym} 420 1890 0 0 {name=l113 lab=track_pull_down}
C {lab_pin.sym} 380 1920 0 0 {name=l114 lab=track_n_mid}
C {lab_pin.sym} 420 1950 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l116 lab=vss}
T {pull-down gate buffer, drives the output nfet and pmos} 450 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1920 0 0 {name=MBNT2P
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
C {lab_pin.sym} 1120 1950 0 0 {name=l117 lab=track_pull_down}
C {lab_pin.sym} 1080 1920 0 0 {name=l118 lab=track_n_mid}
C {lab_pin.sym} 1120 1890 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1120 1920 0 0 {name=l120 lab=vdd}
T {pull-down gate buffer, drives the output nfet and pmos} 1150 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1920 0 0 {name=MBPT1N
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
C {lab_pin.sym} 1820 1890 0 0 {name=l121 lab=track_p_mid}
C {lab_pin.sym} 1780 1920 0 0 {name=l122 lab=track_p_raw}
C {lab_pin.sym} 1820 1950 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1820 1920 0 0 {name=l124 lab=vss}
T {pull-up gate buffer} 1850 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1920 0 0 {name=MBPT1P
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
C {lab_pin.sym} 2520 1950 0 0 {name=l125 lab=track_p_mid}
C {lab_pin.sym} 2480 1920 0 0 {name=l126 lab=track_p_raw}
C {lab_pin.sym} 2520 1890 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2520 1920 0 0 {name=l128 lab=vdd}
T {pull-up gate buffer} 2550 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2180 0 0 {name=MBPT2N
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
C {lab_pin.sym} 420 2150 0 0 {name=l129 lab=track_pull_up}
C {lab_pin.sym} 380 2180 0 0 {name=l130 lab=track_p_mid}
C {lab_pin.sym} 420 2210 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 420 2180 0 0 {name=l132 lab=vss}
T {pull-up gate buffer} 450 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2180 0 0 {name=MBPT2P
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
C {lab_pin.sym} 1120 2210 0 0 {name=l133 lab=track_pull_up}
C {lab_pin.sym} 1080 2180 0 0 {name=l134 lab=track_p_mid}
C {lab_pin.sym} 1120 2150 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1120 2180 0 0 {name=l136 lab=vdd}
T {pull-up gate buffer} 1150 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2180 0 0 {name=MDTN
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 2150 0 0 {name=l137 lab=track}
C {lab_pin.sym} 1780 2180 0 0 {name=l138 lab=track_pull_down}
C {lab_pin.sym} 1820 2210 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 2180 0 0 {name=l140 lab=vss}
T {output pull-down, 4 steering gates and wire (about 0.3 pF)} 1850 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2180 0 0 {name=MDTP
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
C {lab_pin.sym} 2520 2210 0 0 {name=l141 lab=track}
C {lab_pin.sym} 2480 2180 0 0 {name=l142 lab=track_pull_down}
C {lab_pin.sym} 2520 2150 0 0 {name=l143 lab=clock_high}
C {lab_pin.sym} 2520 2180 0 0 {name=l144 lab=clock_high}
T {output pmos from clock_high, n-well on clock_high} 2550 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2440 0 0 {name=MDTU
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
C {lab_pin.sym} 420 2410 0 0 {name=l145 lab=clock_high}
C {lab_pin.sym} 380 2440 0 0 {name=l146 lab=track_pull_up}
C {lab_pin.sym} 420 2470 0 0 {name=l147 lab=track}
C {lab_pin.sym} 420 2440 0 0 {name=l148 lab=vss}
T {nfet pull-up from clock_high with its gate at vdd, fast where the pmos has little overdrive} 450 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2440 0 0 {name=MRHN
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
C {lab_pin.sym} 1120 2410 0 0 {name=l149 lab=hold_on}
C {lab_pin.sym} 1080 2440 0 0 {name=l150 lab=hold_off}
C {lab_pin.sym} 1120 2470 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1120 2440 0 0 {name=l152 lab=vss}
T {request inverter} 1150 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2440 0 0 {name=MRHP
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
C {lab_pin.sym} 1820 2470 0 0 {name=l153 lab=hold_on}
C {lab_pin.sym} 1780 2440 0 0 {name=l154 lab=hold_off}
C {lab_pin.sym} 1820 2410 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 2440 0 0 {name=l156 lab=vdd}
T {request inverter} 1850 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2440 0 0 {name=MNHNA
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
C {lab_pin.sym} 2520 2410 0 0 {name=l157 lab=hold_n_raw}
C {lab_pin.sym} 2480 2440 0 0 {name=l158 lab=hold_on}
C {lab_pin.sym} 2520 2470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2520 2440 0 0 {name=l160 lab=vss}
T {pull-down request, waits for the nfet pull-up to go off} 2550 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2700 0 0 {name=MNHNB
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
C {lab_pin.sym} 420 2670 0 0 {name=l161 lab=hold_n_raw}
C {lab_pin.sym} 380 2700 0 0 {name=l162 lab=hold_pull_up}
C {lab_pin.sym} 420 2730 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l164 lab=vss}
T {pull-down request, waits for the nfet pull-up to go off} 450 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2700 0 0 {name=MNHPA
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
C {lab_pin.sym} 1120 2730 0 0 {name=l165 lab=mnh_mid}
C {lab_pin.sym} 1080 2700 0 0 {name=l166 lab=hold_on}
C {lab_pin.sym} 1120 2670 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1120 2700 0 0 {name=l168 lab=vdd}
T {pull-down request, waits for the nfet pull-up to go off} 1150 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2700 0 0 {name=MNHPB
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
C {lab_pin.sym} 1820 2730 0 0 {name=l169 lab=hold_n_raw}
C {lab_pin.sym} 1780 2700 0 0 {name=l170 lab=hold_pull_up}
C {lab_pin.sym} 1820 2670 0 0 {name=l171 lab=mnh_mid}
C {lab_pin.sym} 1820 2700 0 0 {name=l172 lab=vdd}
T {pull-down request, waits for the nfet pull-up to go off} 1850 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2700 0 0 {name=MPHNA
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
C {lab_pin.sym} 2520 2670 0 0 {name=l173 lab=hold_p_raw}
C {lab_pin.sym} 2480 2700 0 0 {name=l174 lab=hold_off}
C {lab_pin.sym} 2520 2730 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2520 2700 0 0 {name=l176 lab=vss}
T {nfet pull-up request, waits for the pull-down to go off} 2550 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2960 0 0 {name=MPHNB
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
C {lab_pin.sym} 420 2930 0 0 {name=l177 lab=hold_p_raw}
C {lab_pin.sym} 380 2960 0 0 {name=l178 lab=hold_pull_down}
C {lab_pin.sym} 420 2990 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 420 2960 0 0 {name=l180 lab=vss}
T {nfet pull-up request, waits for the pull-down to go off} 450 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2960 0 0 {name=MPHPA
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
C {lab_pin.sym} 1120 2990 0 0 {name=l181 lab=mph_mid}
C {lab_pin.sym} 1080 2960 0 0 {name=l182 lab=hold_off}
C {lab_pin.sym} 1120 2930 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1120 2960 0 0 {name=l184 lab=vdd}
T {nfet pull-up request, waits for the pull-down to go off} 1150 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2960 0 0 {name=MPHPB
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
C {lab_pin.sym} 1820 2990 0 0 {name=l185 lab=hold_p_raw}
C {lab_pin.sym} 1780 2960 0 0 {name=l186 lab=hold_pull_down}
C {lab_pin.sym} 1820 2930 0 0 {name=l187 lab=mph_mid}
C {lab_pin.sym} 1820 2960 0 0 {name=l188 lab=vdd}
T {nfet pull-up request, waits for the pull-down to go off} 1850 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2960 0 0 {name=MBNH1N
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
C {lab_pin.sym} 2520 2930 0 0 {name=l189 lab=hold_n_mid}
C {lab_pin.sym} 2480 2960 0 0 {name=l190 lab=hold_n_raw}
C {lab_pin.sym} 2520 2990 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2520 2960 0 0 {name=l192 lab=vss}
T {pull-down gate buffer} 2550 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3220 0 0 {name=MBNH1P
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
C {lab_pin.sym} 420 3250 0 0 {name=l193 lab=hold_n_mid}
C {lab_pin.sym} 380 3220 0 0 {name=l194 lab=hold_n_raw}
C {lab_pin.sym} 420 3190 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 420 3220 0 0 {name=l196 lab=vdd}
T {pull-down gate buffer} 450 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 3220 0 0 {name=MBNH2N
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
C {lab_pin.sym} 1120 3190 0 0 {name=l197 lab=hold_pull_down}
C {lab_pin.sym} 1080 3220 0 0 {name=l198 lab=hold_n_mid}
C {lab_pin.sym} 1120 3250 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1120 3220 0 0 {name=l200 lab=vss}
T {pull-down gate buffer, drives the output nfet and pmos} 1150 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 3220 0 0 {name=MBNH2P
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
C {lab_pin.sym} 1820 3250 0 0 {name=l201 lab=hold_pull_down}
C {lab_pin.sym} 1780 3220 0 0 {name=l202 lab=hold_n_mid}
C {lab_pin.sym} 1820 3190 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1820 3220 0 0 {name=l204 lab=vdd}
T {pull-down gate buffer, drives the output nfet and pmos} 1850 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 3220 0 0 {name=MBPH1N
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
C {lab_pin.sym} 2520 3190 0 0 {name=l205 lab=hold_p_mid}
C {lab_pin.sym} 2480 3220 0 0 {name=l206 lab=hold_p_raw}
C {lab_pin.sym} 2520 3250 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2520 3220 0 0 {name=l208 lab=vss}
T {pull-up gate buffer} 2550 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3480 0 0 {name=MBPH1P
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
C {lab_pin.sym} 420 3510 0 0 {name=l209 lab=hold_p_mid}
C {lab_pin.sym} 380 3480 0 0 {name=l210 lab=hold_p_raw}
C {lab_pin.sym} 420 3450 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 420 3480 0 0 {name=l212 lab=vdd}
T {pull-up gate buffer} 450 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 3480 0 0 {name=MBPH2N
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
C {lab_pin.sym} 1120 3450 0 0 {name=l213 lab=hold_pull_up}
C {lab_pin.sym} 1080 3480 0 0 {name=l214 lab=hold_p_mid}
C {lab_pin.sym} 1120 3510 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1120 3480 0 0 {name=l216 lab=vss}
T {pull-up gate buffer} 1150 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 3480 0 0 {name=MBPH2P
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
C {lab_pin.sym} 1820 3510 0 0 {name=l217 lab=hold_pull_up}
C {lab_pin.sym} 1780 3480 0 0 {name=l218 lab=hold_p_mid}
C {lab_pin.sym} 1820 3450 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1820 3480 0 0 {name=l220 lab=vdd}
T {pull-up gate buffer} 1850 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 3480 0 0 {name=MDHN
W=6
L=0.5
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 3450 0 0 {name=l221 lab=hold}
C {lab_pin.sym} 2480 3480 0 0 {name=l222 lab=hold_pull_down}
C {lab_pin.sym} 2520 3510 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2520 3480 0 0 {name=l224 lab=vss}
T {output pull-down, 4 steering gates and wire (about 0.3 pF)} 2550 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3740 0 0 {name=MDHP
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
C {lab_pin.sym} 420 3770 0 0 {name=l225 lab=hold}
C {lab_pin.sym} 380 3740 0 0 {name=l226 lab=hold_pull_down}
C {lab_pin.sym} 420 3710 0 0 {name=l227 lab=clock_high}
C {lab_pin.sym} 420 3740 0 0 {name=l228 lab=clock_high}
T {output pmos from clock_high, n-well on clock_high} 450 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 3740 0 0 {name=MDHU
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
C {lab_pin.sym} 1120 3710 0 0 {name=l229 lab=clock_high}
C {lab_pin.sym} 1080 3740 0 0 {name=l230 lab=hold_pull_up}
C {lab_pin.sym} 1120 3770 0 0 {name=l231 lab=hold}
C {lab_pin.sym} 1120 3740 0 0 {name=l232 lab=vss}
T {nfet pull-up from clock_high with its gate at vdd, fast where the pmos has little overdrive} 1150 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3740 0 0 {name=RDL
W=0.69
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 3710 0 0 {name=l233 lab=hold_pull_down}
C {lab_pin.sym} 1800 3770 0 0 {name=l234 lab=delay_rc}
C {lab_pin.sym} 1780 3740 0 0 {name=l235 lab=vss}
T {mute delay resistor} 1850 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3740 0 0 {name=CDL model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3710 0 0 {name=l236 lab=delay_rc}
C {lab_pin.sym} 2500 3770 0 0 {name=l237 lab=vss}
T {mute delay capacitor} 2550 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4000 0 0 {name=MDL1N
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
C {lab_pin.sym} 420 3970 0 0 {name=l238 lab=delay_n}
C {lab_pin.sym} 380 4000 0 0 {name=l239 lab=delay_rc}
C {lab_pin.sym} 420 4030 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 420 4000 0 0 {name=l241 lab=vss}
T {squares the RC edge} 450 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4000 0 0 {name=MDL1P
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
C {lab_pin.sym} 1120 4030 0 0 {name=l242 lab=delay_n}
C {lab_pin.sym} 1080 4000 0 0 {name=l243 lab=delay_rc}
C {lab_pin.sym} 1120 3970 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 1120 4000 0 0 {name=l245 lab=vdd}
T {squares the RC edge} 1150 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 4000 0 0 {name=MMSNA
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
C {lab_pin.sym} 1820 3970 0 0 {name=l246 lab=mms_mid1}
C {lab_pin.sym} 1780 4000 0 0 {name=l247 lab=hold_n_mid}
C {lab_pin.sym} 1820 4030 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 1820 4000 0 0 {name=l249 lab=vss}
T {low once hold has been on for the delay, high as soon as track is requested} 1850 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 4000 0 0 {name=MMSNB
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
C {lab_pin.sym} 2520 3970 0 0 {name=l250 lab=mms_mid2}
C {lab_pin.sym} 2480 4000 0 0 {name=l251 lab=delay_n}
C {lab_pin.sym} 2520 4030 0 0 {name=l252 lab=mms_mid1}
C {lab_pin.sym} 2520 4000 0 0 {name=l253 lab=vss}
T {low once hold has been on for the delay, high as soon as track is requested} 2550 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4260 0 0 {name=MMSNC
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
C {lab_pin.sym} 420 4230 0 0 {name=l254 lab=hold_fresh}
C {lab_pin.sym} 380 4260 0 0 {name=l255 lab=track_off}
C {lab_pin.sym} 420 4290 0 0 {name=l256 lab=mms_mid2}
C {lab_pin.sym} 420 4260 0 0 {name=l257 lab=vss}
T {low once hold has been on for the delay, high as soon as track is requested} 450 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4260 0 0 {name=MMSPA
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
C {lab_pin.sym} 1120 4290 0 0 {name=l258 lab=hold_fresh}
C {lab_pin.sym} 1080 4260 0 0 {name=l259 lab=hold_n_mid}
C {lab_pin.sym} 1120 4230 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 1120 4260 0 0 {name=l261 lab=vdd}
T {low once hold has been on for the delay, high as soon as track is requested} 1150 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 4260 0 0 {name=MMSPB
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
C {lab_pin.sym} 1820 4290 0 0 {name=l262 lab=hold_fresh}
C {lab_pin.sym} 1780 4260 0 0 {name=l263 lab=delay_n}
C {lab_pin.sym} 1820 4230 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1820 4260 0 0 {name=l265 lab=vdd}
T {low once hold has been on for the delay, high as soon as track is requested} 1850 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 4260 0 0 {name=MMSPC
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
C {lab_pin.sym} 2520 4290 0 0 {name=l266 lab=hold_fresh}
C {lab_pin.sym} 2480 4260 0 0 {name=l267 lab=track_off}
C {lab_pin.sym} 2520 4230 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 2520 4260 0 0 {name=l269 lab=vdd}
T {low once hold has been on for the delay, high as soon as track is requested} 2550 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4520 0 0 {name=MMENA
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
C {lab_pin.sym} 420 4490 0 0 {name=l270 lab=mme_mid}
C {lab_pin.sym} 380 4520 0 0 {name=l271 lab=en}
C {lab_pin.sym} 420 4550 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 420 4520 0 0 {name=l273 lab=vss}
T {mute logic, forced high while en is low} 450 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 4520 0 0 {name=MMENB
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
C {lab_pin.sym} 1120 4490 0 0 {name=l274 lab=mute_raw}
C {lab_pin.sym} 1080 4520 0 0 {name=l275 lab=hold_fresh}
C {lab_pin.sym} 1120 4550 0 0 {name=l276 lab=mme_mid}
C {lab_pin.sym} 1120 4520 0 0 {name=l277 lab=vss}
T {mute logic, forced high while en is low} 1150 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 4520 0 0 {name=MMEPA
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
C {lab_pin.sym} 1820 4550 0 0 {name=l278 lab=mute_raw}
C {lab_pin.sym} 1780 4520 0 0 {name=l279 lab=en}
C {lab_pin.sym} 1820 4490 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 1820 4520 0 0 {name=l281 lab=vdd}
T {mute logic, forced high while en is low} 1850 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 4520 0 0 {name=MMEPB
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
C {lab_pin.sym} 2520 4550 0 0 {name=l282 lab=mute_raw}
C {lab_pin.sym} 2480 4520 0 0 {name=l283 lab=hold_fresh}
C {lab_pin.sym} 2520 4490 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 2520 4520 0 0 {name=l285 lab=vdd}
T {mute logic, forced high while en is low} 2550 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4780 0 0 {name=MMAN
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
C {lab_pin.sym} 420 4750 0 0 {name=l286 lab=mute_mid}
C {lab_pin.sym} 380 4780 0 0 {name=l287 lab=mute_raw}
C {lab_pin.sym} 420 4810 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 420 4780 0 0 {name=l289 lab=vss}
T {mute pre-driver} 450 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 4780 0 0 {name=MMAP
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
C {lab_pin.sym} 1120 4810 0 0 {name=l290 lab=mute_mid}
C {lab_pin.sym} 1080 4780 0 0 {name=l291 lab=mute_raw}
C {lab_pin.sym} 1120 4750 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1120 4780 0 0 {name=l293 lab=vdd}
T {mute pre-driver} 1150 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 4780 0 0 {name=MMDN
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
C {lab_pin.sym} 1820 4750 0 0 {name=l294 lab=mute}
C {lab_pin.sym} 1780 4780 0 0 {name=l295 lab=mute_mid}
C {lab_pin.sym} 1820 4810 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1820 4780 0 0 {name=l297 lab=vss}
T {mute driver, two input buffer gates and wire} 1850 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 4780 0 0 {name=MMDP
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
C {lab_pin.sym} 2520 4810 0 0 {name=l298 lab=mute}
C {lab_pin.sym} 2480 4780 0 0 {name=l299 lab=mute_mid}
C {lab_pin.sym} 2520 4750 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 2520 4780 0 0 {name=l301 lab=vdd}
T {mute driver, two input buffer gates and wire} 2550 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 5040 0 0 {name=MMCN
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
C {lab_pin.sym} 420 5010 0 0 {name=l302 lab=mute_b_mid}
C {lab_pin.sym} 380 5040 0 0 {name=l303 lab=mute_mid}
C {lab_pin.sym} 420 5070 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 420 5040 0 0 {name=l305 lab=vss}
T {mute_b pre-driver} 450 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 5040 0 0 {name=MMCP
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
C {lab_pin.sym} 1120 5070 0 0 {name=l306 lab=mute_b_mid}
C {lab_pin.sym} 1080 5040 0 0 {name=l307 lab=mute_mid}
C {lab_pin.sym} 1120 5010 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 1120 5040 0 0 {name=l309 lab=vdd}
T {mute_b pre-driver} 1150 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 5040 0 0 {name=MMBN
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
C {lab_pin.sym} 1820 5010 0 0 {name=l310 lab=mute_b}
C {lab_pin.sym} 1780 5040 0 0 {name=l311 lab=mute_b_mid}
C {lab_pin.sym} 1820 5070 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 1820 5040 0 0 {name=l313 lab=vss}
T {mute_b driver} 1850 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 5040 0 0 {name=MMBP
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
C {lab_pin.sym} 2520 5070 0 0 {name=l314 lab=mute_b}
C {lab_pin.sym} 2480 5040 0 0 {name=l315 lab=mute_b_mid}
C {lab_pin.sym} 2520 5010 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 2520 5040 0 0 {name=l317 lab=vdd}
T {mute_b driver} 2550 4980 0 0 0.2 0.2 {}
