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
C {ipin.sym} 100 300 0 0 {name=p6 lab=mute}
C {ipin.sym} 100 340 0 0 {name=p7 lab=mute_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=M1
W=80
L=0.5
nf=4
mult=1
ad=11.6
pd=81.16
as=17.4
ps=121.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 530 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 470 2 0 {name=l3 lab=out}
C {lab_pin.sym} 420 500 2 0 {name=l4 lab=out}
T {follower, 40 um2 for 2.7 mV pair sigma, Vov near 0.15 V, body on source} 460 450 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 180 2 0 {name=l5 lab=supply}
C {lab_pin.sym} 380 150 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 120 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 150 2 0 {name=l8 lab=vdd}
T {current source, 20 pbias units (200 uA) so out climbs from the 0.5 V hold level within 5 ns} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=M3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 330 2 0 {name=l9 lab=out}
C {lab_pin.sym} 880 300 0 0 {name=l10 lab=mute}
C {lab_pin.sym} 920 270 2 0 {name=l11 lab=supply}
C {lab_pin.sym} 920 300 2 0 {name=l12 lab=vdd}
T {track side of the steering pair, 0.15 V drop at slow_cold, small to keep out fast} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 300 0 0 {name=M4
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 330 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l14 lab=mute_b}
C {lab_pin.sym} 1320 270 2 0 {name=l15 lab=supply}
C {lab_pin.sym} 1320 300 2 0 {name=l16 lab=vdd}
T {muted side, sends the current to vss in hold} 1360 250 0 0 0.2 0.2 {}
