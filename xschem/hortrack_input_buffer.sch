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
C {ipin.sym} 100 380 0 0 {name=p8 lab=mute}
C {ipin.sym} 100 420 0 0 {name=p9 lab=mute_b}
T {hortrack input buffer pair: pfet followers of both halves, their current sources and mute pairs} 100 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=M1P
W=80
L=0.5
nf=2
mult=1
ad=23.2
pd=161.16
as=23.2
ps=161.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 930 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 420 870 2 0 {name=l3 lab=out_p}
C {lab_pin.sym} 420 900 2 0 {name=l4 lab=out_p}
T {p half: follower, 40 um2 for 2.7 mV pair sigma, Vov near 0.15 V, body on source
drawn as the two outer 40 um fingers of one p n n p row, each in its own n-well on out_p} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2300 0 0 {name=M1N
W=80
L=0.5
nf=2
mult=1
ad=23.2
pd=161.16
as=23.2
ps=161.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 2330 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 2300 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 420 2270 2 0 {name=l7 lab=out_n}
C {lab_pin.sym} 420 2300 2 0 {name=l8 lab=out_n}
T {n half: follower, 40 um2 for 2.7 mV pair sigma, Vov near 0.15 V, body on source
drawn as the two middle 40 um fingers of the same row, in one n-well on out_n} 460 2250 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 580 2 0 {name=l9 lab=supply_p}
C {lab_pin.sym} 380 550 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 520 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 550 2 0 {name=l12 lab=vdd}
T {p half: current source, 20 pbias units (200 uA) so out climbs from the 0.5 V hold level within 5 ns
drawn as the outer fingers of two nf = 2 devices side by side (gates p n and n p), each on a drain strip of its own, vdd in the middle of each device} 460 500 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 1980 2 0 {name=l13 lab=supply_n}
C {lab_pin.sym} 380 1950 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 420 1920 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 1950 2 0 {name=l16 lab=vdd}
T {n half: current source, 20 pbias units (200 uA) so out climbs from the 0.5 V hold level within 5 ns
drawn as the inner fingers of the same two devices, beside their shared guard column, with the same drain area as the p half} 460 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 700 0 0 {name=M3P
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=2.9
ps=20.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 730 2 0 {name=l17 lab=out_p}
C {lab_pin.sym} 880 700 0 0 {name=l18 lab=mute}
C {lab_pin.sym} 920 670 2 0 {name=l19 lab=supply_p}
C {lab_pin.sym} 920 700 2 0 {name=l20 lab=vdd}
T {p half: track side of the steering pair, 0.15 V drop at slow_cold, small to keep out fast
drawn with M4P as one two-finger device around a shared supply_p diffusion} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2100 0 0 {name=M3N
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=2.9
ps=20.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 2130 2 0 {name=l21 lab=out_n}
C {lab_pin.sym} 880 2100 0 0 {name=l22 lab=mute}
C {lab_pin.sym} 920 2070 2 0 {name=l23 lab=supply_n}
C {lab_pin.sym} 920 2100 2 0 {name=l24 lab=vdd}
T {n half: track side of the steering pair, 0.15 V drop at slow_cold, small to keep out fast
drawn with M4N as one two-finger device around a shared supply_n diffusion} 960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 700 0 0 {name=M4P
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=2.9
ps=20.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 730 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l26 lab=mute_b}
C {lab_pin.sym} 1320 670 2 0 {name=l27 lab=supply_p}
C {lab_pin.sym} 1320 700 2 0 {name=l28 lab=vdd}
T {p half: muted side, sends the current to vss in hold
shares its source diffusion with M3P} 1360 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2100 0 0 {name=M4N
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=2.9
ps=20.29
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 2130 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1280 2100 0 0 {name=l30 lab=mute_b}
C {lab_pin.sym} 1320 2070 2 0 {name=l31 lab=supply_n}
C {lab_pin.sym} 1320 2100 2 0 {name=l32 lab=vdd}
T {n half: muted side, sends the current to vss in hold
shares its source diffusion with M3N} 1360 2050 0 0 0.2 0.2 {}

