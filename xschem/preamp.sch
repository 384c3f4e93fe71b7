v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vin_ref}
C {opin.sym} -300 -140 0 0 {name=p5 lab=pre_out}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=pon}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=2 W=30 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ib diode, 10 uA, two MT units} 45 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MT L=2 W=1200 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=tail_g}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {tail 400 uA, 80 units, L 2 um holds the ratio at low vds} 305 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MRT1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail_r1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {mirror gate filter resistor, no dc current} 565 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRT2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=tail_r1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail_r2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {mirror gate filter resistor, no dc current} 825 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MRT3 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=tail_r2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=tail_r3}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {mirror gate filter resistor, no dc current} 1085 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MRT4 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=tail_r3}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=tail_g}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {mirror gate filter resistor, no dc current} 1345 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCT1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=tail_g}
C {lab_pin.sym} 20 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {mirror gate filter, pole near 13 khz with MT} 45 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MCT2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l29 lab=tail_g}
C {lab_pin.sym} 280 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {mirror gate filter, pole near 13 khz with MT} 305 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MA L=0.4 W=800 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l33 lab=in}
C {lab_pin.sym} 540 170 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=fa}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=tail}
T {input, gm 3.4 mS, cgg 1.3 pF, well on tail against supply ripple} 565 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MR L=0.4 W=800 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l37 lab=vin_f}
C {lab_pin.sym} 800 170 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=fb}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=tail}
T {reference side, matches MA} 825 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNA L=4 W=420 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1060 170 0 0 {name=l42 lab=fa}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=fa_s}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {sink 210 uA, 10.5 times MNR, vdsat near 0.13 V} 1085 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNB L=4 W=420 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1320 170 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=fb_s}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {sink 210 uA, 10.5 times MNR, vdsat near 0.13 V} 1345 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MCA L=1 W=78 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 540 370 0 0 {name=l56 lab=pre_out}
C {lab_pin.sym} 540 430 0 0 {name=l57 lab=fa}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vss}
T {cascode, 12 uA in weak inversion, width with the branch current} 565 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MCB L=1 W=78 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=vbnc}
C {lab_pin.sym} 800 370 0 0 {name=l60 lab=ob}
C {lab_pin.sym} 800 430 0 0 {name=l61 lab=fb}
C {lab_pin.sym} 800 400 0 0 {name=l62 lab=vss}
T {cascode, 12 uA in weak inversion, width with the branch current} 825 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MLA L=1 W=100 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l63 lab=ob}
C {lab_pin.sym} 1060 370 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1060 430 0 0 {name=l65 lab=la}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=vdd}
T {load 10 uA, weak inversion keeps ob high} 1085 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MLB L=1 W=100 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l67 lab=ob}
C {lab_pin.sym} 1320 370 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1320 430 0 0 {name=l69 lab=lb}
C {lab_pin.sym} 1320 400 0 0 {name=l70 lab=vdd}
T {load diode through MLCB} 1345 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLCA L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 20 570 0 0 {name=l72 lab=la}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=pre_out}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vdd}
T {load cascode} 45 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MLCB L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l75 lab=vbpc}
C {lab_pin.sym} 280 570 0 0 {name=l76 lab=lb}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=ob}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=vdd}
T {load cascode} 305 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MP1 L=2 W=60 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l79 lab=tail_g}
C {lab_pin.sym} 540 570 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 540 600 0 0 {name=l82 lab=vdd}
T {20 uA to the sink reference, four MT units, its mismatch sets the branch spread} 565 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNRC L=1 W=120 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l83 lab=vbnc}
C {lab_pin.sym} 800 570 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=nr_d}
C {lab_pin.sym} 800 600 0 0 {name=l86 lab=vss}
T {replica cascode, MNR sees the folding node} 825 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNR L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 1060 570 0 0 {name=l88 lab=nr_d}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=nr_s}
C {lab_pin.sym} 1060 600 0 0 {name=l90 lab=vss}
T {sink reference, four units} 1085 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP2 L=2 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=tail_g}
C {lab_pin.sym} 20 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l96 lab=vbnc}
C {lab_pin.sym} 20 800 0 0 {name=l97 lab=vdd}
T {5 uA to the cascode bias} 45 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MNC L=1 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l98 lab=vbnc}
C {lab_pin.sym} 280 770 0 0 {name=l99 lab=vbnc}
C {lab_pin.sym} 280 830 0 0 {name=l100 lab=nc_s}
C {lab_pin.sym} 280 800 0 0 {name=l101 lab=vss}
T {dense diode, folding node 60 mV over the sink floor} 305 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MP3 L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l111 lab=tail_g}
C {lab_pin.sym} 1320 770 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1320 830 0 0 {name=l113 lab=vbp_n}
C {lab_pin.sym} 1320 800 0 0 {name=l114 lab=vdd}
T {2.5 uA to the load cascode bias} 1345 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l115 lab=vbp_n}
C {lab_pin.sym} 20 970 0 0 {name=l116 lab=vbp_n}
C {lab_pin.sym} 20 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l118 lab=vss}
T {diode, no degeneration, so MNP needs little headroom} 45 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNP L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l119 lab=vbp_n}
C {lab_pin.sym} 280 970 0 0 {name=l120 lab=vbpc}
C {lab_pin.sym} 280 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l122 lab=vss}
T {2.5 uA from the load cascode bias} 305 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPC L=3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l123 lab=vbpc}
C {lab_pin.sym} 540 970 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 540 1030 0 0 {name=l125 lab=vbpc}
C {lab_pin.sym} 540 1000 0 0 {name=l126 lab=vdd}
T {dense diode keeps MLA and MLB 0.15 V out of triode} 565 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MPG1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l127 lab=tail_g}
C {lab_pin.sym} 800 970 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l129 lab=pg_m}
C {lab_pin.sym} 800 1000 0 0 {name=l130 lab=vdd}
T {replica current, about 30 nA} 825 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPG2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l131 lab=tail_g}
C {lab_pin.sym} 1060 970 0 0 {name=l132 lab=pg_m}
C {lab_pin.sym} 1060 1030 0 0 {name=l133 lab=vg_pr}
C {lab_pin.sym} 1060 1000 0 0 {name=l134 lab=vdd}
T {second of the stack} 1085 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MRP L=0.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l135 lab=vg_pr}
C {lab_pin.sym} 1320 970 0 0 {name=l136 lab=vg_pr}
C {lab_pin.sym} 1320 1030 0 0 {name=l137 lab=vin_copy}
C {lab_pin.sym} 1320 1000 0 0 {name=l138 lab=vss}
T {replica, 2000 times the pseudo-resistor w/l, source on vin_copy} 1345 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MCP L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l139 lab=vg_pr}
C {lab_pin.sym} 20 1170 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 20 1230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l142 lab=vss}
T {pseudo-resistor gate filter} 45 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MQT1 L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l143 lab=tail_g}
C {lab_pin.sym} 280 1170 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 280 1230 0 0 {name=l145 lab=qt_m}
C {lab_pin.sym} 280 1200 0 0 {name=l146 lab=vdd}
T {copy pair tail, two replica units} 305 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MQT2 L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l147 lab=tail_g}
C {lab_pin.sym} 540 1170 0 0 {name=l148 lab=qt_m}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=cp_s}
C {lab_pin.sym} 540 1200 0 0 {name=l150 lab=vdd}
T {second of the stack} 565 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MQA L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l151 lab=vin_ref}
C {lab_pin.sym} 800 1170 0 0 {name=l152 lab=cp_s}
C {lab_pin.sym} 800 1230 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l154 lab=vdd}
T {senses vin_ref by its gate, so no current flows in the tap} 825 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MQB L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l155 lab=vin_copy}
C {lab_pin.sym} 1060 1170 0 0 {name=l156 lab=cp_s}
C {lab_pin.sym} 1060 1230 0 0 {name=l157 lab=vin_copy}
C {lab_pin.sym} 1060 1200 0 0 {name=l158 lab=vdd}
T {diode, vin_copy follows vin_ref} 1085 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPH1 L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l159 lab=tail_g}
C {lab_pin.sym} 1320 1170 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1320 1230 0 0 {name=l161 lab=ph_m}
C {lab_pin.sym} 1320 1200 0 0 {name=l162 lab=vdd}
T {replica plus half the pair tail} 1345 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPH2 L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l163 lab=tail_g}
C {lab_pin.sym} 20 1370 0 0 {name=l164 lab=ph_m}
C {lab_pin.sym} 20 1430 0 0 {name=l165 lab=vg_rt}
C {lab_pin.sym} 20 1400 0 0 {name=l166 lab=vdd}
T {second of the stack} 45 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MNH L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1400 0 0 {name=l167 lab=vg_rt}
C {lab_pin.sym} 280 1370 0 0 {name=l168 lab=vg_rt}
C {lab_pin.sym} 280 1430 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l170 lab=vss}
T {return mirror diode} 305 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MNT L=20 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1400 0 0 {name=l171 lab=vg_rt}
C {lab_pin.sym} 540 1370 0 0 {name=l172 lab=vin_copy}
C {lab_pin.sym} 540 1430 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l174 lab=vss}
T {takes the replica current and half the pair tail} 565 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MCR L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1400 0 0 {name=l175 lab=vg_rt}
C {lab_pin.sym} 800 1370 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 800 1430 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l178 lab=vss}
T {filters the return mirror} 825 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MPR1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l179 lab=vg_pr}
C {lab_pin.sym} 1060 1370 0 0 {name=l180 lab=vin_ref}
C {lab_pin.sym} 1060 1430 0 0 {name=l181 lab=vin_p1}
C {lab_pin.sym} 1060 1400 0 0 {name=l182 lab=vss}
T {pseudo-resistor, about 0.3 gohm each} 1085 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MPR2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 0 {name=l183 lab=vg_pr}
C {lab_pin.sym} 1320 1370 0 0 {name=l184 lab=vin_p1}
C {lab_pin.sym} 1320 1430 0 0 {name=l185 lab=vin_f}
C {lab_pin.sym} 1320 1400 0 0 {name=l186 lab=vss}
T {second half, pole near 20 hz with the mos capacitors} 1345 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l187 lab=pon}
C {lab_pin.sym} 20 1570 0 0 {name=l188 lab=vin_ref}
C {lab_pin.sym} 20 1630 0 0 {name=l189 lab=vin_f}
C {lab_pin.sym} 20 1600 0 0 {name=l190 lab=vss}
T {start-up bypass, closed while pon is high} 45 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=MF1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1600 0 0 {name=l191 lab=vin_f}
C {lab_pin.sym} 280 1570 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 280 1630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l194 lab=vss}
T {vin_ref filter, nwell on vss keeps it in accumulation} 305 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MF2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l195 lab=vin_f}
C {lab_pin.sym} 540 1570 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 540 1630 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l198 lab=vss}
T {vin_ref filter, nwell on vss keeps it in accumulation} 565 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=MF3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1600 0 0 {name=l199 lab=vin_f}
C {lab_pin.sym} 800 1570 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 800 1630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l202 lab=vss}
T {vin_ref filter, nwell on vss keeps it in accumulation} 825 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MF4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1600 0 0 {name=l203 lab=vin_f}
C {lab_pin.sym} 1060 1570 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1060 1630 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l206 lab=vss}
T {vin_ref filter, nwell on vss keeps it in accumulation} 1085 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RA1 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l217 lab=fa_s}
C {lab_pin.sym} 0 3030 0 0 {name=l218 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l219 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 45 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 3000 0 0 {name=RA2 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2970 0 0 {name=l220 lab=fa_s}
C {lab_pin.sym} 260 3030 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 240 3000 0 0 {name=l222 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 305 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 3000 0 0 {name=RA3 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2970 0 0 {name=l223 lab=fa_s}
C {lab_pin.sym} 520 3030 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 500 3000 0 0 {name=l225 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 565 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 780 3000 0 0 {name=RA4 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2970 0 0 {name=l226 lab=fa_s}
C {lab_pin.sym} 780 3030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 760 3000 0 0 {name=l228 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 825 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1040 3000 0 0 {name=RA5 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l229 lab=fa_s}
C {lab_pin.sym} 1040 3030 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l231 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1085 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1300 3000 0 0 {name=RA6 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l232 lab=fa_s}
C {lab_pin.sym} 1300 3030 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1280 3000 0 0 {name=l234 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1345 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 3000 0 0 {name=RA7 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 2970 0 0 {name=l235 lab=fa_s}
C {lab_pin.sym} 1560 3030 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1540 3000 0 0 {name=l237 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1605 2980 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=RB1 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l238 lab=fb_s}
C {lab_pin.sym} 0 3230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l240 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 45 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 3200 0 0 {name=RB2 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3170 0 0 {name=l241 lab=fb_s}
C {lab_pin.sym} 260 3230 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 240 3200 0 0 {name=l243 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 305 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 3200 0 0 {name=RB3 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3170 0 0 {name=l244 lab=fb_s}
C {lab_pin.sym} 520 3230 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 500 3200 0 0 {name=l246 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 565 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 780 3200 0 0 {name=RB4 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3170 0 0 {name=l247 lab=fb_s}
C {lab_pin.sym} 780 3230 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 760 3200 0 0 {name=l249 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 825 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1040 3200 0 0 {name=RB5 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l250 lab=fb_s}
C {lab_pin.sym} 1040 3230 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1020 3200 0 0 {name=l252 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1085 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1300 3200 0 0 {name=RB6 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3170 0 0 {name=l253 lab=fb_s}
C {lab_pin.sym} 1300 3230 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1280 3200 0 0 {name=l255 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1345 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 3200 0 0 {name=RB7 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 3170 0 0 {name=l256 lab=fb_s}
C {lab_pin.sym} 1560 3230 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1540 3200 0 0 {name=l258 lab=vss}
T {degeneration unit, seven in parallel, RR over 10.5} 1605 3180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 3400 0 0 {name=RR1 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l259 lab=nr_s}
C {lab_pin.sym} 0 3430 0 0 {name=l260 lab=nr_m1}
C {lab_pin.sym} -20 3400 0 0 {name=l261 lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 45 3380 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 3400 0 0 {name=RR2 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3370 0 0 {name=l262 lab=nr_m1}
C {lab_pin.sym} 260 3430 0 0 {name=l263 lab=nr_m2}
C {lab_pin.sym} 240 3400 0 0 {name=l264 lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 305 3380 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 3400 0 0 {name=RR3 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3370 0 0 {name=l265 lab=nr_m2}
C {lab_pin.sym} 520 3430 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 500 3400 0 0 {name=l267 lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 565 3380 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 3500 0 0 {name=RR4 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3470 0 0 {name=lrr0a lab=nr_s}
C {lab_pin.sym} 0 3530 0 0 {name=lrr0b lab=nr_m3}
C {lab_pin.sym} -20 3500 0 0 {name=lrr0c lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 45 3480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 3500 0 0 {name=RR5 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3470 0 0 {name=lrr1a lab=nr_m3}
C {lab_pin.sym} 260 3530 0 0 {name=lrr1b lab=nr_m4}
C {lab_pin.sym} 240 3500 0 0 {name=lrr1c lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 305 3480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 3500 0 0 {name=RR6 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3470 0 0 {name=lrr2a lab=nr_m4}
C {lab_pin.sym} 520 3530 0 0 {name=lrr2b lab=vss}
C {lab_pin.sym} 500 3500 0 0 {name=lrr2c lab=vss}
T {reference unit, two strings of three give 10.5 times RA} 565 3480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=RC1 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 0 {name=l268 lab=nc_s}
C {lab_pin.sym} 0 3630 0 0 {name=l269 lab=nc_m1}
C {lab_pin.sym} -20 3600 0 0 {name=l270 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 45 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 3600 0 0 {name=RC2 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 3570 0 0 {name=l271 lab=nc_m1}
C {lab_pin.sym} 260 3630 0 0 {name=l272 lab=nc_m2}
C {lab_pin.sym} 240 3600 0 0 {name=l273 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 305 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 3600 0 0 {name=RC3 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3570 0 0 {name=l274 lab=nc_m2}
C {lab_pin.sym} 520 3630 0 0 {name=l275 lab=nc_m3}
C {lab_pin.sym} 500 3600 0 0 {name=l276 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 565 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 780 3600 0 0 {name=RC4 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3570 0 0 {name=l277 lab=nc_m3}
C {lab_pin.sym} 780 3630 0 0 {name=l278 lab=nc_m4}
C {lab_pin.sym} 760 3600 0 0 {name=l279 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 825 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1040 3600 0 0 {name=RC5 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3570 0 0 {name=l280 lab=nc_m4}
C {lab_pin.sym} 1040 3630 0 0 {name=l281 lab=nc_m5}
C {lab_pin.sym} 1020 3600 0 0 {name=l282 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 1085 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1300 3600 0 0 {name=RC6 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3570 0 0 {name=l283 lab=nc_m5}
C {lab_pin.sym} 1300 3630 0 0 {name=l284 lab=nc_m6}
C {lab_pin.sym} 1280 3600 0 0 {name=l285 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 1345 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 3600 0 0 {name=RC7 W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 3570 0 0 {name=l286 lab=nc_m6}
C {lab_pin.sym} 1560 3630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1540 3600 0 0 {name=l288 lab=vss}
T {cascode bias unit, seven in series track the sink drop} 1605 3580 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=l289 lab=pre_out}
C {lab_pin.sym} 0 3830 0 0 {name=l290 lab=vss}
T {0.55 pF on pre_out, moves the loop crossover below the folding-node pole} 45 3780 0 0 0.18 0.18 {}
