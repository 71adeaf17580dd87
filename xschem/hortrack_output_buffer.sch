v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=in_p}
C {ipin.sym} 100 220 0 0 {name=p4 lab=in_n}
C {opin.sym} 100 260 0 0 {name=p5 lab=out_p}
C {opin.sym} 100 300 0 0 {name=p6 lab=out_n}
C {ipin.sym} 100 340 0 0 {name=p7 lab=pbias}
C {ipin.sym} 100 380 0 0 {name=p8 lab=en}
T {hortrack output buffer pair: pfet followers of both halves, their current sources, pass gates and pull-downs, one enable inverter} 100 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=M1P
W=120
L=0.5
nf=2
mult=1
ad=34.8
pd=241.16
as=34.8
ps=241.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 930 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 420 870 2 0 {name=l3 lab=out_p}
C {lab_pin.sym} 420 900 2 0 {name=l4 lab=out_p}
T {p half: follower, 60 um2 for 2.2 mV pair sigma, short and wide for a low V_SG so the current source stays saturated at slow_cold, body on source. Drawn as two W=60 fingers at both ends of the p n n p row, each in a well of its own, so both halves share a centroid and see the same well and junction load} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2300 0 0 {name=M1N
W=120
L=0.5
nf=2
mult=1
ad=34.8
pd=241.16
as=34.8
ps=241.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2330 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 2300 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 420 2270 2 0 {name=l7 lab=out_n}
C {lab_pin.sym} 420 2300 2 0 {name=l8 lab=out_n}
T {n half: follower, 60 um2 for 2.2 mV pair sigma, short and wide for a low V_SG so the current source stays saturated at slow_cold, body on source. Drawn as two W=60 fingers in the middle of the p n n p row, each in a well of its own, so both halves share a centroid and see the same well and junction load} 460 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 550 0 0 {name=M2P
W=100
L=2
nf=2
mult=1
ad=29
pd=201.16
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 580 2 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 550 0 0 {name=l10 lab=source_gate_p}
C {lab_pin.sym} 420 520 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 550 2 0 {name=l12 lab=vdd}
T {p half: current source, 20 pbias units (200 uA). Drawn as two W=50 fingers, gates p n n p over two nf=2 devices in one well, every finger with a drain strip of its own so that both halves load their outputs alike} 460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1950 0 0 {name=M2N
W=100
L=2
nf=2
mult=1
ad=29
pd=201.16
as=14.5
ps=100.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1980 2 0 {name=l13 lab=out_n}
C {lab_pin.sym} 380 1950 0 0 {name=l14 lab=source_gate_n}
C {lab_pin.sym} 420 1920 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 1950 2 0 {name=l16 lab=vdd}
T {n half: current source, 20 pbias units (200 uA). Drawn as two W=50 fingers, gates p n n p over two nf=2 devices in one well, every finger with a drain strip of its own so that both halves load their outputs alike} 460 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 550 0 0 {name=M3P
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
C {lab_pin.sym} 920 580 2 0 {name=l17 lab=source_gate_p}
C {lab_pin.sym} 880 550 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 920 520 2 0 {name=l19 lab=pbias}
C {lab_pin.sym} 920 550 2 0 {name=l20 lab=vdd}
T {p half: pass gate from pbias, p side} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1950 0 0 {name=M3N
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
C {lab_pin.sym} 920 1980 2 0 {name=l21 lab=source_gate_n}
C {lab_pin.sym} 880 1950 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 920 1920 2 0 {name=l23 lab=pbias}
C {lab_pin.sym} 920 1950 2 0 {name=l24 lab=vdd}
T {n half: pass gate from pbias, p side} 960 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=M4P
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
C {lab_pin.sym} 920 770 2 0 {name=l25 lab=pbias}
C {lab_pin.sym} 880 800 0 0 {name=l26 lab=en}
C {lab_pin.sym} 920 830 2 0 {name=l27 lab=source_gate_p}
C {lab_pin.sym} 920 800 2 0 {name=l28 lab=vss}
T {p half: pass gate, n side, conducts where pbias sits low at slow_cold} 960 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2200 0 0 {name=M4N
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
C {lab_pin.sym} 920 2170 2 0 {name=l29 lab=pbias}
C {lab_pin.sym} 880 2200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 920 2230 2 0 {name=l31 lab=source_gate_n}
C {lab_pin.sym} 920 2200 2 0 {name=l32 lab=vss}
T {n half: pass gate, n side, conducts where pbias sits low at slow_cold} 960 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 550 0 0 {name=M5P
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
C {lab_pin.sym} 1320 580 2 0 {name=l33 lab=source_gate_p}
C {lab_pin.sym} 1280 550 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1320 520 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 550 2 0 {name=l36 lab=vdd}
T {p half: turns the current source off when disabled} 1360 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1950 0 0 {name=M5N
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
C {lab_pin.sym} 1320 1980 2 0 {name=l37 lab=source_gate_n}
C {lab_pin.sym} 1280 1950 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1320 1920 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 1950 2 0 {name=l40 lab=vdd}
T {n half: turns the current source off when disabled} 1360 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 900 0 0 {name=M6P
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
C {lab_pin.sym} 1320 870 2 0 {name=l41 lab=out_p}
C {lab_pin.sym} 1280 900 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1320 930 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 1320 900 2 0 {name=l44 lab=vss}
T {p half: pull-down when disabled} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2300 0 0 {name=M6N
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
C {lab_pin.sym} 1320 2270 2 0 {name=l45 lab=out_n}
C {lab_pin.sym} 1280 2300 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1320 2330 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 2300 2 0 {name=l48 lab=vss}
T {n half: pull-down when disabled} 1360 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 550 0 0 {name=M7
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
C {lab_pin.sym} 1720 580 2 0 {name=l49 lab=en_b}
C {lab_pin.sym} 1680 550 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1720 520 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1720 550 2 0 {name=l52 lab=vdd}
T {enable inverter} 1760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 800 0 0 {name=M8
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
C {lab_pin.sym} 1720 770 2 0 {name=l53 lab=en_b}
C {lab_pin.sym} 1680 800 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1720 830 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 1720 800 2 0 {name=l56 lab=vss}
T {enable inverter} 1760 750 0 0 0.2 0.2 {}

