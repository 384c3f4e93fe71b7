v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=ib}
T {ib diode, 4 units of 4/0.5 in weak inversion,
keeps ib above 0.65 v at ss_cold} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=nb}
T {1 unit, 1.25 ua into the nmos diode} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {nmos diode, 1 unit of 4/1 in weak inversion
for a low vdsat in the tail and sink} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT L=1 W=80 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=nb_filtered}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {tail, 20 units, 25 ua; vdsat 60 mv
with 0.16 v across it at ss_cold and vsh 0.85 v} 1240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=tail}
T {pair, 12.5 ua each in weak inversion for gm,
1 um long against flicker noise and offset} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M2 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 420 260 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 420 290 0 1 {name=l24 lab=tail}
T {pair, matches M1} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M3 L=1.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 820 260 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 290 0 1 {name=l28 lab=d1}
T {mirror, four fingers of 4 um, 1.5 um long against offset; a w/l of 10.7 keeps d1
0.27 v above the tail at ss, 70 c, low passives, where a w/l of 4 put M1 in triode
and the supply reached sh_out at -22 db} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M4 L=1.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 1220 260 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 290 0 1 {name=l32 lab=o1}
T {mirror, matches M3} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M5 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 20 520 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l36 lab=out}
T {driver, 15 ua, shortest l gives
the least gate cap on o1 per gm} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M6 L=1 W=44 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 420 520 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 490 0 1 {name=l39 lab=out}
C {lab_pin.sym} 420 550 0 1 {name=l40 lab=vss}
T {sink, 11 units, 14 ua} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MC L=20 W=13 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 820 520 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l44 lab=vss}
T {2 pf of gate cap holds inp still
against the tail swing at high frequency} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=RZ W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 490 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 1200 550 0 1 {name=l46 lab=cz}
C {lab_pin.sym} 1180 520 0 0 {name=l47 lab=vss}
T {27 kohm puts the zero below the output pole; more
costs margin with no port load at fs_0c} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CC model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l48 lab=cz}
C {lab_pin.sym} 0 810 0 1 {name=l49 lab=out}
T {0.9 pf sets gbw with gm of the pair and holds the margin
with the lower mirror pole, bottom plate on the low-impedance out} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 400 780 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 750 0 1 {name=l50 lab=o1}
C {lab_pin.sym} 400 810 0 1 {name=l51 lab=vss}
T {estimated wire load} 440 840 0 0 0.2 0.2 {}
C {capa.sym} 800 780 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 750 0 1 {name=l52 lab=out}
C {lab_pin.sym} 800 810 0 1 {name=l53 lab=vss}
T {estimated wire load} 840 840 0 0 0.2 0.2 {}
C {capa.sym} 1200 780 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 750 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 1200 810 0 1 {name=l55 lab=vss}
T {estimated wire load} 1240 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 1 {name=l56 lab=d1}
C {lab_pin.sym} 0 1070 0 1 {name=l57 lab=vss}
T {estimated wire load} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1040 0 0 {name=RT1 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1010 0 1 {name=l58 lab=nb}
C {lab_pin.sym} 400 1070 0 1 {name=l59 lab=nb_filter_1}
C {lab_pin.sym} 380 1040 0 0 {name=l60 lab=vss}
T {tail gate filter, 2 x 0.5 mohm} 440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1040 0 0 {name=RT2 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1010 0 1 {name=l61 lab=nb_filter_1}
C {lab_pin.sym} 800 1070 0 1 {name=l62 lab=nb_filtered}
C {lab_pin.sym} 780 1040 0 0 {name=l63 lab=vss}
T {tail gate filter, 2 x 0.5 mohm} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MCT L=7 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l64 lab=nb_filtered}
C {lab_pin.sym} 1220 1040 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 1010 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 1070 0 1 {name=l67 lab=vss}
T {tail gate filter, 5 pf in accumulation (well at vss), pole near 30 khz;
the tail current noise reached sh_out at ss_hot_passives_low} 1240 1100 0 0 0.2 0.2 {}
