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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ib diode, 10 uA, 1/32 of the tail} 45 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MT L=1 W=480 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=tail_g}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {tail 320 uA, 0.29 V headroom at ss_cold} 305 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MRT1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail_r}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {tail gate filter resistor, no dc current} 565 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRT2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=tail_r}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail_g}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {second half, about 0.5 mohm in all} 825 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MCT1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=tail_g}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {tail gate filter, the tail noise reaches the input through cgs} 1085 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MCT2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=tail_g}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {tail gate filter} 1345 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCT3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=tail_g}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {tail gate filter, pole near 20 khz} 45 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MA L=0.5 W=600 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l29 lab=in}
C {lab_pin.sym} 280 230 0 0 {name=l30 lab=fa}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {input, gm 2.6 mS near weak inversion, cgg 1.2 pF} 305 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MR L=0.5 W=600 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l33 lab=vin_f}
C {lab_pin.sym} 540 230 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vdd}
T {reference side, matches MA} 565 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNA L=8 W=175 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 800 170 0 0 {name=l38 lab=fa}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=fa_s}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {sink 175 uA, L 8 um for flicker noise} 825 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNB L=8 W=175 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1060 170 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=fb_s}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {sink 175 uA, 35 units of MNR} 1085 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RA W=17.5 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l45 lab=fa_s}
C {lab_pin.sym} 1300 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=vss}
T {0.16 V degeneration, 35 x RR} 1345 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RB W=17.5 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l48 lab=fb_s}
C {lab_pin.sym} 0 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vss}
T {0.16 V degeneration, 35 x RR} 45 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MCA L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l51 lab=vbnc}
C {lab_pin.sym} 280 370 0 0 {name=l52 lab=pre_out}
C {lab_pin.sym} 280 430 0 0 {name=l53 lab=fa}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=vss}
T {cascode, 15 uA} 305 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MCB L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 540 370 0 0 {name=l56 lab=ob}
C {lab_pin.sym} 540 430 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vss}
T {cascode, 15 uA} 565 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MLA L=2 W=100 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=ob}
C {lab_pin.sym} 800 430 0 0 {name=l60 lab=la}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l62 lab=vdd}
T {load 15 uA, low overdrive for noise} 825 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MLB L=2 W=100 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l63 lab=ob}
C {lab_pin.sym} 1060 430 0 0 {name=l64 lab=lb}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=vdd}
T {load diode through MLCB} 1085 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MLCA L=0.5 W=50 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 1320 430 0 0 {name=l68 lab=pre_out}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=la}
C {lab_pin.sym} 1320 400 0 0 {name=l70 lab=vdd}
T {load cascode} 1345 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLCB L=0.5 W=50 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 20 630 0 0 {name=l72 lab=ob}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=lb}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vdd}
T {load cascode} 45 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MP1 L=1 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l75 lab=ib}
C {lab_pin.sym} 280 630 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=vdd}
T {5 uA to the sink replica} 305 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNR L=8 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 540 570 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=nr_s}
C {lab_pin.sym} 540 600 0 0 {name=l82 lab=vss}
T {sink replica, 1/35 of MNA} 565 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=RR W=0.5 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l83 lab=nr_s}
C {lab_pin.sym} 780 630 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 760 600 0 0 {name=l85 lab=vss}
T {replica degeneration} 825 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MP2 L=1 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1060 630 0 0 {name=l87 lab=vbnc}
C {lab_pin.sym} 1060 570 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l89 lab=vdd}
T {5 uA to the cascode bias} 1085 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNC L=3 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=vbnc}
C {lab_pin.sym} 1320 570 0 0 {name=l91 lab=vbnc}
C {lab_pin.sym} 1320 630 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l93 lab=vss}
T {long diode puts the folding nodes near 0.45 V} 1345 580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNP L=8 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 20 770 0 0 {name=l95 lab=vbpc}
C {lab_pin.sym} 20 830 0 0 {name=l96 lab=np_s}
C {lab_pin.sym} 20 800 0 0 {name=l97 lab=vss}
T {5 uA from the sink replica} 45 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=RP W=0.5 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l98 lab=np_s}
C {lab_pin.sym} 260 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l100 lab=vss}
T {matches RR} 305 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPC L=1.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l101 lab=vbpc}
C {lab_pin.sym} 540 830 0 0 {name=l102 lab=vbpc}
C {lab_pin.sym} 540 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vdd}
T {narrow diode keeps MLA and MLB at 0.2 V} 565 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MPG L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l105 lab=ib}
C {lab_pin.sym} 800 830 0 0 {name=l106 lab=vg_pr}
C {lab_pin.sym} 800 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l108 lab=vdd}
T {about 30 nA, 1/300 of MB} 825 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MRP L=0.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l109 lab=vg_pr}
C {lab_pin.sym} 1060 770 0 0 {name=l110 lab=vg_pr}
C {lab_pin.sym} 1060 830 0 0 {name=l111 lab=vin_ref}
C {lab_pin.sym} 1060 800 0 0 {name=l112 lab=vss}
T {replica, 2000 times the pseudo-resistor w/l} 1085 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPH L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l113 lab=ib}
C {lab_pin.sym} 1320 830 0 0 {name=l114 lab=vg_rt}
C {lab_pin.sym} 1320 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l116 lab=vdd}
T {matches MPG, feeds the return mirror} 1345 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNH L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l117 lab=vg_rt}
C {lab_pin.sym} 20 970 0 0 {name=l118 lab=vg_rt}
C {lab_pin.sym} 20 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=vss}
T {return mirror diode} 45 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNT L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l121 lab=vg_rt}
C {lab_pin.sym} 280 970 0 0 {name=l122 lab=vin_ref}
C {lab_pin.sym} 280 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l124 lab=vss}
T {takes the replica current back out of vin_ref, whose tap is high impedance} 305 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MCP L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l125 lab=vg_pr}
C {lab_pin.sym} 540 970 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 540 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vss}
T {quiets the pseudo-resistor gate, whose noise reaches vin_f through its gate capacitance} 565 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MCR L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l129 lab=vg_rt}
C {lab_pin.sym} 800 970 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 800 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l132 lab=vss}
T {filters the return mirror} 825 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MPR1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l133 lab=vg_pr}
C {lab_pin.sym} 1060 970 0 0 {name=l134 lab=vin_ref}
C {lab_pin.sym} 1060 1030 0 0 {name=l135 lab=vin_p1}
C {lab_pin.sym} 1060 1000 0 0 {name=l136 lab=vss}
T {pseudo-resistor, two in series near 0.5 gohm} 1085 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MPR2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l137 lab=vg_pr}
C {lab_pin.sym} 1320 970 0 0 {name=l138 lab=vin_p1}
C {lab_pin.sym} 1320 1030 0 0 {name=l139 lab=vin_f}
C {lab_pin.sym} 1320 1000 0 0 {name=l140 lab=vss}
T {second half, pole near 50 hz with the mos capacitors} 1345 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l141 lab=pon}
C {lab_pin.sym} 20 1170 0 0 {name=l142 lab=vin_ref}
C {lab_pin.sym} 20 1230 0 0 {name=l143 lab=vin_f}
C {lab_pin.sym} 20 1200 0 0 {name=l144 lab=vss}
T {start-up bypass, closed while pon is high} 45 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MF1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l145 lab=vin_f}
C {lab_pin.sym} 280 1170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 280 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l148 lab=vss}
T {vin_ref filter capacitor} 305 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MF2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l149 lab=vin_f}
C {lab_pin.sym} 540 1170 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 540 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vss}
T {vin_ref filter capacitor} 565 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MF3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l153 lab=vin_f}
C {lab_pin.sym} 800 1170 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 800 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l156 lab=vss}
T {vin_ref filter capacitor} 825 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MF4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l157 lab=vin_f}
C {lab_pin.sym} 1060 1170 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1060 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l160 lab=vss}
T {vin_ref filter capacitor} 1085 1180 0 0 0.18 0.18 {}
C {capa.sym} 1300 1200 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 1170 0 0 {name=l161 lab=pre_out}
C {lab_pin.sym} 1300 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1370 0 0 {name=l163 lab=fa}
C {lab_pin.sym} 0 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 260 1400 0 0 {name=Cw3 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 1370 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 260 1430 0 0 {name=l166 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 1370 0 0 {name=l167 lab=in}
C {lab_pin.sym} 520 1430 0 0 {name=l168 lab=vss}
C {capa.sym} 780 1400 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 1370 0 0 {name=l169 lab=tail}
C {lab_pin.sym} 780 1430 0 0 {name=l170 lab=vss}
