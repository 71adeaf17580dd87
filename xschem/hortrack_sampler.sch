v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 160 0 0 {name=p3 lab=gate_p}
C {ipin.sym} 40 200 0 0 {name=p4 lab=gate_n}
C {iopin.sym} 40 240 0 0 {name=p5 lab=hold_p}
C {iopin.sym} 40 280 0 0 {name=p6 lab=hold_n}
C {ipin.sym} 40 320 0 0 {name=p7 lab=pin_p}
C {ipin.sym} 40 360 0 0 {name=p8 lab=pin_n}
C {iopin.sym} 40 400 0 0 {name=p9 lab=diode_p}
C {iopin.sym} 40 440 0 0 {name=p10 lab=diode_n}
T {hortrack sampler core, both halves} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MFP1
W=33.5
L=1
nf=1
mult=1
ad=9.715
pd=67.58
as=9.715
ps=67.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=hold_p}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=hold_p}
T {follower, one of two equal halves for ABBA, 120 uA each, Vgs 1.03 V, body on source in deep n-well} 390 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 200 0 0 {name=MFP2
W=33.5
L=1
nf=1
mult=1
ad=9.715
pd=67.58
as=9.715
ps=67.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 840 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 840 230 0 1 {name=l7 lab=hold_p}
C {lab_pin.sym} 840 200 0 1 {name=l8 lab=hold_p}
T {follower, one of two equal halves for ABBA, 120 uA each, Vgs 1.03 V, body on source in deep n-well} 910 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CHP1 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l9 lab=hold_p}
C {lab_pin.sym} 300 430 0 1 {name=l10 lab=vss}
T {C_H, 8 units of 258 fF (2.06 pF), top plate on the hold node} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=CHP2 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=hold_p}
C {lab_pin.sym} 420 430 0 1 {name=l12 lab=vss}
T {unit} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 400 0 0 {name=CHP3 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l13 lab=hold_p}
C {lab_pin.sym} 540 430 0 1 {name=l14 lab=vss}
T {unit} 580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 400 0 0 {name=CHP4 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l15 lab=hold_p}
C {lab_pin.sym} 660 430 0 1 {name=l16 lab=vss}
T {unit} 700 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=CHP5 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l17 lab=hold_p}
C {lab_pin.sym} 780 430 0 1 {name=l18 lab=vss}
T {unit} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CHP6 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l19 lab=hold_p}
C {lab_pin.sym} 900 430 0 1 {name=l20 lab=vss}
T {unit} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 400 0 0 {name=CHP7 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l21 lab=hold_p}
C {lab_pin.sym} 1020 430 0 1 {name=l22 lab=vss}
T {unit} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 400 0 0 {name=CHP8 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l23 lab=hold_p}
C {lab_pin.sym} 1140 430 0 1 {name=l24 lab=vss}
T {unit} 1180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 580 0 0 {name=CRP1 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 550 0 1 {name=l25 lab=pin_n}
C {lab_pin.sym} 300 610 0 1 {name=l26 lab=diode_p}
T {C_R, 2 units from the opposite pin into this half's diode, so 4 C_R = C_H} 340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 580 0 0 {name=CRP2 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l27 lab=pin_n}
C {lab_pin.sym} 420 610 0 1 {name=l28 lab=diode_p}
T {unit} 460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=MFN1
W=33.5
L=1
nf=1
mult=1
ad=9.715
pd=67.58
as=9.715
ps=67.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l30 lab=gate_n}
C {lab_pin.sym} 320 830 0 1 {name=l31 lab=hold_n}
C {lab_pin.sym} 320 800 0 1 {name=l32 lab=hold_n}
T {follower, one of two equal halves for ABBA, 120 uA each, Vgs 1.03 V, body on source in deep n-well} 390 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 800 0 0 {name=MFN2
W=33.5
L=1
nf=1
mult=1
ad=9.715
pd=67.58
as=9.715
ps=67.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 840 770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l34 lab=gate_n}
C {lab_pin.sym} 840 830 0 1 {name=l35 lab=hold_n}
C {lab_pin.sym} 840 800 0 1 {name=l36 lab=hold_n}
T {follower, one of two equal halves for ABBA, 120 uA each, Vgs 1.03 V, body on source in deep n-well} 910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CHN1 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l37 lab=hold_n}
C {lab_pin.sym} 300 1030 0 1 {name=l38 lab=vss}
T {C_H, 8 units of 258 fF (2.06 pF), top plate on the hold node} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=CHN2 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l39 lab=hold_n}
C {lab_pin.sym} 420 1030 0 1 {name=l40 lab=vss}
T {unit} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1000 0 0 {name=CHN3 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l41 lab=hold_n}
C {lab_pin.sym} 540 1030 0 1 {name=l42 lab=vss}
T {unit} 580 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1000 0 0 {name=CHN4 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l43 lab=hold_n}
C {lab_pin.sym} 660 1030 0 1 {name=l44 lab=vss}
T {unit} 700 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=CHN5 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l45 lab=hold_n}
C {lab_pin.sym} 780 1030 0 1 {name=l46 lab=vss}
T {unit} 820 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CHN6 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l47 lab=hold_n}
C {lab_pin.sym} 900 1030 0 1 {name=l48 lab=vss}
T {unit} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1000 0 0 {name=CHN7 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l49 lab=hold_n}
C {lab_pin.sym} 1020 1030 0 1 {name=l50 lab=vss}
T {unit} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1000 0 0 {name=CHN8 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l51 lab=hold_n}
C {lab_pin.sym} 1140 1030 0 1 {name=l52 lab=vss}
T {unit} 1180 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1180 0 0 {name=CRN1 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1150 0 1 {name=l53 lab=pin_p}
C {lab_pin.sym} 300 1210 0 1 {name=l54 lab=diode_n}
T {C_R, 2 units from the opposite pin into this half's diode, so 4 C_R = C_H} 340 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1180 0 0 {name=CRN2 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l55 lab=pin_p}
C {lab_pin.sym} 420 1210 0 1 {name=l56 lab=diode_n}
T {unit} 460 1170 0 0 0.2 0.2 {}
