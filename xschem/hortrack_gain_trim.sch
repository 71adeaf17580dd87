v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=gain5}
C {ipin.sym} 100 220 0 0 {name=p4 lab=gain4}
C {ipin.sym} 100 260 0 0 {name=p5 lab=gain3}
C {ipin.sym} 100 300 0 0 {name=p6 lab=gain2}
C {ipin.sym} 100 340 0 0 {name=p7 lab=gain1}
C {ipin.sym} 100 380 0 0 {name=p8 lab=gain0}
C {ipin.sym} 100 420 0 0 {name=p9 lab=en}
C {ipin.sym} 100 460 0 0 {name=p10 lab=hold_p}
C {ipin.sym} 100 500 0 0 {name=p11 lab=hold_n}
C {ipin.sym} 100 540 0 0 {name=p12 lab=nbias}
C {opin.sym} 100 580 0 0 {name=p13 lab=out_p}
C {opin.sym} 100 620 0 0 {name=p14 lab=out_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=ME1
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
C {lab_pin.sym} 420 130 2 0 {name=l1 lab=en_b}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 420 70 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 100 2 0 {name=l4 lab=vdd}
T {enable inverter} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=ME2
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
C {lab_pin.sym} 420 330 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 270 2 0 {name=l7 lab=en_b}
C {lab_pin.sym} 420 300 2 0 {name=l8 lab=vss}
T {enable inverter} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=MBD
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
C {lab_pin.sym} 1020 130 2 0 {name=l9 lab=tail_gate}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=tail_gate}
C {lab_pin.sym} 1020 70 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 100 2 0 {name=l12 lab=vdd}
T {tail diode, a quarter of the pbias units' current density, so the tails keep about half their V_dsat} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MBS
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
C {lab_pin.sym} 1020 330 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1020 270 2 0 {name=l15 lab=tail_gate}
C {lab_pin.sym} 1020 300 2 0 {name=l16 lab=vss}
T {one nbias unit (10 uA) into the tail diode, off when the disabled bias pulls nbias to vss. At least 1.37 V over V_dsat at all thirteen corners (operating points, sf_lowv_cold_rclow least)} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=ME5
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
C {lab_pin.sym} 1620 130 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 70 2 0 {name=l19 lab=tail_gate}
C {lab_pin.sym} 1620 100 2 0 {name=l20 lab=vdd}
T {turns the tails off when disabled} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=ME6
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
C {lab_pin.sym} 2220 330 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 2220 270 2 0 {name=l23 lab=fold_p}
C {lab_pin.sym} 2220 300 2 0 {name=l24 lab=vss}
T {holds the mirror gates at vss when disabled, so no unit conducts} 2260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 300 0 0 {name=ME7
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
C {lab_pin.sym} 2820 330 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 2820 270 2 0 {name=l27 lab=fold_n}
C {lab_pin.sym} 2820 300 2 0 {name=l28 lab=vss}
T {holds the mirror gates at vss when disabled, so no unit conducts} 2860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=MTP
W=80
L=2
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 730 2 0 {name=l29 lab=source_p}
C {lab_pin.sym} 380 700 0 0 {name=l30 lab=tail_gate}
C {lab_pin.sym} 420 670 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 700 2 0 {name=l32 lab=vdd}
T {tail, four times the diode (39 uA at typical) at a quarter of the pbias units' current density, so V_dsat is 0.20 V at typical against their 0.38 V. Least margin 0.133 V, at the n peak in track at the sf_lowv_cold_rclow crossing; 0.199 V at sf_cold (run H1)} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 700 0 0 {name=MTN
W=80
L=2
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 730 2 0 {name=l33 lab=source_n}
C {lab_pin.sym} 980 700 0 0 {name=l34 lab=tail_gate}
C {lab_pin.sym} 1020 670 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 700 2 0 {name=l36 lab=vdd}
T {tail, as MTP} 1060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MPP
W=24
L=0.5
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1030 2 0 {name=l37 lab=fold_p}
C {lab_pin.sym} 380 1000 0 0 {name=l38 lab=hold_p}
C {lab_pin.sym} 420 970 2 0 {name=l39 lab=source_p}
C {lab_pin.sym} 420 1000 2 0 {name=l40 lab=vdd}
T {sense pair, short and wide for a low V_SG under the tail at sf_cold, 12 um2 of gate on the hold node. Body on vdd: the body effect lifts the threshold most at 3.6 V and keeps the pair saturated over its diode at the hot trough. Least margin 0.118 V, at the held trough at the fs_lowv_hot_rclow crossing; 0.163 V at fs_hot (run H1)} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MPN
W=24
L=0.5
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 1030 2 0 {name=l41 lab=fold_n}
C {lab_pin.sym} 980 1000 0 0 {name=l42 lab=hold_n}
C {lab_pin.sym} 1020 970 2 0 {name=l43 lab=source_n}
C {lab_pin.sym} 1020 1000 2 0 {name=l44 lab=vdd}
T {sense pair, as MPP} 1060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RD
W=1
L=88
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l45 lab=source_p}
C {lab_pin.sym} 1600 930 0 0 {name=l46 lab=source_n}
C {lab_pin.sym} 1580 900 0 0 {name=l47 lab=vdd}
T {degeneration, 29.0 kOhm in the kit's model at 27 C (about 325 Ohm a square over 88 squares and 380 Ohm of ends), for +/-2.5% of held gain at typical with the pair's own 2/(gm+gmb) of about 4 kOhm} 1650 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1300 0 0 {name=MLP
W=45.36
L=8
nf=63
mult=1
ad=6.6816
pd=64.64
as=6.6816
ps=64.64
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1330 2 0 {name=l48 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l49 lab=fold_p}
C {lab_pin.sym} 420 1270 2 0 {name=l50 lab=fold_p}
C {lab_pin.sym} 420 1300 2 0 {name=l51 lab=vss}
T {diode load, 63 fingers of the unit's size, so the 63 units copy one diode current. W=0.72 L=8 for 1.5 times the W/L of W=0.6 L=10 at the same area: V_GS 1.39 V against 1.53 V at the fs_lowv_hot_rclow crossing, where the sense pair went into triode at the held trough. W=1.2 L=10 slowed the correction pole, and settling at code 63 read 0.39 mV at sf_cold} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1300 0 0 {name=MLN
W=45.36
L=8
nf=63
mult=1
ad=6.6816
pd=64.64
as=6.6816
ps=64.64
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 1330 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 980 1300 0 0 {name=l53 lab=fold_n}
C {lab_pin.sym} 1020 1270 2 0 {name=l54 lab=fold_n}
C {lab_pin.sym} 1020 1300 2 0 {name=l55 lab=vss}
T {diode load, as MLP} 1060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MD5A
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
C {lab_pin.sym} 420 1830 2 0 {name=l56 lab=bit5_b}
C {lab_pin.sym} 380 1800 0 0 {name=l57 lab=gain5}
C {lab_pin.sym} 420 1770 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 420 1800 2 0 {name=l59 lab=vdd}
T {bit 5 driver, complement} 460 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2000 0 0 {name=MD5B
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
C {lab_pin.sym} 420 2030 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l61 lab=gain5}
C {lab_pin.sym} 420 1970 2 0 {name=l62 lab=bit5_b}
C {lab_pin.sym} 420 2000 2 0 {name=l63 lab=vss}
T {bit 5 driver, complement} 460 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1800 0 0 {name=MD5C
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
C {lab_pin.sym} 1020 1830 2 0 {name=l64 lab=bit5}
C {lab_pin.sym} 980 1800 0 0 {name=l65 lab=bit5_b}
C {lab_pin.sym} 1020 1770 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 1800 2 0 {name=l67 lab=vdd}
T {bit 5 driver, true} 1060 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2000 0 0 {name=MD5D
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
C {lab_pin.sym} 1020 2030 2 0 {name=l68 lab=vss}
C {lab_pin.sym} 980 2000 0 0 {name=l69 lab=bit5_b}
C {lab_pin.sym} 1020 1970 2 0 {name=l70 lab=bit5}
C {lab_pin.sym} 1020 2000 2 0 {name=l71 lab=vss}
T {bit 5 driver, true} 1060 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MS5PS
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
C {lab_pin.sym} 1620 1830 2 0 {name=l72 lab=copy5_p}
C {lab_pin.sym} 1580 1800 0 0 {name=l73 lab=bit5_b}
C {lab_pin.sym} 1620 1770 2 0 {name=l74 lab=out_p}
C {lab_pin.sym} 1620 1800 2 0 {name=l75 lab=out_p}
T {bit 5 p copy to out_p when set, body on the output so the threshold stays low at the 1.5 V fs_hot trough; width scaled with the bit's current} 1660 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2000 0 0 {name=MS5PC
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
C {lab_pin.sym} 1620 2030 2 0 {name=l76 lab=copy5_p}
C {lab_pin.sym} 1580 2000 0 0 {name=l77 lab=bit5}
C {lab_pin.sym} 1620 1970 2 0 {name=l78 lab=out_n}
C {lab_pin.sym} 1620 2000 2 0 {name=l79 lab=out_n}
T {bit 5 p copy to out_n when clear} 1660 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1800 0 0 {name=MS5NS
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
C {lab_pin.sym} 2220 1830 2 0 {name=l80 lab=copy5_n}
C {lab_pin.sym} 2180 1800 0 0 {name=l81 lab=bit5_b}
C {lab_pin.sym} 2220 1770 2 0 {name=l82 lab=out_n}
C {lab_pin.sym} 2220 1800 2 0 {name=l83 lab=out_n}
T {bit 5 n copy to out_n when set} 2260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2000 0 0 {name=MS5NC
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
C {lab_pin.sym} 2220 2030 2 0 {name=l84 lab=copy5_n}
C {lab_pin.sym} 2180 2000 0 0 {name=l85 lab=bit5}
C {lab_pin.sym} 2220 1970 2 0 {name=l86 lab=out_p}
C {lab_pin.sym} 2220 2000 2 0 {name=l87 lab=out_p}
T {bit 5 n copy to out_p when clear} 2260 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1800 0 0 {name=MUP5
W=0.72
L=8
nf=1
mult=32
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 1830 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 2780 1800 0 0 {name=l89 lab=fold_p}
C {lab_pin.sym} 2820 1770 2 0 {name=l90 lab=copy5_p}
C {lab_pin.sym} 2820 1800 2 0 {name=l91 lab=vss}
T {bit 5, 32 units of W=0.72 L=8 as one device with mult, since they always switch together. The unit's current sigma goes with 1/L, about 1.25 times that of W=0.6 L=10, and the correction pole is about 1.27 times faster (estimates)} 2860 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2000 0 0 {name=MUN5
W=0.72
L=8
nf=1
mult=32
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 2030 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 2780 2000 0 0 {name=l93 lab=fold_n}
C {lab_pin.sym} 2820 1970 2 0 {name=l94 lab=copy5_n}
C {lab_pin.sym} 2820 2000 2 0 {name=l95 lab=vss}
T {bit 5, 32 units, n copy} 2860 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2300 0 0 {name=MD4A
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
C {lab_pin.sym} 420 2330 2 0 {name=l96 lab=bit4_b}
C {lab_pin.sym} 380 2300 0 0 {name=l97 lab=gain4}
C {lab_pin.sym} 420 2270 2 0 {name=l98 lab=vdd}
C {lab_pin.sym} 420 2300 2 0 {name=l99 lab=vdd}
T {bit 4 driver, complement} 460 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2500 0 0 {name=MD4B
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
C {lab_pin.sym} 420 2530 2 0 {name=l100 lab=vss}
C {lab_pin.sym} 380 2500 0 0 {name=l101 lab=gain4}
C {lab_pin.sym} 420 2470 2 0 {name=l102 lab=bit4_b}
C {lab_pin.sym} 420 2500 2 0 {name=l103 lab=vss}
T {bit 4 driver, complement} 460 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2300 0 0 {name=MD4C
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
C {lab_pin.sym} 1020 2330 2 0 {name=l104 lab=bit4}
C {lab_pin.sym} 980 2300 0 0 {name=l105 lab=bit4_b}
C {lab_pin.sym} 1020 2270 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1020 2300 2 0 {name=l107 lab=vdd}
T {bit 4 driver, true} 1060 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2500 0 0 {name=MD4D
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
C {lab_pin.sym} 1020 2530 2 0 {name=l108 lab=vss}
C {lab_pin.sym} 980 2500 0 0 {name=l109 lab=bit4_b}
C {lab_pin.sym} 1020 2470 2 0 {name=l110 lab=bit4}
C {lab_pin.sym} 1020 2500 2 0 {name=l111 lab=vss}
T {bit 4 driver, true} 1060 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2300 0 0 {name=MS4PS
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
C {lab_pin.sym} 1620 2330 2 0 {name=l112 lab=copy4_p}
C {lab_pin.sym} 1580 2300 0 0 {name=l113 lab=bit4_b}
C {lab_pin.sym} 1620 2270 2 0 {name=l114 lab=out_p}
C {lab_pin.sym} 1620 2300 2 0 {name=l115 lab=out_p}
T {bit 4 p copy to out_p when set} 1660 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2500 0 0 {name=MS4PC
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
C {lab_pin.sym} 1620 2530 2 0 {name=l116 lab=copy4_p}
C {lab_pin.sym} 1580 2500 0 0 {name=l117 lab=bit4}
C {lab_pin.sym} 1620 2470 2 0 {name=l118 lab=out_n}
C {lab_pin.sym} 1620 2500 2 0 {name=l119 lab=out_n}
T {bit 4 p copy to out_n when clear} 1660 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2300 0 0 {name=MS4NS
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
C {lab_pin.sym} 2220 2330 2 0 {name=l120 lab=copy4_n}
C {lab_pin.sym} 2180 2300 0 0 {name=l121 lab=bit4_b}
C {lab_pin.sym} 2220 2270 2 0 {name=l122 lab=out_n}
C {lab_pin.sym} 2220 2300 2 0 {name=l123 lab=out_n}
T {bit 4 n copy to out_n when set} 2260 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2500 0 0 {name=MS4NC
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
C {lab_pin.sym} 2220 2530 2 0 {name=l124 lab=copy4_n}
C {lab_pin.sym} 2180 2500 0 0 {name=l125 lab=bit4}
C {lab_pin.sym} 2220 2470 2 0 {name=l126 lab=out_p}
C {lab_pin.sym} 2220 2500 2 0 {name=l127 lab=out_p}
T {bit 4 n copy to out_p when clear} 2260 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2300 0 0 {name=MUP4
W=0.72
L=8
nf=1
mult=16
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 2330 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 2780 2300 0 0 {name=l129 lab=fold_p}
C {lab_pin.sym} 2820 2270 2 0 {name=l130 lab=copy4_p}
C {lab_pin.sym} 2820 2300 2 0 {name=l131 lab=vss}
T {bit 4, 16 units, p copy} 2860 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2500 0 0 {name=MUN4
W=0.72
L=8
nf=1
mult=16
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 2530 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 2780 2500 0 0 {name=l133 lab=fold_n}
C {lab_pin.sym} 2820 2470 2 0 {name=l134 lab=copy4_n}
C {lab_pin.sym} 2820 2500 2 0 {name=l135 lab=vss}
T {bit 4, 16 units, n copy} 2860 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2800 0 0 {name=MD3A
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
C {lab_pin.sym} 420 2830 2 0 {name=l136 lab=bit3_b}
C {lab_pin.sym} 380 2800 0 0 {name=l137 lab=gain3}
C {lab_pin.sym} 420 2770 2 0 {name=l138 lab=vdd}
C {lab_pin.sym} 420 2800 2 0 {name=l139 lab=vdd}
T {bit 3 driver, complement} 460 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MD3B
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
C {lab_pin.sym} 420 3030 2 0 {name=l140 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l141 lab=gain3}
C {lab_pin.sym} 420 2970 2 0 {name=l142 lab=bit3_b}
C {lab_pin.sym} 420 3000 2 0 {name=l143 lab=vss}
T {bit 3 driver, complement} 460 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2800 0 0 {name=MD3C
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
C {lab_pin.sym} 1020 2830 2 0 {name=l144 lab=bit3}
C {lab_pin.sym} 980 2800 0 0 {name=l145 lab=bit3_b}
C {lab_pin.sym} 1020 2770 2 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 2800 2 0 {name=l147 lab=vdd}
T {bit 3 driver, true} 1060 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3000 0 0 {name=MD3D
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
C {lab_pin.sym} 1020 3030 2 0 {name=l148 lab=vss}
C {lab_pin.sym} 980 3000 0 0 {name=l149 lab=bit3_b}
C {lab_pin.sym} 1020 2970 2 0 {name=l150 lab=bit3}
C {lab_pin.sym} 1020 3000 2 0 {name=l151 lab=vss}
T {bit 3 driver, true} 1060 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2800 0 0 {name=MS3PS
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
C {lab_pin.sym} 1620 2830 2 0 {name=l152 lab=copy3_p}
C {lab_pin.sym} 1580 2800 0 0 {name=l153 lab=bit3_b}
C {lab_pin.sym} 1620 2770 2 0 {name=l154 lab=out_p}
C {lab_pin.sym} 1620 2800 2 0 {name=l155 lab=out_p}
T {bit 3 p copy to out_p when set} 1660 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3000 0 0 {name=MS3PC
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
C {lab_pin.sym} 1620 3030 2 0 {name=l156 lab=copy3_p}
C {lab_pin.sym} 1580 3000 0 0 {name=l157 lab=bit3}
C {lab_pin.sym} 1620 2970 2 0 {name=l158 lab=out_n}
C {lab_pin.sym} 1620 3000 2 0 {name=l159 lab=out_n}
T {bit 3 p copy to out_n when clear} 1660 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2800 0 0 {name=MS3NS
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
C {lab_pin.sym} 2220 2830 2 0 {name=l160 lab=copy3_n}
C {lab_pin.sym} 2180 2800 0 0 {name=l161 lab=bit3_b}
C {lab_pin.sym} 2220 2770 2 0 {name=l162 lab=out_n}
C {lab_pin.sym} 2220 2800 2 0 {name=l163 lab=out_n}
T {bit 3 n copy to out_n when set} 2260 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3000 0 0 {name=MS3NC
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
C {lab_pin.sym} 2220 3030 2 0 {name=l164 lab=copy3_n}
C {lab_pin.sym} 2180 3000 0 0 {name=l165 lab=bit3}
C {lab_pin.sym} 2220 2970 2 0 {name=l166 lab=out_p}
C {lab_pin.sym} 2220 3000 2 0 {name=l167 lab=out_p}
T {bit 3 n copy to out_p when clear} 2260 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2800 0 0 {name=MUP3
W=0.72
L=8
nf=1
mult=8
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 2830 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 2780 2800 0 0 {name=l169 lab=fold_p}
C {lab_pin.sym} 2820 2770 2 0 {name=l170 lab=copy3_p}
C {lab_pin.sym} 2820 2800 2 0 {name=l171 lab=vss}
T {bit 3, 8 units, p copy} 2860 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3000 0 0 {name=MUN3
W=0.72
L=8
nf=1
mult=8
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 3030 2 0 {name=l172 lab=vss}
C {lab_pin.sym} 2780 3000 0 0 {name=l173 lab=fold_n}
C {lab_pin.sym} 2820 2970 2 0 {name=l174 lab=copy3_n}
C {lab_pin.sym} 2820 3000 2 0 {name=l175 lab=vss}
T {bit 3, 8 units, n copy} 2860 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3300 0 0 {name=MD2A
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
C {lab_pin.sym} 420 3330 2 0 {name=l176 lab=bit2_b}
C {lab_pin.sym} 380 3300 0 0 {name=l177 lab=gain2}
C {lab_pin.sym} 420 3270 2 0 {name=l178 lab=vdd}
C {lab_pin.sym} 420 3300 2 0 {name=l179 lab=vdd}
T {bit 2 driver, complement} 460 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3500 0 0 {name=MD2B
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
C {lab_pin.sym} 420 3530 2 0 {name=l180 lab=vss}
C {lab_pin.sym} 380 3500 0 0 {name=l181 lab=gain2}
C {lab_pin.sym} 420 3470 2 0 {name=l182 lab=bit2_b}
C {lab_pin.sym} 420 3500 2 0 {name=l183 lab=vss}
T {bit 2 driver, complement} 460 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3300 0 0 {name=MD2C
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
C {lab_pin.sym} 1020 3330 2 0 {name=l184 lab=bit2}
C {lab_pin.sym} 980 3300 0 0 {name=l185 lab=bit2_b}
C {lab_pin.sym} 1020 3270 2 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1020 3300 2 0 {name=l187 lab=vdd}
T {bit 2 driver, true} 1060 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3500 0 0 {name=MD2D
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
C {lab_pin.sym} 1020 3530 2 0 {name=l188 lab=vss}
C {lab_pin.sym} 980 3500 0 0 {name=l189 lab=bit2_b}
C {lab_pin.sym} 1020 3470 2 0 {name=l190 lab=bit2}
C {lab_pin.sym} 1020 3500 2 0 {name=l191 lab=vss}
T {bit 2 driver, true} 1060 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3300 0 0 {name=MS2PS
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
C {lab_pin.sym} 1620 3330 2 0 {name=l192 lab=copy2_p}
C {lab_pin.sym} 1580 3300 0 0 {name=l193 lab=bit2_b}
C {lab_pin.sym} 1620 3270 2 0 {name=l194 lab=out_p}
C {lab_pin.sym} 1620 3300 2 0 {name=l195 lab=out_p}
T {bit 2 p copy to out_p when set} 1660 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3500 0 0 {name=MS2PC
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
C {lab_pin.sym} 1620 3530 2 0 {name=l196 lab=copy2_p}
C {lab_pin.sym} 1580 3500 0 0 {name=l197 lab=bit2}
C {lab_pin.sym} 1620 3470 2 0 {name=l198 lab=out_n}
C {lab_pin.sym} 1620 3500 2 0 {name=l199 lab=out_n}
T {bit 2 p copy to out_n when clear} 1660 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3300 0 0 {name=MS2NS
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
C {lab_pin.sym} 2220 3330 2 0 {name=l200 lab=copy2_n}
C {lab_pin.sym} 2180 3300 0 0 {name=l201 lab=bit2_b}
C {lab_pin.sym} 2220 3270 2 0 {name=l202 lab=out_n}
C {lab_pin.sym} 2220 3300 2 0 {name=l203 lab=out_n}
T {bit 2 n copy to out_n when set} 2260 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3500 0 0 {name=MS2NC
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
C {lab_pin.sym} 2220 3530 2 0 {name=l204 lab=copy2_n}
C {lab_pin.sym} 2180 3500 0 0 {name=l205 lab=bit2}
C {lab_pin.sym} 2220 3470 2 0 {name=l206 lab=out_p}
C {lab_pin.sym} 2220 3500 2 0 {name=l207 lab=out_p}
T {bit 2 n copy to out_p when clear} 2260 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3300 0 0 {name=MUP2
W=0.72
L=8
nf=1
mult=4
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 3330 2 0 {name=l208 lab=vss}
C {lab_pin.sym} 2780 3300 0 0 {name=l209 lab=fold_p}
C {lab_pin.sym} 2820 3270 2 0 {name=l210 lab=copy2_p}
C {lab_pin.sym} 2820 3300 2 0 {name=l211 lab=vss}
T {bit 2, 4 units, p copy} 2860 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3500 0 0 {name=MUN2
W=0.72
L=8
nf=1
mult=4
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 3530 2 0 {name=l212 lab=vss}
C {lab_pin.sym} 2780 3500 0 0 {name=l213 lab=fold_n}
C {lab_pin.sym} 2820 3470 2 0 {name=l214 lab=copy2_n}
C {lab_pin.sym} 2820 3500 2 0 {name=l215 lab=vss}
T {bit 2, 4 units, n copy} 2860 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3800 0 0 {name=MD1A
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
C {lab_pin.sym} 420 3830 2 0 {name=l216 lab=bit1_b}
C {lab_pin.sym} 380 3800 0 0 {name=l217 lab=gain1}
C {lab_pin.sym} 420 3770 2 0 {name=l218 lab=vdd}
C {lab_pin.sym} 420 3800 2 0 {name=l219 lab=vdd}
T {bit 1 driver, complement} 460 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4000 0 0 {name=MD1B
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
C {lab_pin.sym} 420 4030 2 0 {name=l220 lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l221 lab=gain1}
C {lab_pin.sym} 420 3970 2 0 {name=l222 lab=bit1_b}
C {lab_pin.sym} 420 4000 2 0 {name=l223 lab=vss}
T {bit 1 driver, complement} 460 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3800 0 0 {name=MD1C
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
C {lab_pin.sym} 1020 3830 2 0 {name=l224 lab=bit1}
C {lab_pin.sym} 980 3800 0 0 {name=l225 lab=bit1_b}
C {lab_pin.sym} 1020 3770 2 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1020 3800 2 0 {name=l227 lab=vdd}
T {bit 1 driver, true} 1060 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 4000 0 0 {name=MD1D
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
C {lab_pin.sym} 1020 4030 2 0 {name=l228 lab=vss}
C {lab_pin.sym} 980 4000 0 0 {name=l229 lab=bit1_b}
C {lab_pin.sym} 1020 3970 2 0 {name=l230 lab=bit1}
C {lab_pin.sym} 1020 4000 2 0 {name=l231 lab=vss}
T {bit 1 driver, true} 1060 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3800 0 0 {name=MS1PS
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 3830 2 0 {name=l232 lab=copy1_p}
C {lab_pin.sym} 1580 3800 0 0 {name=l233 lab=bit1_b}
C {lab_pin.sym} 1620 3770 2 0 {name=l234 lab=out_p}
C {lab_pin.sym} 1620 3800 2 0 {name=l235 lab=out_p}
T {bit 1 p copy to out_p when set} 1660 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 4000 0 0 {name=MS1PC
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 4030 2 0 {name=l236 lab=copy1_p}
C {lab_pin.sym} 1580 4000 0 0 {name=l237 lab=bit1}
C {lab_pin.sym} 1620 3970 2 0 {name=l238 lab=out_n}
C {lab_pin.sym} 1620 4000 2 0 {name=l239 lab=out_n}
T {bit 1 p copy to out_n when clear} 1660 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 3800 0 0 {name=MS1NS
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 3830 2 0 {name=l240 lab=copy1_n}
C {lab_pin.sym} 2180 3800 0 0 {name=l241 lab=bit1_b}
C {lab_pin.sym} 2220 3770 2 0 {name=l242 lab=out_n}
C {lab_pin.sym} 2220 3800 2 0 {name=l243 lab=out_n}
T {bit 1 n copy to out_n when set} 2260 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4000 0 0 {name=MS1NC
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 4030 2 0 {name=l244 lab=copy1_n}
C {lab_pin.sym} 2180 4000 0 0 {name=l245 lab=bit1}
C {lab_pin.sym} 2220 3970 2 0 {name=l246 lab=out_p}
C {lab_pin.sym} 2220 4000 2 0 {name=l247 lab=out_p}
T {bit 1 n copy to out_p when clear} 2260 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3800 0 0 {name=MUP1
W=0.72
L=8
nf=1
mult=2
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 3830 2 0 {name=l248 lab=vss}
C {lab_pin.sym} 2780 3800 0 0 {name=l249 lab=fold_p}
C {lab_pin.sym} 2820 3770 2 0 {name=l250 lab=copy1_p}
C {lab_pin.sym} 2820 3800 2 0 {name=l251 lab=vss}
T {bit 1, 2 units, p copy} 2860 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 4000 0 0 {name=MUN1
W=0.72
L=8
nf=1
mult=2
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 4030 2 0 {name=l252 lab=vss}
C {lab_pin.sym} 2780 4000 0 0 {name=l253 lab=fold_n}
C {lab_pin.sym} 2820 3970 2 0 {name=l254 lab=copy1_n}
C {lab_pin.sym} 2820 4000 2 0 {name=l255 lab=vss}
T {bit 1, 2 units, n copy} 2860 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 4300 0 0 {name=MD0A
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
C {lab_pin.sym} 420 4330 2 0 {name=l256 lab=bit0_b}
C {lab_pin.sym} 380 4300 0 0 {name=l257 lab=gain0}
C {lab_pin.sym} 420 4270 2 0 {name=l258 lab=vdd}
C {lab_pin.sym} 420 4300 2 0 {name=l259 lab=vdd}
T {bit 0 driver, complement} 460 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4500 0 0 {name=MD0B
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
C {lab_pin.sym} 420 4530 2 0 {name=l260 lab=vss}
C {lab_pin.sym} 380 4500 0 0 {name=l261 lab=gain0}
C {lab_pin.sym} 420 4470 2 0 {name=l262 lab=bit0_b}
C {lab_pin.sym} 420 4500 2 0 {name=l263 lab=vss}
T {bit 0 driver, complement} 460 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 4300 0 0 {name=MD0C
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
C {lab_pin.sym} 1020 4330 2 0 {name=l264 lab=bit0}
C {lab_pin.sym} 980 4300 0 0 {name=l265 lab=bit0_b}
C {lab_pin.sym} 1020 4270 2 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1020 4300 2 0 {name=l267 lab=vdd}
T {bit 0 driver, true} 1060 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 4500 0 0 {name=MD0D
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
C {lab_pin.sym} 1020 4530 2 0 {name=l268 lab=vss}
C {lab_pin.sym} 980 4500 0 0 {name=l269 lab=bit0_b}
C {lab_pin.sym} 1020 4470 2 0 {name=l270 lab=bit0}
C {lab_pin.sym} 1020 4500 2 0 {name=l271 lab=vss}
T {bit 0 driver, true} 1060 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 4300 0 0 {name=MS0PS
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 4330 2 0 {name=l272 lab=copy0_p}
C {lab_pin.sym} 1580 4300 0 0 {name=l273 lab=bit0_b}
C {lab_pin.sym} 1620 4270 2 0 {name=l274 lab=out_p}
C {lab_pin.sym} 1620 4300 2 0 {name=l275 lab=out_p}
T {bit 0 p copy to out_p when set} 1660 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 4500 0 0 {name=MS0PC
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 4530 2 0 {name=l276 lab=copy0_p}
C {lab_pin.sym} 1580 4500 0 0 {name=l277 lab=bit0}
C {lab_pin.sym} 1620 4470 2 0 {name=l278 lab=out_n}
C {lab_pin.sym} 1620 4500 2 0 {name=l279 lab=out_n}
T {bit 0 p copy to out_n when clear} 1660 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4300 0 0 {name=MS0NS
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 4330 2 0 {name=l280 lab=copy0_n}
C {lab_pin.sym} 2180 4300 0 0 {name=l281 lab=bit0_b}
C {lab_pin.sym} 2220 4270 2 0 {name=l282 lab=out_n}
C {lab_pin.sym} 2220 4300 2 0 {name=l283 lab=out_n}
T {bit 0 n copy to out_n when set} 2260 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 4500 0 0 {name=MS0NC
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 4530 2 0 {name=l284 lab=copy0_n}
C {lab_pin.sym} 2180 4500 0 0 {name=l285 lab=bit0}
C {lab_pin.sym} 2220 4470 2 0 {name=l286 lab=out_p}
C {lab_pin.sym} 2220 4500 2 0 {name=l287 lab=out_p}
T {bit 0 n copy to out_p when clear} 2260 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 4300 0 0 {name=MUP0
W=0.72
L=8
nf=1
mult=1
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 4330 2 0 {name=l288 lab=vss}
C {lab_pin.sym} 2780 4300 0 0 {name=l289 lab=fold_p}
C {lab_pin.sym} 2820 4270 2 0 {name=l290 lab=copy0_p}
C {lab_pin.sym} 2820 4300 2 0 {name=l291 lab=vss}
T {bit 0, 1 unit, p copy} 2860 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 4500 0 0 {name=MUN0
W=0.72
L=8
nf=1
mult=1
ad=0.2088
pd=2.02
as=0.2088
ps=2.02
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 4530 2 0 {name=l292 lab=vss}
C {lab_pin.sym} 2780 4500 0 0 {name=l293 lab=fold_n}
C {lab_pin.sym} 2820 4470 2 0 {name=l294 lab=copy0_n}
C {lab_pin.sym} 2820 4500 2 0 {name=l295 lab=vss}
T {bit 0, 1 unit, n copy} 2860 4450 0 0 0.2 0.2 {}
