v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vsense}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=vref}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=iout}
C {opin.sym} -300 -60 0 0 {name=p7 lab=vgp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDA L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=nd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input diode, two 5 um x 10 um units, common-centroid with M1 and M9} 45 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MDC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vcn}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=nd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {cascode of MD} 305 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1A L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {mirror unit, matched to MD, two 5 um x 10 um units} 565 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {cascode of M1} 825 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vgp}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {pmos diode, mirror unit} 1085 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M4A L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vgp}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=ncs}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {two M3 units give 2 iref} 1345 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4B L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=vgp}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=ncs}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {second M4 unit} 45 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M5 L=2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l29 lab=vsense}
C {lab_pin.sym} 280 230 0 0 {name=l30 lab=ncp}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=ncs}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {wide, keeps M4 0.2 V from vdd at ss_cold} 305 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M6 L=2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 540 230 0 0 {name=l34 lab=iout}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=ncs}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vdd}
T {matches M5} 565 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M9A L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 800 170 0 0 {name=l38 lab=ncp}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {m5 sink, long for output resistance, two 5 um x 10 um units} 825 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M8 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l41 lab=ncp}
C {lab_pin.sym} 1060 170 0 0 {name=l42 lab=n8}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {small drain keeps the M7 cascode effective at 160 khz} 1085 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1320 170 0 0 {name=l46 lab=iout}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=n8}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {cascode of M8} 1345 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MLA L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=vgp}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {3 iref for the cascode bias} 45 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MLB L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l53 lab=vgp}
C {lab_pin.sym} 280 430 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 280 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vdd}
T {3 iref for the cascode bias} 305 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MLC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l57 lab=vgp}
C {lab_pin.sym} 540 430 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 540 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vdd}
T {3 iref for the cascode bias} 565 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MN1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l61 lab=vcn}
C {lab_pin.sym} 800 370 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=nlv}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vss}
T {w/l 1/40 of the unit sets vcn 0.15 V above it} 825 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MN2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 1060 370 0 0 {name=l66 lab=nlv}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vss}
T {w=0.42 gives nan in the ss models} 1085 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l69 lab=ncp}
C {lab_pin.sym} 1300 430 0 0 {name=l70 lab=vss}
T {cp 9 pf in five units, above cf rf x 4 gm2} 1345 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l71 lab=ncp}
C {lab_pin.sym} 0 630 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CP3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l73 lab=ncp}
C {lab_pin.sym} 260 630 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CP4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l75 lab=ncp}
C {lab_pin.sym} 520 630 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=CP5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l77 lab=ncp}
C {lab_pin.sym} 780 630 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MCL L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l79 lab=iref}
C {lab_pin.sym} 1060 570 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l82 lab=vss}
T {filters md noise, pole near 1 khz} 1085 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MCG L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l83 lab=vgp}
C {lab_pin.sym} 1320 630 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1320 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l86 lab=vdd}
T {filters m3 noise} 1345 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MSU L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 1060 770 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1060 830 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 1060 800 0 0 {name=l98 lab=vss}
T {start-up, on only while the iref node sits above vcn} 1085 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MAS L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l101 lab=vref}
C {lab_pin.sym} 1320 770 0 0 {name=l102 lab=na}
C {lab_pin.sym} 1320 830 0 0 {name=l103 lab=vsense}
C {lab_pin.sym} 1320 800 0 0 {name=l104 lab=vss}
T {settling aid sense, on once pre_out is about 0.3 V below vref} 1345 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MAD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=na}
C {lab_pin.sym} 20 970 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=na}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=vdd}
T {sense mirror input} 45 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MAP L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l109 lab=na}
C {lab_pin.sym} 280 970 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 280 1030 0 0 {name=l111 lab=ng}
C {lab_pin.sym} 280 1000 0 0 {name=l112 lab=vdd}
T {four times the sense current against MAK} 305 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MAK L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l113 lab=iref}
C {lab_pin.sym} 540 970 0 0 {name=l114 lab=ng}
C {lab_pin.sym} 540 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l116 lab=vss}
T {aid threshold, two iref, so that the aid trips with the discharge path} 565 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MAL L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l117 lab=vgp}
C {lab_pin.sym} 800 970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l119 lab=nl}
C {lab_pin.sym} 800 1000 0 0 {name=l120 lab=vdd}
T {limits the aid to about iref} 825 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MAN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l121 lab=ng}
C {lab_pin.sym} 1060 970 0 0 {name=l122 lab=nl}
C {lab_pin.sym} 1060 1030 0 0 {name=l123 lab=ncp}
C {lab_pin.sym} 1060 1000 0 0 {name=l124 lab=vss}
T {aid switch, an nfet so that no pmos junction leaks into cp} 1085 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MOP L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l125 lab=na}
C {lab_pin.sym} 20 1170 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l127 lab=nod}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=vdd}
T {copy of the sense current for the discharge path} 45 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MOK L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 280 1170 0 0 {name=l130 lab=nod}
C {lab_pin.sym} 280 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l132 lab=vss}
T {path threshold, half an iref of sense current, twice the aid's} 305 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MOD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l133 lab=nod}
C {lab_pin.sym} 540 1170 0 0 {name=l134 lab=nod}
C {lab_pin.sym} 540 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l136 lab=vss}
T {takes the sense current above the threshold} 565 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MON L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l137 lab=nod}
C {lab_pin.sym} 800 1170 0 0 {name=l138 lab=iout}
C {lab_pin.sym} 800 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l140 lab=vss}
T {four times MOD, discharges the input while pre_out is beyond the aid's trip, off at the baseline} 825 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MDB L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=lmdb1 lab=iref}
C {lab_pin.sym} 20 1270 0 0 {name=lmdb2 lab=nd}
C {lab_pin.sym} 20 1330 0 0 {name=lmdb3 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=lmdb4 lab=vss}
T {input diode, two 5 um x 10 um units, common-centroid with M1 and M9} 45 1280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=M1B L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1300 0 0 {name=lm1b9 lab=iref}
C {lab_pin.sym} 540 1270 0 0 {name=lm1b10 lab=n1}
C {lab_pin.sym} 540 1330 0 0 {name=lm1b11 lab=vss}
C {lab_pin.sym} 540 1300 0 0 {name=lm1b12 lab=vss}
T {mirror unit, matched to MD, two 5 um x 10 um units} 565 1280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=M9B L=10 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1500 0 0 {name=lm9b37 lab=iref}
C {lab_pin.sym} 800 1470 0 0 {name=lm9b38 lab=ncp}
C {lab_pin.sym} 800 1530 0 0 {name=lm9b39 lab=vss}
C {lab_pin.sym} 800 1500 0 0 {name=lm9b40 lab=vss}
T {m5 sink, long for output resistance, two 5 um x 10 um units} 825 1480 0 0 0.18 0.18 {}
