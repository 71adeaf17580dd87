v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 180 0 0 {name=p3 lab=in}
C {opin.sym} 100 220 0 0 {name=p4 lab=out}
C {ipin.sym} 100 260 0 0 {name=p5 lab=pbias}
C {ipin.sym} 100 300 0 0 {name=p6 lab=en}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=M1
W=120
L=0.5
nf=6
mult=1
ad=17.4
pd=121.74
as=23.2
ps=162.32
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 530 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 470 2 0 {name=l3 lab=out}
C {lab_pin.sym} 420 500 2 0 {name=l4 lab=out}
T {follower, 60 um2 for 2.2 mV pair sigma, short and wide for a low V_SG so the current source stays saturated at slow_cold, body on source} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 150 0 0 {name=M2
W=100
L=2
nf=2
mult=1
ad=14.5
pd=100.58
as=29
ps=201.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 180 2 0 {name=l5 lab=out}
C {lab_pin.sym} 380 150 0 0 {name=l6 lab=source_gate}
C {lab_pin.sym} 420 120 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 150 2 0 {name=l8 lab=vdd}
T {current source, 20 pbias units (200 uA)} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 150 0 0 {name=M3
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
C {lab_pin.sym} 920 180 2 0 {name=l9 lab=source_gate}
C {lab_pin.sym} 880 150 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 920 120 2 0 {name=l11 lab=pbias}
C {lab_pin.sym} 920 150 2 0 {name=l12 lab=vdd}
T {pass gate from pbias, p side} 960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=M4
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
C {lab_pin.sym} 920 370 2 0 {name=l13 lab=pbias}
C {lab_pin.sym} 880 400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 430 2 0 {name=l15 lab=source_gate}
C {lab_pin.sym} 920 400 2 0 {name=l16 lab=vss}
T {pass gate, n side, conducts where pbias sits low at slow_cold} 960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 150 0 0 {name=M5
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
C {lab_pin.sym} 1320 180 2 0 {name=l17 lab=source_gate}
C {lab_pin.sym} 1280 150 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1320 120 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1320 150 2 0 {name=l20 lab=vdd}
T {turns the current source off when disabled} 1360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 500 0 0 {name=M6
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
C {lab_pin.sym} 1320 470 2 0 {name=l21 lab=out}
C {lab_pin.sym} 1280 500 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1320 530 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 500 2 0 {name=l24 lab=vss}
T {pull-down when disabled} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 150 0 0 {name=M7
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
C {lab_pin.sym} 1720 180 2 0 {name=l25 lab=en_b}
C {lab_pin.sym} 1680 150 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1720 120 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1720 150 2 0 {name=l28 lab=vdd}
T {enable inverter} 1760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 400 0 0 {name=M8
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
C {lab_pin.sym} 1720 370 2 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1680 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1720 430 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1720 400 2 0 {name=l32 lab=vss}
T {enable inverter} 1760 350 0 0 0.2 0.2 {}
