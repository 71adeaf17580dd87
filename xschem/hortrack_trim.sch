v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=trim5}
C {ipin.sym} 100 220 0 0 {name=p4 lab=trim4}
C {ipin.sym} 100 260 0 0 {name=p5 lab=trim3}
C {ipin.sym} 100 300 0 0 {name=p6 lab=trim2}
C {ipin.sym} 100 340 0 0 {name=p7 lab=trim1}
C {ipin.sym} 100 380 0 0 {name=p8 lab=trim0}
C {ipin.sym} 100 420 0 0 {name=p9 lab=en}
C {ipin.sym} 100 460 0 0 {name=p10 lab=trim_ref}
C {opin.sym} 100 500 0 0 {name=p11 lab=out_p}
C {opin.sym} 100 540 0 0 {name=p12 lab=out_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 150 0 0 {name=ME1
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
C {lab_pin.sym} 420 180 2 0 {name=l1 lab=en_b}
C {lab_pin.sym} 380 150 0 0 {name=l2 lab=en}
C {lab_pin.sym} 420 120 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 150 2 0 {name=l4 lab=vdd}
T {enable inverter} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 350 0 0 {name=ME2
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
C {lab_pin.sym} 420 320 2 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 350 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 380 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 350 2 0 {name=l8 lab=vss}
T {enable inverter} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 150 0 0 {name=ME3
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
C {lab_pin.sym} 820 180 2 0 {name=l9 lab=unit_gate}
C {lab_pin.sym} 780 150 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 820 120 2 0 {name=l11 lab=trim_ref}
C {lab_pin.sym} 820 150 2 0 {name=l12 lab=vdd}
T {pass gate from trim_ref, p side} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 350 0 0 {name=ME4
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
C {lab_pin.sym} 820 320 2 0 {name=l13 lab=trim_ref}
C {lab_pin.sym} 780 350 0 0 {name=l14 lab=en}
C {lab_pin.sym} 820 380 2 0 {name=l15 lab=unit_gate}
C {lab_pin.sym} 820 350 2 0 {name=l16 lab=vss}
T {pass gate, n side, for trim_ref near 1.5 V at slow_cold} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 150 0 0 {name=ME5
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
C {lab_pin.sym} 1220 180 2 0 {name=l17 lab=unit_gate}
C {lab_pin.sym} 1180 150 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1220 120 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 150 2 0 {name=l20 lab=vdd}
T {unit gates to vdd when disabled, no current} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3200 0 0 {name=MD0A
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
C {lab_pin.sym} 420 3230 2 0 {name=l21 lab=bit0_b}
C {lab_pin.sym} 380 3200 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 420 3170 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 3200 2 0 {name=l24 lab=vdd}
T {bit 0 driver, complement} 460 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3400 0 0 {name=MD0B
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
C {lab_pin.sym} 420 3370 2 0 {name=l25 lab=bit0_b}
C {lab_pin.sym} 380 3400 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 420 3430 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 3400 2 0 {name=l28 lab=vss}
T {bit 0 driver, complement} 460 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3200 0 0 {name=MD0C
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
C {lab_pin.sym} 820 3230 2 0 {name=l29 lab=bit0}
C {lab_pin.sym} 780 3200 0 0 {name=l30 lab=bit0_b}
C {lab_pin.sym} 820 3170 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 3200 2 0 {name=l32 lab=vdd}
T {bit 0 driver, true} 860 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3400 0 0 {name=MD0D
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
C {lab_pin.sym} 820 3370 2 0 {name=l33 lab=bit0}
C {lab_pin.sym} 780 3400 0 0 {name=l34 lab=bit0_b}
C {lab_pin.sym} 820 3430 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 3400 2 0 {name=l36 lab=vss}
T {bit 0 driver, true} 860 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3200 0 0 {name=MS0P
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
C {lab_pin.sym} 1220 3230 2 0 {name=l37 lab=out_p}
C {lab_pin.sym} 1180 3200 0 0 {name=l38 lab=bit0_b}
C {lab_pin.sym} 1220 3170 2 0 {name=l39 lab=tail0}
C {lab_pin.sym} 1220 3200 2 0 {name=l40 lab=vdd}
T {bit 0 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3400 0 0 {name=MS0N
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
C {lab_pin.sym} 1220 3430 2 0 {name=l41 lab=out_n}
C {lab_pin.sym} 1180 3400 0 0 {name=l42 lab=bit0}
C {lab_pin.sym} 1220 3370 2 0 {name=l43 lab=tail0}
C {lab_pin.sym} 1220 3400 2 0 {name=l44 lab=vdd}
T {bit 0 to out_n when clear} 1260 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2700 0 0 {name=MD1A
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
C {lab_pin.sym} 420 2730 2 0 {name=l49 lab=bit1_b}
C {lab_pin.sym} 380 2700 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 420 2670 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 2700 2 0 {name=l52 lab=vdd}
T {bit 1 driver, complement} 460 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2900 0 0 {name=MD1B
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
C {lab_pin.sym} 420 2870 2 0 {name=l53 lab=bit1_b}
C {lab_pin.sym} 380 2900 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 420 2930 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 2900 2 0 {name=l56 lab=vss}
T {bit 1 driver, complement} 460 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2700 0 0 {name=MD1C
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
C {lab_pin.sym} 820 2730 2 0 {name=l57 lab=bit1}
C {lab_pin.sym} 780 2700 0 0 {name=l58 lab=bit1_b}
C {lab_pin.sym} 820 2670 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 2700 2 0 {name=l60 lab=vdd}
T {bit 1 driver, true} 860 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2900 0 0 {name=MD1D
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
C {lab_pin.sym} 820 2870 2 0 {name=l61 lab=bit1}
C {lab_pin.sym} 780 2900 0 0 {name=l62 lab=bit1_b}
C {lab_pin.sym} 820 2930 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 2900 2 0 {name=l64 lab=vss}
T {bit 1 driver, true} 860 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2700 0 0 {name=MS1P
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
C {lab_pin.sym} 1220 2730 2 0 {name=l65 lab=out_p}
C {lab_pin.sym} 1180 2700 0 0 {name=l66 lab=bit1_b}
C {lab_pin.sym} 1220 2670 2 0 {name=l67 lab=tail1}
C {lab_pin.sym} 1220 2700 2 0 {name=l68 lab=vdd}
T {bit 1 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2900 0 0 {name=MS1N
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
C {lab_pin.sym} 1220 2930 2 0 {name=l69 lab=out_n}
C {lab_pin.sym} 1180 2900 0 0 {name=l70 lab=bit1}
C {lab_pin.sym} 1220 2870 2 0 {name=l71 lab=tail1}
C {lab_pin.sym} 1220 2900 2 0 {name=l72 lab=vdd}
T {bit 1 to out_n when clear} 1260 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2200 0 0 {name=MD2A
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
C {lab_pin.sym} 420 2230 2 0 {name=l81 lab=bit2_b}
C {lab_pin.sym} 380 2200 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 420 2170 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 2200 2 0 {name=l84 lab=vdd}
T {bit 2 driver, complement} 460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MD2B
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
C {lab_pin.sym} 420 2370 2 0 {name=l85 lab=bit2_b}
C {lab_pin.sym} 380 2400 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 420 2430 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 2400 2 0 {name=l88 lab=vss}
T {bit 2 driver, complement} 460 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2200 0 0 {name=MD2C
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
C {lab_pin.sym} 820 2230 2 0 {name=l89 lab=bit2}
C {lab_pin.sym} 780 2200 0 0 {name=l90 lab=bit2_b}
C {lab_pin.sym} 820 2170 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 2200 2 0 {name=l92 lab=vdd}
T {bit 2 driver, true} 860 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MD2D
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
C {lab_pin.sym} 820 2370 2 0 {name=l93 lab=bit2}
C {lab_pin.sym} 780 2400 0 0 {name=l94 lab=bit2_b}
C {lab_pin.sym} 820 2430 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 2400 2 0 {name=l96 lab=vss}
T {bit 2 driver, true} 860 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=MS2P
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
C {lab_pin.sym} 1220 2230 2 0 {name=l97 lab=out_p}
C {lab_pin.sym} 1180 2200 0 0 {name=l98 lab=bit2_b}
C {lab_pin.sym} 1220 2170 2 0 {name=l99 lab=tail2}
C {lab_pin.sym} 1220 2200 2 0 {name=l100 lab=vdd}
T {bit 2 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MS2N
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
C {lab_pin.sym} 1220 2430 2 0 {name=l101 lab=out_n}
C {lab_pin.sym} 1180 2400 0 0 {name=l102 lab=bit2}
C {lab_pin.sym} 1220 2370 2 0 {name=l103 lab=tail2}
C {lab_pin.sym} 1220 2400 2 0 {name=l104 lab=vdd}
T {bit 2 to out_n when clear} 1260 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1700 0 0 {name=MD3A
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
C {lab_pin.sym} 420 1730 2 0 {name=l121 lab=bit3_b}
C {lab_pin.sym} 380 1700 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 420 1670 2 0 {name=l123 lab=vdd}
C {lab_pin.sym} 420 1700 2 0 {name=l124 lab=vdd}
T {bit 3 driver, complement} 460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1900 0 0 {name=MD3B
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
C {lab_pin.sym} 420 1870 2 0 {name=l125 lab=bit3_b}
C {lab_pin.sym} 380 1900 0 0 {name=l126 lab=trim3}
C {lab_pin.sym} 420 1930 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1900 2 0 {name=l128 lab=vss}
T {bit 3 driver, complement} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1700 0 0 {name=MD3C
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
C {lab_pin.sym} 820 1730 2 0 {name=l129 lab=bit3}
C {lab_pin.sym} 780 1700 0 0 {name=l130 lab=bit3_b}
C {lab_pin.sym} 820 1670 2 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 1700 2 0 {name=l132 lab=vdd}
T {bit 3 driver, true} 860 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1900 0 0 {name=MD3D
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
C {lab_pin.sym} 820 1870 2 0 {name=l133 lab=bit3}
C {lab_pin.sym} 780 1900 0 0 {name=l134 lab=bit3_b}
C {lab_pin.sym} 820 1930 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 820 1900 2 0 {name=l136 lab=vss}
T {bit 3 driver, true} 860 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1700 0 0 {name=MS3P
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
C {lab_pin.sym} 1220 1730 2 0 {name=l137 lab=out_p}
C {lab_pin.sym} 1180 1700 0 0 {name=l138 lab=bit3_b}
C {lab_pin.sym} 1220 1670 2 0 {name=l139 lab=tail3}
C {lab_pin.sym} 1220 1700 2 0 {name=l140 lab=vdd}
T {bit 3 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1900 0 0 {name=MS3N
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
C {lab_pin.sym} 1220 1930 2 0 {name=l141 lab=out_n}
C {lab_pin.sym} 1180 1900 0 0 {name=l142 lab=bit3}
C {lab_pin.sym} 1220 1870 2 0 {name=l143 lab=tail3}
C {lab_pin.sym} 1220 1900 2 0 {name=l144 lab=vdd}
T {bit 3 to out_n when clear} 1260 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MD4A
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
C {lab_pin.sym} 420 1230 2 0 {name=l177 lab=bit4_b}
C {lab_pin.sym} 380 1200 0 0 {name=l178 lab=trim4}
C {lab_pin.sym} 420 1170 2 0 {name=l179 lab=vdd}
C {lab_pin.sym} 420 1200 2 0 {name=l180 lab=vdd}
T {bit 4 driver, complement} 460 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MD4B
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
C {lab_pin.sym} 420 1370 2 0 {name=l181 lab=bit4_b}
C {lab_pin.sym} 380 1400 0 0 {name=l182 lab=trim4}
C {lab_pin.sym} 420 1430 2 0 {name=l183 lab=vss}
C {lab_pin.sym} 420 1400 2 0 {name=l184 lab=vss}
T {bit 4 driver, complement} 460 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MD4C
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
C {lab_pin.sym} 820 1230 2 0 {name=l185 lab=bit4}
C {lab_pin.sym} 780 1200 0 0 {name=l186 lab=bit4_b}
C {lab_pin.sym} 820 1170 2 0 {name=l187 lab=vdd}
C {lab_pin.sym} 820 1200 2 0 {name=l188 lab=vdd}
T {bit 4 driver, true} 860 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1400 0 0 {name=MD4D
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
C {lab_pin.sym} 820 1370 2 0 {name=l189 lab=bit4}
C {lab_pin.sym} 780 1400 0 0 {name=l190 lab=bit4_b}
C {lab_pin.sym} 820 1430 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 820 1400 2 0 {name=l192 lab=vss}
T {bit 4 driver, true} 860 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MS4P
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
C {lab_pin.sym} 1220 1230 2 0 {name=l193 lab=out_p}
C {lab_pin.sym} 1180 1200 0 0 {name=l194 lab=bit4_b}
C {lab_pin.sym} 1220 1170 2 0 {name=l195 lab=tail4}
C {lab_pin.sym} 1220 1200 2 0 {name=l196 lab=vdd}
T {bit 4 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=MS4N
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
C {lab_pin.sym} 1220 1430 2 0 {name=l197 lab=out_n}
C {lab_pin.sym} 1180 1400 0 0 {name=l198 lab=bit4}
C {lab_pin.sym} 1220 1370 2 0 {name=l199 lab=tail4}
C {lab_pin.sym} 1220 1400 2 0 {name=l200 lab=vdd}
T {bit 4 to out_n when clear} 1260 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=MD5A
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
C {lab_pin.sym} 420 730 2 0 {name=l265 lab=bit5_b}
C {lab_pin.sym} 380 700 0 0 {name=l266 lab=trim5}
C {lab_pin.sym} 420 670 2 0 {name=l267 lab=vdd}
C {lab_pin.sym} 420 700 2 0 {name=l268 lab=vdd}
T {bit 5 driver, complement} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MD5B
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
C {lab_pin.sym} 420 870 2 0 {name=l269 lab=bit5_b}
C {lab_pin.sym} 380 900 0 0 {name=l270 lab=trim5}
C {lab_pin.sym} 420 930 2 0 {name=l271 lab=vss}
C {lab_pin.sym} 420 900 2 0 {name=l272 lab=vss}
T {bit 5 driver, complement} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=MD5C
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
C {lab_pin.sym} 820 730 2 0 {name=l273 lab=bit5}
C {lab_pin.sym} 780 700 0 0 {name=l274 lab=bit5_b}
C {lab_pin.sym} 820 670 2 0 {name=l275 lab=vdd}
C {lab_pin.sym} 820 700 2 0 {name=l276 lab=vdd}
T {bit 5 driver, true} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MD5D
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
C {lab_pin.sym} 820 870 2 0 {name=l277 lab=bit5}
C {lab_pin.sym} 780 900 0 0 {name=l278 lab=bit5_b}
C {lab_pin.sym} 820 930 2 0 {name=l279 lab=vss}
C {lab_pin.sym} 820 900 2 0 {name=l280 lab=vss}
T {bit 5 driver, true} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=MS5P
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
C {lab_pin.sym} 1220 730 2 0 {name=l281 lab=out_p}
C {lab_pin.sym} 1180 700 0 0 {name=l282 lab=bit5_b}
C {lab_pin.sym} 1220 670 2 0 {name=l283 lab=tail5}
C {lab_pin.sym} 1220 700 2 0 {name=l284 lab=vdd}
T {bit 5 to out_p when set, width scaled with the current for a drop under 70 mV at full current} 1260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MS5N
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
C {lab_pin.sym} 1220 930 2 0 {name=l285 lab=out_n}
C {lab_pin.sym} 1180 900 0 0 {name=l286 lab=bit5}
C {lab_pin.sym} 1220 870 2 0 {name=l287 lab=tail5}
C {lab_pin.sym} 1220 900 2 0 {name=l288 lab=vdd}
T {bit 5 to out_n when clear} 1260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3200 0 0 {name=MU0
W=1
L=4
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
C {lab_pin.sym} 1620 3230 2 0 {name=l45 lab=tail0}
C {lab_pin.sym} 1580 3200 0 0 {name=l46 lab=unit_gate}
C {lab_pin.sym} 1620 3170 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 3200 2 0 {name=l48 lab=vdd}
T {bit 0, 1 unit} 1660 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2700 0 0 {name=MU1
W=1
L=4
nf=1
mult=2
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 2730 2 0 {name=l73 lab=tail1}
C {lab_pin.sym} 1580 2700 0 0 {name=l74 lab=unit_gate}
C {lab_pin.sym} 1620 2670 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 2700 2 0 {name=l76 lab=vdd}
T {bit 1, 2 units} 1660 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2200 0 0 {name=MU2
W=1
L=4
nf=1
mult=4
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 2230 2 0 {name=l105 lab=tail2}
C {lab_pin.sym} 1580 2200 0 0 {name=l106 lab=unit_gate}
C {lab_pin.sym} 1620 2170 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 2200 2 0 {name=l108 lab=vdd}
T {bit 2, 4 units} 1660 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1700 0 0 {name=MU3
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
C {lab_pin.sym} 1620 1730 2 0 {name=l145 lab=tail3}
C {lab_pin.sym} 1580 1700 0 0 {name=l146 lab=unit_gate}
C {lab_pin.sym} 1620 1670 2 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 1700 2 0 {name=l148 lab=vdd}
T {bit 3, 8 units} 1660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MU4
W=1
L=4
nf=1
mult=16
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 1230 2 0 {name=l201 lab=tail4}
C {lab_pin.sym} 1580 1200 0 0 {name=l202 lab=unit_gate}
C {lab_pin.sym} 1620 1170 2 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 1200 2 0 {name=l204 lab=vdd}
T {bit 4, 16 units} 1660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 700 0 0 {name=MU5
W=1
L=4
nf=1
mult=32
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 730 2 0 {name=l289 lab=tail5}
C {lab_pin.sym} 1580 700 0 0 {name=l290 lab=unit_gate}
C {lab_pin.sym} 1620 670 2 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1620 700 2 0 {name=l292 lab=vdd}
T {bit 5, 32 units. W=1 L=4 units, one device a bit with mult, since a bit's units always switch together and the kit scales their mismatch by 1/sqrt(mult)} 1660 650 0 0 0.2 0.2 {}
