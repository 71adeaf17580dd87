v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=en}
C {opin.sym} 100 220 0 0 {name=p4 lab=pbias}
C {opin.sym} 100 260 0 0 {name=p5 lab=nbias}
C {opin.sym} 100 300 0 0 {name=p6 lab=clock_high}
C {opin.sym} 100 340 0 0 {name=p7 lab=trim_ref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MENP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vdd}
T {en inverter} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=MENN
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
C {lab_pin.sym} 1120 70 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 1080 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 1120 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l8 lab=vss}
T {en inverter} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MC1
W=2.5
L=2
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 70 0 0 {name=l9 lab=ncore}
C {lab_pin.sym} 1780 100 0 0 {name=l10 lab=ncore}
C {lab_pin.sym} 1820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l12 lab=vss}
T {core diode, one nbias unit at 10 uA} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 100 0 0 {name=MC2
W=2.5
L=2
nf=1
mult=4
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 70 0 0 {name=l13 lab=pcore}
C {lab_pin.sym} 2480 100 0 0 {name=l14 lab=ncore}
C {lab_pin.sym} 2520 130 0 0 {name=l15 lab=rcore}
C {lab_pin.sym} 2520 100 0 0 {name=l16 lab=vss}
T {K = 4 units of MC1, so gm of MC1 is 1/R} 2550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=RC
W=1
L=48.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 330 0 0 {name=l17 lab=rcore}
C {lab_pin.sym} 400 390 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 360 0 0 {name=l19 lab=vss}
T {sets the core at 10 uA per branch at typical} 450 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 360 0 0 {name=MC3
W=5
L=2
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 0 {name=l20 lab=ncore}
C {lab_pin.sym} 1080 360 0 0 {name=l21 lab=pcore}
C {lab_pin.sym} 1120 330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 360 0 0 {name=l23 lab=vdd}
T {core mirror, one pbias unit} 1150 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 360 0 0 {name=MC4
W=5
L=2
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 390 0 0 {name=l24 lab=pcore}
C {lab_pin.sym} 1780 360 0 0 {name=l25 lab=pcore}
C {lab_pin.sym} 1820 330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 360 0 0 {name=l27 lab=vdd}
T {core mirror diode, one pbias unit} 1850 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 360 0 0 {name=MEC1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 390 0 0 {name=l28 lab=pcore}
C {lab_pin.sym} 2480 360 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2520 330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2520 360 0 0 {name=l31 lab=vdd}
T {holds pcore at vdd while disabled} 2550 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 620 0 0 {name=MEC2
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
C {lab_pin.sym} 420 590 0 0 {name=l32 lab=ncore}
C {lab_pin.sym} 380 620 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 420 650 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 620 0 0 {name=l35 lab=vss}
T {holds ncore at vss while disabled} 450 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 620 0 0 {name=MSU1
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 650 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 1080 620 0 0 {name=l37 lab=pcore}
C {lab_pin.sym} 1120 590 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1120 620 0 0 {name=l39 lab=vdd}
T {charges sense once the core conducts} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 620 0 0 {name=CSU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 590 0 0 {name=l40 lab=sense}
C {lab_pin.sym} 1800 650 0 0 {name=l41 lab=vss}
T {holds sense low until the core conducts, about 0.15 pF} 1850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 620 0 0 {name=MSU2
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
C {lab_pin.sym} 2520 590 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 2480 620 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 2520 650 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2520 620 0 0 {name=l45 lab=vss}
T {clears sense while disabled, so every enable kicks the core} 2550 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 880 0 0 {name=MSU3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 910 0 0 {name=l46 lab=kick_mid}
C {lab_pin.sym} 380 880 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 420 850 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 420 880 0 0 {name=l49 lab=vdd}
T {kick is NOR of sense and en_b} 450 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 880 0 0 {name=MSU4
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 910 0 0 {name=l50 lab=kick}
C {lab_pin.sym} 1080 880 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 1120 850 0 0 {name=l52 lab=kick_mid}
C {lab_pin.sym} 1120 880 0 0 {name=l53 lab=vdd}
T {kick is NOR of sense and en_b} 1150 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 880 0 0 {name=MSU5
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
C {lab_pin.sym} 1820 850 0 0 {name=l54 lab=kick}
C {lab_pin.sym} 1780 880 0 0 {name=l55 lab=sense}
C {lab_pin.sym} 1820 910 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l57 lab=vss}
T {kick is NOR of sense and en_b} 1850 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 880 0 0 {name=MSU6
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
C {lab_pin.sym} 2520 850 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 2480 880 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 2520 910 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2520 880 0 0 {name=l61 lab=vss}
T {kick is NOR of sense and en_b} 2550 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1140 0 0 {name=MSU7
W=1
L=1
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
C {lab_pin.sym} 420 1110 0 0 {name=l62 lab=pcore}
C {lab_pin.sym} 380 1140 0 0 {name=l63 lab=kick}
C {lab_pin.sym} 420 1170 0 0 {name=l64 lab=ncore}
C {lab_pin.sym} 420 1140 0 0 {name=l65 lab=vss}
T {start-up injection from pcore into ncore, off once sense is high} 450 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1140 0 0 {name=MNB1
W=5
L=2
nf=1
mult=2
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1170 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1080 1140 0 0 {name=l67 lab=pcore}
C {lab_pin.sym} 1120 1110 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1120 1140 0 0 {name=l69 lab=vdd}
T {nbias master feed, 2 pbias units, 20 uA} 1150 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1140 0 0 {name=MNB2
W=2.5
L=2
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1110 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1780 1140 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 1820 1170 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1820 1140 0 0 {name=l73 lab=vss}
T {nbias master diode, 2 units at 20 uA} 1850 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1140 0 0 {name=MNB3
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
C {lab_pin.sym} 2520 1110 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 2480 1140 0 0 {name=l75 lab=en_b}
C {lab_pin.sym} 2520 1170 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2520 1140 0 0 {name=l77 lab=vss}
T {pulls nbias to vss while disabled} 2550 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MPB1
W=2.5
L=2
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 380 1400 0 0 {name=l79 lab=ncore}
C {lab_pin.sym} 420 1430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l81 lab=vss}
T {pbias master feed, 2 nbias units, 20 uA} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MPB2
W=5
L=2
nf=1
mult=2
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1430 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 1080 1400 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 1120 1370 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1120 1400 0 0 {name=l85 lab=vdd}
T {pbias master diode, 2 units at 20 uA} 1150 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1400 0 0 {name=MPB3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1430 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 1780 1400 0 0 {name=l87 lab=en}
C {lab_pin.sym} 1820 1370 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l89 lab=vdd}
T {pulls pbias to vdd while disabled} 1850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1400 0 0 {name=MCH1
W=7.8
L=2
nf=1
mult=1
ad=2.262
pd=16.18
as=2.262
ps=16.18
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 1430 0 0 {name=l90 lab=follow_gate}
C {lab_pin.sym} 2480 1400 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 2520 1370 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2520 1400 0 0 {name=l93 lab=vdd}
T {replica current 15.6 uA, a quarter of the tail unit feed} 2550 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1660 0 0 {name=MCH2
W=16
L=0.5
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1630 0 0 {name=l94 lab=follow_gate}
C {lab_pin.sym} 380 1660 0 0 {name=l95 lab=follow_gate}
C {lab_pin.sym} 420 1690 0 0 {name=l96 lab=high_ref}
C {lab_pin.sym} 420 1660 0 0 {name=l97 lab=vss}
T {follower replica, a quarter of MCH4 at a quarter of its current. Body on vss, unlike MCH4, so clock_high sits a body-effect step of about 0.23 V over the diode, the part of the tail margin that does not shrink with the overdrive} 450 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1660 0 0 {name=MCH3
W=8
L=1.5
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
C {lab_pin.sym} 1120 1630 0 0 {name=l98 lab=high_ref}
C {lab_pin.sym} 1080 1660 0 0 {name=l99 lab=high_ref}
C {lab_pin.sym} 1120 1690 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1120 1660 0 0 {name=l101 lab=vss}
T {tail replica diode, L as the tail unit at 3.1 times its current density, so the tail drain sits an overdrive-scaled margin over Vdsat once the track-side device hangs under clock_high} 1150 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1920 0 0 {name=MCH4
W=32
L=0.5
nf=1
mult=2
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1890 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1920 0 0 {name=l110 lab=follow_gate}
C {lab_pin.sym} 420 1950 0 0 {name=l111 lab=clock_high}
C {lab_pin.sym} 420 1920 0 0 {name=l112 lab=clock_high}
T {clock_high follower, supplies the drivers charge, body on source} 450 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1920 0 0 {name=MCH5
W=15.625
L=2
nf=1
mult=1
ad=4.53125
pd=31.83
as=4.53125
ps=31.83
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 1890 0 0 {name=l113 lab=clock_high}
C {lab_pin.sym} 1080 1920 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1120 1950 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1120 1920 0 0 {name=l116 lab=vss}
T {follower bias 62.5 uA, four times the replica current, so the rail recovers from each driver edge within the track phase} 1150 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1920 0 0 {name=CCH model=cap_mim_m3_1 W=32 L=32 MF=12 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l117 lab=clock_high}
C {lab_pin.sym} 1800 1950 0 0 {name=l118 lab=vss}
T {clock_high decoupling, 24 pF, because each driver edge draws about 0.5 pC from it} 1850 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1920 0 0 {name=MCH6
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
C {lab_pin.sym} 2520 1890 0 0 {name=l119 lab=follow_gate}
C {lab_pin.sym} 2480 1920 0 0 {name=l120 lab=en_b}
C {lab_pin.sym} 2520 1950 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2520 1920 0 0 {name=l122 lab=vss}
T {turns the follower off while disabled} 2550 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2180 0 0 {name=MCH7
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
C {lab_pin.sym} 420 2150 0 0 {name=l123 lab=clock_high}
C {lab_pin.sym} 380 2180 0 0 {name=l124 lab=en_b}
C {lab_pin.sym} 420 2210 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 2180 0 0 {name=l126 lab=vss}
T {pulls clock_high to vss while disabled} 450 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2180 0 0 {name=MTR1
W=2.5
L=2
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 2150 0 0 {name=l127 lab=trim_drive}
C {lab_pin.sym} 1080 2180 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 1120 2210 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1120 2180 0 0 {name=l130 lab=vss}
T {bias of the sensing pfet, one nbias unit} 1150 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2180 0 0 {name=MTR2
W=20
L=2
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 2210 0 0 {name=l131 lab=trim_drive}
C {lab_pin.sym} 1780 2180 0 0 {name=l132 lab=trim_sense}
C {lab_pin.sym} 1820 2150 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1820 2180 0 0 {name=l134 lab=vdd}
T {sensing pfet, its V_SG sits across RTR} 1850 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2180 0 0 {name=RTR
W=0.69
L=521.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2500 2150 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2500 2210 0 0 {name=l136 lab=trim_sense}
C {lab_pin.sym} 2480 2180 0 0 {name=l137 lab=vss}
T {V_SG/R, 5 uA at typical} 2550 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2440 0 0 {name=MTR3
W=5
L=1
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2470 0 0 {name=l138 lab=trim_mirror}
C {lab_pin.sym} 380 2440 0 0 {name=l139 lab=trim_drive}
C {lab_pin.sym} 420 2410 0 0 {name=l140 lab=trim_sense}
C {lab_pin.sym} 420 2440 0 0 {name=l141 lab=trim_sense}
T {closes the loop, passes the RTR current, body on source} 450 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2440 0 0 {name=CTR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 2410 0 0 {name=l142 lab=trim_drive}
C {lab_pin.sym} 1100 2470 0 0 {name=l143 lab=vss}
T {dominant pole of the V_SG/R loop} 1150 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2440 0 0 {name=MTR4
W=2.5
L=4
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 2410 0 0 {name=l144 lab=trim_mirror}
C {lab_pin.sym} 1780 2440 0 0 {name=l145 lab=trim_mirror}
C {lab_pin.sym} 1820 2470 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1820 2440 0 0 {name=l147 lab=vss}
T {RTR current diode, long L to keep vdd out} 1850 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2440 0 0 {name=MTR5
W=2.42
L=4
nf=1
mult=1
ad=0.7018
pd=5.42
as=0.7018
ps=5.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 2410 0 0 {name=l148 lab=trim_ref}
C {lab_pin.sym} 2480 2440 0 0 {name=l149 lab=trim_mirror}
C {lab_pin.sym} 2520 2470 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2520 2440 0 0 {name=l151 lab=vss}
T {V_SG/R share of trim_ref, about 4.8 uA, falls with temperature} 2550 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2700 0 0 {name=MTR6
W=1
L=4
nf=1
mult=8
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2730 0 0 {name=l152 lab=trim_ref}
C {lab_pin.sym} 380 2700 0 0 {name=l153 lab=trim_ref}
C {lab_pin.sym} 420 2670 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 420 2700 0 0 {name=l155 lab=vdd}
T {trim_ref master, 8 DAC units at 0.9 uA} 450 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2700 0 0 {name=MTR7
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 2730 0 0 {name=l156 lab=trim_drive}
C {lab_pin.sym} 1080 2700 0 0 {name=l157 lab=en}
C {lab_pin.sym} 1120 2670 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1120 2700 0 0 {name=l159 lab=vdd}
T {turns the V_SG/R loop off while disabled} 1150 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2700 0 0 {name=MTR8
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
C {lab_pin.sym} 1820 2670 0 0 {name=l160 lab=trim_mirror}
C {lab_pin.sym} 1780 2700 0 0 {name=l161 lab=en_b}
C {lab_pin.sym} 1820 2730 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l163 lab=vss}
T {holds the mirror off while disabled} 1850 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2700 0 0 {name=MTR9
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 2730 0 0 {name=l164 lab=trim_ref}
C {lab_pin.sym} 2480 2700 0 0 {name=l165 lab=en}
C {lab_pin.sym} 2520 2670 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 2520 2700 0 0 {name=l167 lab=vdd}
T {pulls trim_ref to vdd while disabled} 2550 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2960 0 0 {name=MTR10
W=0.6
L=2
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2930 0 0 {name=l168 lab=trim_ref}
C {lab_pin.sym} 380 2960 0 0 {name=l169 lab=nbias}
C {lab_pin.sym} 420 2990 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 420 2960 0 0 {name=l171 lab=vss}
T {constant-gm share of trim_ref, about 2.4 uA from nbias. It rises with temperature, and with 2 parts in 3 of V_SG/R the step per code at the output stays within 1.5% from -40 to 85 C} 450 2900 0 0 0.2 0.2 {}
