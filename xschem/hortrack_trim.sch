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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3200 0 0 {name=MU0_0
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
T {bit 0, unit 1 of 1. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 3150 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2700 0 0 {name=MU1_0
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
C {lab_pin.sym} 1620 2730 2 0 {name=l73 lab=tail1}
C {lab_pin.sym} 1580 2700 0 0 {name=l74 lab=unit_gate}
C {lab_pin.sym} 1620 2670 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 2700 2 0 {name=l76 lab=vdd}
T {bit 1, unit 1 of 2. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 2700 0 0 {name=MU1_1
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
C {lab_pin.sym} 1920 2730 2 0 {name=l77 lab=tail1}
C {lab_pin.sym} 1880 2700 0 0 {name=l78 lab=unit_gate}
C {lab_pin.sym} 1920 2670 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1920 2700 2 0 {name=l80 lab=vdd}
T {bit 1, unit 2 of 2} 1960 2650 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2200 0 0 {name=MU2_0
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
C {lab_pin.sym} 1620 2230 2 0 {name=l105 lab=tail2}
C {lab_pin.sym} 1580 2200 0 0 {name=l106 lab=unit_gate}
C {lab_pin.sym} 1620 2170 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 2200 2 0 {name=l108 lab=vdd}
T {bit 2, unit 1 of 4. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 2200 0 0 {name=MU2_1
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
C {lab_pin.sym} 1920 2230 2 0 {name=l109 lab=tail2}
C {lab_pin.sym} 1880 2200 0 0 {name=l110 lab=unit_gate}
C {lab_pin.sym} 1920 2170 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1920 2200 2 0 {name=l112 lab=vdd}
T {bit 2, unit 2 of 4} 1960 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2200 0 0 {name=MU2_2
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
C {lab_pin.sym} 2220 2230 2 0 {name=l113 lab=tail2}
C {lab_pin.sym} 2180 2200 0 0 {name=l114 lab=unit_gate}
C {lab_pin.sym} 2220 2170 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2220 2200 2 0 {name=l116 lab=vdd}
T {bit 2, unit 3 of 4} 2260 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2200 0 0 {name=MU2_3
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
C {lab_pin.sym} 2520 2230 2 0 {name=l117 lab=tail2}
C {lab_pin.sym} 2480 2200 0 0 {name=l118 lab=unit_gate}
C {lab_pin.sym} 2520 2170 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 2200 2 0 {name=l120 lab=vdd}
T {bit 2, unit 4 of 4} 2560 2150 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1700 0 0 {name=MU3_0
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
C {lab_pin.sym} 1620 1730 2 0 {name=l145 lab=tail3}
C {lab_pin.sym} 1580 1700 0 0 {name=l146 lab=unit_gate}
C {lab_pin.sym} 1620 1670 2 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 1700 2 0 {name=l148 lab=vdd}
T {bit 3, unit 1 of 8. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1700 0 0 {name=MU3_1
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
C {lab_pin.sym} 1920 1730 2 0 {name=l149 lab=tail3}
C {lab_pin.sym} 1880 1700 0 0 {name=l150 lab=unit_gate}
C {lab_pin.sym} 1920 1670 2 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1920 1700 2 0 {name=l152 lab=vdd}
T {bit 3, unit 2 of 8} 1960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1700 0 0 {name=MU3_2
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
C {lab_pin.sym} 2220 1730 2 0 {name=l153 lab=tail3}
C {lab_pin.sym} 2180 1700 0 0 {name=l154 lab=unit_gate}
C {lab_pin.sym} 2220 1670 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2220 1700 2 0 {name=l156 lab=vdd}
T {bit 3, unit 3 of 8} 2260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1700 0 0 {name=MU3_3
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
C {lab_pin.sym} 2520 1730 2 0 {name=l157 lab=tail3}
C {lab_pin.sym} 2480 1700 0 0 {name=l158 lab=unit_gate}
C {lab_pin.sym} 2520 1670 2 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2520 1700 2 0 {name=l160 lab=vdd}
T {bit 3, unit 4 of 8} 2560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1700 0 0 {name=MU3_4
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
C {lab_pin.sym} 2820 1730 2 0 {name=l161 lab=tail3}
C {lab_pin.sym} 2780 1700 0 0 {name=l162 lab=unit_gate}
C {lab_pin.sym} 2820 1670 2 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2820 1700 2 0 {name=l164 lab=vdd}
T {bit 3, unit 5 of 8} 2860 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 1700 0 0 {name=MU3_5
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
C {lab_pin.sym} 3120 1730 2 0 {name=l165 lab=tail3}
C {lab_pin.sym} 3080 1700 0 0 {name=l166 lab=unit_gate}
C {lab_pin.sym} 3120 1670 2 0 {name=l167 lab=vdd}
C {lab_pin.sym} 3120 1700 2 0 {name=l168 lab=vdd}
T {bit 3, unit 6 of 8} 3160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 1700 0 0 {name=MU3_6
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
C {lab_pin.sym} 3420 1730 2 0 {name=l169 lab=tail3}
C {lab_pin.sym} 3380 1700 0 0 {name=l170 lab=unit_gate}
C {lab_pin.sym} 3420 1670 2 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3420 1700 2 0 {name=l172 lab=vdd}
T {bit 3, unit 7 of 8} 3460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 1700 0 0 {name=MU3_7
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
C {lab_pin.sym} 3720 1730 2 0 {name=l173 lab=tail3}
C {lab_pin.sym} 3680 1700 0 0 {name=l174 lab=unit_gate}
C {lab_pin.sym} 3720 1670 2 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3720 1700 2 0 {name=l176 lab=vdd}
T {bit 3, unit 8 of 8} 3760 1650 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MU4_0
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
C {lab_pin.sym} 1620 1230 2 0 {name=l201 lab=tail4}
C {lab_pin.sym} 1580 1200 0 0 {name=l202 lab=unit_gate}
C {lab_pin.sym} 1620 1170 2 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 1200 2 0 {name=l204 lab=vdd}
T {bit 4, unit 1 of 16. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1200 0 0 {name=MU4_1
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
C {lab_pin.sym} 1920 1230 2 0 {name=l205 lab=tail4}
C {lab_pin.sym} 1880 1200 0 0 {name=l206 lab=unit_gate}
C {lab_pin.sym} 1920 1170 2 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1920 1200 2 0 {name=l208 lab=vdd}
T {bit 4, unit 2 of 16} 1960 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1200 0 0 {name=MU4_2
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
C {lab_pin.sym} 2220 1230 2 0 {name=l209 lab=tail4}
C {lab_pin.sym} 2180 1200 0 0 {name=l210 lab=unit_gate}
C {lab_pin.sym} 2220 1170 2 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2220 1200 2 0 {name=l212 lab=vdd}
T {bit 4, unit 3 of 16} 2260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 1200 0 0 {name=MU4_3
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
C {lab_pin.sym} 2520 1230 2 0 {name=l213 lab=tail4}
C {lab_pin.sym} 2480 1200 0 0 {name=l214 lab=unit_gate}
C {lab_pin.sym} 2520 1170 2 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2520 1200 2 0 {name=l216 lab=vdd}
T {bit 4, unit 4 of 16} 2560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1200 0 0 {name=MU4_4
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
C {lab_pin.sym} 2820 1230 2 0 {name=l217 lab=tail4}
C {lab_pin.sym} 2780 1200 0 0 {name=l218 lab=unit_gate}
C {lab_pin.sym} 2820 1170 2 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2820 1200 2 0 {name=l220 lab=vdd}
T {bit 4, unit 5 of 16} 2860 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 1200 0 0 {name=MU4_5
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
C {lab_pin.sym} 3120 1230 2 0 {name=l221 lab=tail4}
C {lab_pin.sym} 3080 1200 0 0 {name=l222 lab=unit_gate}
C {lab_pin.sym} 3120 1170 2 0 {name=l223 lab=vdd}
C {lab_pin.sym} 3120 1200 2 0 {name=l224 lab=vdd}
T {bit 4, unit 6 of 16} 3160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 1200 0 0 {name=MU4_6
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
C {lab_pin.sym} 3420 1230 2 0 {name=l225 lab=tail4}
C {lab_pin.sym} 3380 1200 0 0 {name=l226 lab=unit_gate}
C {lab_pin.sym} 3420 1170 2 0 {name=l227 lab=vdd}
C {lab_pin.sym} 3420 1200 2 0 {name=l228 lab=vdd}
T {bit 4, unit 7 of 16} 3460 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 1200 0 0 {name=MU4_7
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
C {lab_pin.sym} 3720 1230 2 0 {name=l229 lab=tail4}
C {lab_pin.sym} 3680 1200 0 0 {name=l230 lab=unit_gate}
C {lab_pin.sym} 3720 1170 2 0 {name=l231 lab=vdd}
C {lab_pin.sym} 3720 1200 2 0 {name=l232 lab=vdd}
T {bit 4, unit 8 of 16} 3760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 1200 0 0 {name=MU4_8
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
C {lab_pin.sym} 4020 1230 2 0 {name=l233 lab=tail4}
C {lab_pin.sym} 3980 1200 0 0 {name=l234 lab=unit_gate}
C {lab_pin.sym} 4020 1170 2 0 {name=l235 lab=vdd}
C {lab_pin.sym} 4020 1200 2 0 {name=l236 lab=vdd}
T {bit 4, unit 9 of 16} 4060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 1200 0 0 {name=MU4_9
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
C {lab_pin.sym} 4320 1230 2 0 {name=l237 lab=tail4}
C {lab_pin.sym} 4280 1200 0 0 {name=l238 lab=unit_gate}
C {lab_pin.sym} 4320 1170 2 0 {name=l239 lab=vdd}
C {lab_pin.sym} 4320 1200 2 0 {name=l240 lab=vdd}
T {bit 4, unit 10 of 16} 4360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 1200 0 0 {name=MU4_10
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
C {lab_pin.sym} 4620 1230 2 0 {name=l241 lab=tail4}
C {lab_pin.sym} 4580 1200 0 0 {name=l242 lab=unit_gate}
C {lab_pin.sym} 4620 1170 2 0 {name=l243 lab=vdd}
C {lab_pin.sym} 4620 1200 2 0 {name=l244 lab=vdd}
T {bit 4, unit 11 of 16} 4660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 1200 0 0 {name=MU4_11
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
C {lab_pin.sym} 4920 1230 2 0 {name=l245 lab=tail4}
C {lab_pin.sym} 4880 1200 0 0 {name=l246 lab=unit_gate}
C {lab_pin.sym} 4920 1170 2 0 {name=l247 lab=vdd}
C {lab_pin.sym} 4920 1200 2 0 {name=l248 lab=vdd}
T {bit 4, unit 12 of 16} 4960 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 1200 0 0 {name=MU4_12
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
C {lab_pin.sym} 5220 1230 2 0 {name=l249 lab=tail4}
C {lab_pin.sym} 5180 1200 0 0 {name=l250 lab=unit_gate}
C {lab_pin.sym} 5220 1170 2 0 {name=l251 lab=vdd}
C {lab_pin.sym} 5220 1200 2 0 {name=l252 lab=vdd}
T {bit 4, unit 13 of 16} 5260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 1200 0 0 {name=MU4_13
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
C {lab_pin.sym} 5520 1230 2 0 {name=l253 lab=tail4}
C {lab_pin.sym} 5480 1200 0 0 {name=l254 lab=unit_gate}
C {lab_pin.sym} 5520 1170 2 0 {name=l255 lab=vdd}
C {lab_pin.sym} 5520 1200 2 0 {name=l256 lab=vdd}
T {bit 4, unit 14 of 16} 5560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 1200 0 0 {name=MU4_14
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
C {lab_pin.sym} 5820 1230 2 0 {name=l257 lab=tail4}
C {lab_pin.sym} 5780 1200 0 0 {name=l258 lab=unit_gate}
C {lab_pin.sym} 5820 1170 2 0 {name=l259 lab=vdd}
C {lab_pin.sym} 5820 1200 2 0 {name=l260 lab=vdd}
T {bit 4, unit 15 of 16} 5860 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 1200 0 0 {name=MU4_15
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
C {lab_pin.sym} 6120 1230 2 0 {name=l261 lab=tail4}
C {lab_pin.sym} 6080 1200 0 0 {name=l262 lab=unit_gate}
C {lab_pin.sym} 6120 1170 2 0 {name=l263 lab=vdd}
C {lab_pin.sym} 6120 1200 2 0 {name=l264 lab=vdd}
T {bit 4, unit 16 of 16} 6160 1150 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 700 0 0 {name=MU5_0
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
C {lab_pin.sym} 1620 730 2 0 {name=l289 lab=tail5}
C {lab_pin.sym} 1580 700 0 0 {name=l290 lab=unit_gate}
C {lab_pin.sym} 1620 670 2 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1620 700 2 0 {name=l292 lab=vdd}
T {bit 5, unit 1 of 32. Separate W=1 L=4 units keep the binary ratio exact and draw their own mismatch} 1660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 700 0 0 {name=MU5_1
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
C {lab_pin.sym} 1920 730 2 0 {name=l293 lab=tail5}
C {lab_pin.sym} 1880 700 0 0 {name=l294 lab=unit_gate}
C {lab_pin.sym} 1920 670 2 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1920 700 2 0 {name=l296 lab=vdd}
T {bit 5, unit 2 of 32} 1960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 700 0 0 {name=MU5_2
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
C {lab_pin.sym} 2220 730 2 0 {name=l297 lab=tail5}
C {lab_pin.sym} 2180 700 0 0 {name=l298 lab=unit_gate}
C {lab_pin.sym} 2220 670 2 0 {name=l299 lab=vdd}
C {lab_pin.sym} 2220 700 2 0 {name=l300 lab=vdd}
T {bit 5, unit 3 of 32} 2260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 700 0 0 {name=MU5_3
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
C {lab_pin.sym} 2520 730 2 0 {name=l301 lab=tail5}
C {lab_pin.sym} 2480 700 0 0 {name=l302 lab=unit_gate}
C {lab_pin.sym} 2520 670 2 0 {name=l303 lab=vdd}
C {lab_pin.sym} 2520 700 2 0 {name=l304 lab=vdd}
T {bit 5, unit 4 of 32} 2560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 700 0 0 {name=MU5_4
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
C {lab_pin.sym} 2820 730 2 0 {name=l305 lab=tail5}
C {lab_pin.sym} 2780 700 0 0 {name=l306 lab=unit_gate}
C {lab_pin.sym} 2820 670 2 0 {name=l307 lab=vdd}
C {lab_pin.sym} 2820 700 2 0 {name=l308 lab=vdd}
T {bit 5, unit 5 of 32} 2860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 700 0 0 {name=MU5_5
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
C {lab_pin.sym} 3120 730 2 0 {name=l309 lab=tail5}
C {lab_pin.sym} 3080 700 0 0 {name=l310 lab=unit_gate}
C {lab_pin.sym} 3120 670 2 0 {name=l311 lab=vdd}
C {lab_pin.sym} 3120 700 2 0 {name=l312 lab=vdd}
T {bit 5, unit 6 of 32} 3160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 700 0 0 {name=MU5_6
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
C {lab_pin.sym} 3420 730 2 0 {name=l313 lab=tail5}
C {lab_pin.sym} 3380 700 0 0 {name=l314 lab=unit_gate}
C {lab_pin.sym} 3420 670 2 0 {name=l315 lab=vdd}
C {lab_pin.sym} 3420 700 2 0 {name=l316 lab=vdd}
T {bit 5, unit 7 of 32} 3460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 700 0 0 {name=MU5_7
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
C {lab_pin.sym} 3720 730 2 0 {name=l317 lab=tail5}
C {lab_pin.sym} 3680 700 0 0 {name=l318 lab=unit_gate}
C {lab_pin.sym} 3720 670 2 0 {name=l319 lab=vdd}
C {lab_pin.sym} 3720 700 2 0 {name=l320 lab=vdd}
T {bit 5, unit 8 of 32} 3760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 700 0 0 {name=MU5_8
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
C {lab_pin.sym} 4020 730 2 0 {name=l321 lab=tail5}
C {lab_pin.sym} 3980 700 0 0 {name=l322 lab=unit_gate}
C {lab_pin.sym} 4020 670 2 0 {name=l323 lab=vdd}
C {lab_pin.sym} 4020 700 2 0 {name=l324 lab=vdd}
T {bit 5, unit 9 of 32} 4060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 700 0 0 {name=MU5_9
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
C {lab_pin.sym} 4320 730 2 0 {name=l325 lab=tail5}
C {lab_pin.sym} 4280 700 0 0 {name=l326 lab=unit_gate}
C {lab_pin.sym} 4320 670 2 0 {name=l327 lab=vdd}
C {lab_pin.sym} 4320 700 2 0 {name=l328 lab=vdd}
T {bit 5, unit 10 of 32} 4360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 700 0 0 {name=MU5_10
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
C {lab_pin.sym} 4620 730 2 0 {name=l329 lab=tail5}
C {lab_pin.sym} 4580 700 0 0 {name=l330 lab=unit_gate}
C {lab_pin.sym} 4620 670 2 0 {name=l331 lab=vdd}
C {lab_pin.sym} 4620 700 2 0 {name=l332 lab=vdd}
T {bit 5, unit 11 of 32} 4660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 700 0 0 {name=MU5_11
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
C {lab_pin.sym} 4920 730 2 0 {name=l333 lab=tail5}
C {lab_pin.sym} 4880 700 0 0 {name=l334 lab=unit_gate}
C {lab_pin.sym} 4920 670 2 0 {name=l335 lab=vdd}
C {lab_pin.sym} 4920 700 2 0 {name=l336 lab=vdd}
T {bit 5, unit 12 of 32} 4960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 700 0 0 {name=MU5_12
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
C {lab_pin.sym} 5220 730 2 0 {name=l337 lab=tail5}
C {lab_pin.sym} 5180 700 0 0 {name=l338 lab=unit_gate}
C {lab_pin.sym} 5220 670 2 0 {name=l339 lab=vdd}
C {lab_pin.sym} 5220 700 2 0 {name=l340 lab=vdd}
T {bit 5, unit 13 of 32} 5260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 700 0 0 {name=MU5_13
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
C {lab_pin.sym} 5520 730 2 0 {name=l341 lab=tail5}
C {lab_pin.sym} 5480 700 0 0 {name=l342 lab=unit_gate}
C {lab_pin.sym} 5520 670 2 0 {name=l343 lab=vdd}
C {lab_pin.sym} 5520 700 2 0 {name=l344 lab=vdd}
T {bit 5, unit 14 of 32} 5560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 700 0 0 {name=MU5_14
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
C {lab_pin.sym} 5820 730 2 0 {name=l345 lab=tail5}
C {lab_pin.sym} 5780 700 0 0 {name=l346 lab=unit_gate}
C {lab_pin.sym} 5820 670 2 0 {name=l347 lab=vdd}
C {lab_pin.sym} 5820 700 2 0 {name=l348 lab=vdd}
T {bit 5, unit 15 of 32} 5860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 700 0 0 {name=MU5_15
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
C {lab_pin.sym} 6120 730 2 0 {name=l349 lab=tail5}
C {lab_pin.sym} 6080 700 0 0 {name=l350 lab=unit_gate}
C {lab_pin.sym} 6120 670 2 0 {name=l351 lab=vdd}
C {lab_pin.sym} 6120 700 2 0 {name=l352 lab=vdd}
T {bit 5, unit 16 of 32} 6160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 700 0 0 {name=MU5_16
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
C {lab_pin.sym} 6420 730 2 0 {name=l353 lab=tail5}
C {lab_pin.sym} 6380 700 0 0 {name=l354 lab=unit_gate}
C {lab_pin.sym} 6420 670 2 0 {name=l355 lab=vdd}
C {lab_pin.sym} 6420 700 2 0 {name=l356 lab=vdd}
T {bit 5, unit 17 of 32} 6460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6700 700 0 0 {name=MU5_17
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
C {lab_pin.sym} 6720 730 2 0 {name=l357 lab=tail5}
C {lab_pin.sym} 6680 700 0 0 {name=l358 lab=unit_gate}
C {lab_pin.sym} 6720 670 2 0 {name=l359 lab=vdd}
C {lab_pin.sym} 6720 700 2 0 {name=l360 lab=vdd}
T {bit 5, unit 18 of 32} 6760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 700 0 0 {name=MU5_18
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
C {lab_pin.sym} 7020 730 2 0 {name=l361 lab=tail5}
C {lab_pin.sym} 6980 700 0 0 {name=l362 lab=unit_gate}
C {lab_pin.sym} 7020 670 2 0 {name=l363 lab=vdd}
C {lab_pin.sym} 7020 700 2 0 {name=l364 lab=vdd}
T {bit 5, unit 19 of 32} 7060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7300 700 0 0 {name=MU5_19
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
C {lab_pin.sym} 7320 730 2 0 {name=l365 lab=tail5}
C {lab_pin.sym} 7280 700 0 0 {name=l366 lab=unit_gate}
C {lab_pin.sym} 7320 670 2 0 {name=l367 lab=vdd}
C {lab_pin.sym} 7320 700 2 0 {name=l368 lab=vdd}
T {bit 5, unit 20 of 32} 7360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7600 700 0 0 {name=MU5_20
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
C {lab_pin.sym} 7620 730 2 0 {name=l369 lab=tail5}
C {lab_pin.sym} 7580 700 0 0 {name=l370 lab=unit_gate}
C {lab_pin.sym} 7620 670 2 0 {name=l371 lab=vdd}
C {lab_pin.sym} 7620 700 2 0 {name=l372 lab=vdd}
T {bit 5, unit 21 of 32} 7660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7900 700 0 0 {name=MU5_21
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
C {lab_pin.sym} 7920 730 2 0 {name=l373 lab=tail5}
C {lab_pin.sym} 7880 700 0 0 {name=l374 lab=unit_gate}
C {lab_pin.sym} 7920 670 2 0 {name=l375 lab=vdd}
C {lab_pin.sym} 7920 700 2 0 {name=l376 lab=vdd}
T {bit 5, unit 22 of 32} 7960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8200 700 0 0 {name=MU5_22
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
C {lab_pin.sym} 8220 730 2 0 {name=l377 lab=tail5}
C {lab_pin.sym} 8180 700 0 0 {name=l378 lab=unit_gate}
C {lab_pin.sym} 8220 670 2 0 {name=l379 lab=vdd}
C {lab_pin.sym} 8220 700 2 0 {name=l380 lab=vdd}
T {bit 5, unit 23 of 32} 8260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8500 700 0 0 {name=MU5_23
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
C {lab_pin.sym} 8520 730 2 0 {name=l381 lab=tail5}
C {lab_pin.sym} 8480 700 0 0 {name=l382 lab=unit_gate}
C {lab_pin.sym} 8520 670 2 0 {name=l383 lab=vdd}
C {lab_pin.sym} 8520 700 2 0 {name=l384 lab=vdd}
T {bit 5, unit 24 of 32} 8560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8800 700 0 0 {name=MU5_24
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
C {lab_pin.sym} 8820 730 2 0 {name=l385 lab=tail5}
C {lab_pin.sym} 8780 700 0 0 {name=l386 lab=unit_gate}
C {lab_pin.sym} 8820 670 2 0 {name=l387 lab=vdd}
C {lab_pin.sym} 8820 700 2 0 {name=l388 lab=vdd}
T {bit 5, unit 25 of 32} 8860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9100 700 0 0 {name=MU5_25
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
C {lab_pin.sym} 9120 730 2 0 {name=l389 lab=tail5}
C {lab_pin.sym} 9080 700 0 0 {name=l390 lab=unit_gate}
C {lab_pin.sym} 9120 670 2 0 {name=l391 lab=vdd}
C {lab_pin.sym} 9120 700 2 0 {name=l392 lab=vdd}
T {bit 5, unit 26 of 32} 9160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9400 700 0 0 {name=MU5_26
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
C {lab_pin.sym} 9420 730 2 0 {name=l393 lab=tail5}
C {lab_pin.sym} 9380 700 0 0 {name=l394 lab=unit_gate}
C {lab_pin.sym} 9420 670 2 0 {name=l395 lab=vdd}
C {lab_pin.sym} 9420 700 2 0 {name=l396 lab=vdd}
T {bit 5, unit 27 of 32} 9460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9700 700 0 0 {name=MU5_27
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
C {lab_pin.sym} 9720 730 2 0 {name=l397 lab=tail5}
C {lab_pin.sym} 9680 700 0 0 {name=l398 lab=unit_gate}
C {lab_pin.sym} 9720 670 2 0 {name=l399 lab=vdd}
C {lab_pin.sym} 9720 700 2 0 {name=l400 lab=vdd}
T {bit 5, unit 28 of 32} 9760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10000 700 0 0 {name=MU5_28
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
C {lab_pin.sym} 10020 730 2 0 {name=l401 lab=tail5}
C {lab_pin.sym} 9980 700 0 0 {name=l402 lab=unit_gate}
C {lab_pin.sym} 10020 670 2 0 {name=l403 lab=vdd}
C {lab_pin.sym} 10020 700 2 0 {name=l404 lab=vdd}
T {bit 5, unit 29 of 32} 10060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10300 700 0 0 {name=MU5_29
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
C {lab_pin.sym} 10320 730 2 0 {name=l405 lab=tail5}
C {lab_pin.sym} 10280 700 0 0 {name=l406 lab=unit_gate}
C {lab_pin.sym} 10320 670 2 0 {name=l407 lab=vdd}
C {lab_pin.sym} 10320 700 2 0 {name=l408 lab=vdd}
T {bit 5, unit 30 of 32} 10360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10600 700 0 0 {name=MU5_30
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
C {lab_pin.sym} 10620 730 2 0 {name=l409 lab=tail5}
C {lab_pin.sym} 10580 700 0 0 {name=l410 lab=unit_gate}
C {lab_pin.sym} 10620 670 2 0 {name=l411 lab=vdd}
C {lab_pin.sym} 10620 700 2 0 {name=l412 lab=vdd}
T {bit 5, unit 31 of 32} 10660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10900 700 0 0 {name=MU5_31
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
C {lab_pin.sym} 10920 730 2 0 {name=l413 lab=tail5}
C {lab_pin.sym} 10880 700 0 0 {name=l414 lab=unit_gate}
C {lab_pin.sym} 10920 670 2 0 {name=l415 lab=vdd}
C {lab_pin.sym} 10920 700 2 0 {name=l416 lab=vdd}
T {bit 5, unit 32 of 32} 10960 650 0 0 0.2 0.2 {}
