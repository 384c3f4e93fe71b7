v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 280 0 0 {name=p3 lab=ib_pre}
C {iopin.sym} 0 320 0 0 {name=p4 lab=ib_sh}
C {opin.sym} 0 360 0 0 {name=p5 lab=vbl}
C {opin.sym} 0 400 0 0 {name=p6 lab=vin_ref}
C {opin.sym} 0 440 0 0 {name=p7 lab=vsh}
C {opin.sym} 0 480 0 0 {name=p8 lab=pon}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=vnc}
T {core mirror unit 1 of 4, long for matching} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=M2 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 980 200 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 980 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l8 lab=vnc}
T {core mirror unit 2 of 4, long for matching} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=M3 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 200 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 1740 200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1740 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1740 230 0 1 {name=l12 lab=vnc}
T {core mirror unit 3 of 4, long for matching} 1890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 200 0 0 {name=M4 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 200 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 2500 200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2500 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2500 230 0 1 {name=l16 lab=vnc}
T {core mirror unit 4 of 4, long for matching} 2650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 200 0 0 {name=M5 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 200 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 3260 200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 3260 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 3260 230 0 1 {name=l20 lab=vp}
T {core mirror diode unit 1 of 4, wide so vsg stays near 1.1 V} 3410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 200 0 0 {name=M6 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 4020 200 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 4020 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 4020 230 0 1 {name=l24 lab=vp}
T {core mirror diode unit 2 of 4, wide so vsg stays near 1.1 V} 4170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 220 400 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l28 lab=vp}
T {core mirror diode unit 3 of 4, wide so vsg stays near 1.1 V} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M8 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 980 400 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 980 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 430 0 1 {name=l32 lab=vp}
T {core mirror diode unit 4 of 4, wide so vsg stays near 1.1 V} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 400 0 0 {name=M9 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 400 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 1740 400 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1740 370 0 1 {name=l35 lab=vn}
C {lab_pin.sym} 1740 430 0 1 {name=l36 lab=vss}
T {core diode, 2.5 uA unit that every sink copies} 1890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 400 0 0 {name=M10 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 400 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 2500 400 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2500 370 0 1 {name=l39 lab=vp}
C {lab_pin.sym} 2500 430 0 1 {name=l40 lab=source}
T {wide side unit 1 of 4} 2650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 400 0 0 {name=M11 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 400 0 0 {name=l41 lab=vn}
C {lab_pin.sym} 3260 400 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3260 370 0 1 {name=l43 lab=vp}
C {lab_pin.sym} 3260 430 0 1 {name=l44 lab=source}
T {wide side unit 2 of 4} 3410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=M12 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 400 0 0 {name=l45 lab=vn}
C {lab_pin.sym} 4020 400 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 4020 370 0 1 {name=l47 lab=vp}
C {lab_pin.sym} 4020 430 0 1 {name=l48 lab=source}
T {wide side unit 3 of 4} 4170 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=vn}
C {lab_pin.sym} 220 600 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=vp}
C {lab_pin.sym} 220 630 0 1 {name=l52 lab=source}
T {wide side unit 4 of 4} 370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=R1 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 1 {name=l53 lab=source}
C {lab_pin.sym} 960 630 0 1 {name=l54 lab=source_1}
C {lab_pin.sym} 940 600 0 0 {name=l55 lab=vss}
T {source resistor, 2 x 13.1 kohm set 2.5 uA} 1130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 600 0 0 {name=R2 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 570 0 1 {name=l56 lab=source_1}
C {lab_pin.sym} 1720 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l58 lab=vss}
T {source resistor, 2 x 13.1 kohm set 2.5 uA} 1890 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 600 0 0 {name=R3 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 570 0 1 {name=l59 lab=vnc}
C {lab_pin.sym} 2480 630 0 1 {name=l60 lab=lift_1}
C {lab_pin.sym} 2460 600 0 0 {name=l61 lab=vss}
T {cascode gate lift, 0.2 V above vn} 2650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 600 0 0 {name=R4 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 570 0 1 {name=l62 lab=lift_1}
C {lab_pin.sym} 3240 630 0 1 {name=l63 lab=lift_2}
C {lab_pin.sym} 3220 600 0 0 {name=l64 lab=vss}
T {cascode gate lift, 0.2 V above vn} 3410 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 600 0 0 {name=R5 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 570 0 1 {name=l65 lab=lift_2}
C {lab_pin.sym} 4000 630 0 1 {name=l66 lab=lift_3}
C {lab_pin.sym} 3980 600 0 0 {name=l67 lab=vss}
T {cascode gate lift, 0.2 V above vn} 4170 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R6 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l68 lab=lift_3}
C {lab_pin.sym} 200 830 0 1 {name=l69 lab=lift_4}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=vss}
T {cascode gate lift, 0.2 V above vn} 370 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 800 0 0 {name=R7 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 770 0 1 {name=l71 lab=lift_4}
C {lab_pin.sym} 960 830 0 1 {name=l72 lab=lift_5}
C {lab_pin.sym} 940 800 0 0 {name=l73 lab=vss}
T {cascode gate lift, 0.2 V above vn} 1130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 800 0 0 {name=R8 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 770 0 1 {name=l74 lab=lift_5}
C {lab_pin.sym} 1720 830 0 1 {name=l75 lab=vn}
C {lab_pin.sym} 1700 800 0 0 {name=l76 lab=vss}
T {cascode gate lift, 0.2 V above vn} 1890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 800 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 800 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2500 800 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2500 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2500 830 0 1 {name=l80 lab=pull}
T {start-up pull-up, two 20 um devices keep it near 0.3 uA} 2650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 800 0 0 {name=M15 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 800 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 3260 800 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 3260 770 0 1 {name=l83 lab=pull}
C {lab_pin.sym} 3260 830 0 1 {name=l84 lab=kick}
T {start-up pull-up, second of the stack} 3410 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=M16 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 800 0 0 {name=l85 lab=vn}
C {lab_pin.sym} 4020 800 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 4020 770 0 1 {name=l87 lab=kick}
C {lab_pin.sym} 4020 830 0 1 {name=l88 lab=vss}
T {start-up sense, a core unit outruns the pull-up} 4170 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M17 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l89 lab=kick}
C {lab_pin.sym} 220 1000 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 220 970 0 1 {name=l91 lab=vp}
C {lab_pin.sym} 220 1030 0 1 {name=l92 lab=vss}
T {start-up kick, pulls vp down while the core is off} 370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=M18 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1000 0 0 {name=l93 lab=vp}
C {lab_pin.sym} 980 1000 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 980 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 1030 0 1 {name=l96 lab=vsh_raw}
T {tap leg, one pmos unit: a quarter of the core current} 1130 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 1000 0 0 {name=R9 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 970 0 1 {name=l97 lab=vsh_raw}
C {lab_pin.sym} 1720 1030 0 1 {name=l98 lab=leg_1}
C {lab_pin.sym} 1700 1000 0 0 {name=l99 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1890 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 1000 0 0 {name=R10 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 970 0 1 {name=l100 lab=leg_1}
C {lab_pin.sym} 2480 1030 0 1 {name=l101 lab=leg_2}
C {lab_pin.sym} 2460 1000 0 0 {name=l102 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 2650 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1000 0 0 {name=R11 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 970 0 1 {name=l103 lab=leg_2}
C {lab_pin.sym} 3240 1030 0 1 {name=l104 lab=leg_3}
C {lab_pin.sym} 3220 1000 0 0 {name=l105 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 3410 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1000 0 0 {name=R12 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 970 0 1 {name=l106 lab=leg_3}
C {lab_pin.sym} 4000 1030 0 1 {name=l107 lab=leg_4}
C {lab_pin.sym} 3980 1000 0 0 {name=l108 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 4170 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R13 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l109 lab=leg_4}
C {lab_pin.sym} 200 1230 0 1 {name=l110 lab=leg_5}
C {lab_pin.sym} 180 1200 0 0 {name=l111 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 370 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1200 0 0 {name=R14 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1170 0 1 {name=l112 lab=leg_5}
C {lab_pin.sym} 960 1230 0 1 {name=l113 lab=leg_6}
C {lab_pin.sym} 940 1200 0 0 {name=l114 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1130 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 1200 0 0 {name=R15 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 1170 0 1 {name=l115 lab=leg_6}
C {lab_pin.sym} 1720 1230 0 1 {name=l116 lab=leg_7}
C {lab_pin.sym} 1700 1200 0 0 {name=l117 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1890 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 1200 0 0 {name=R16 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 1170 0 1 {name=l118 lab=leg_7}
C {lab_pin.sym} 2480 1230 0 1 {name=l119 lab=leg_8}
C {lab_pin.sym} 2460 1200 0 0 {name=l120 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 2650 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1200 0 0 {name=R17 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1170 0 1 {name=l121 lab=leg_8}
C {lab_pin.sym} 3240 1230 0 1 {name=l122 lab=leg_9}
C {lab_pin.sym} 3220 1200 0 0 {name=l123 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 3410 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1200 0 0 {name=R18 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1170 0 1 {name=l124 lab=leg_9}
C {lab_pin.sym} 4000 1230 0 1 {name=l125 lab=leg_10}
C {lab_pin.sym} 3980 1200 0 0 {name=l126 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 4170 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R19 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l127 lab=leg_10}
C {lab_pin.sym} 200 1430 0 1 {name=l128 lab=leg_11}
C {lab_pin.sym} 180 1400 0 0 {name=l129 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 370 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1400 0 0 {name=R20 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1370 0 1 {name=l130 lab=leg_11}
C {lab_pin.sym} 960 1430 0 1 {name=l131 lab=leg_12}
C {lab_pin.sym} 940 1400 0 0 {name=l132 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1130 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 1400 0 0 {name=R21 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 1370 0 1 {name=l133 lab=leg_12}
C {lab_pin.sym} 1720 1430 0 1 {name=l134 lab=leg_13}
C {lab_pin.sym} 1700 1400 0 0 {name=l135 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1890 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 1400 0 0 {name=R22 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 1370 0 1 {name=l136 lab=leg_13}
C {lab_pin.sym} 2480 1430 0 1 {name=l137 lab=leg_14}
C {lab_pin.sym} 2460 1400 0 0 {name=l138 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 2650 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1400 0 0 {name=R23 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1370 0 1 {name=l139 lab=leg_14}
C {lab_pin.sym} 3240 1430 0 1 {name=l140 lab=leg_15}
C {lab_pin.sym} 3220 1400 0 0 {name=l141 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 3410 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1400 0 0 {name=R24 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1370 0 1 {name=l142 lab=leg_15}
C {lab_pin.sym} 4000 1430 0 1 {name=l143 lab=leg_16}
C {lab_pin.sym} 3980 1400 0 0 {name=l144 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 4170 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R25 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l145 lab=leg_16}
C {lab_pin.sym} 200 1630 0 1 {name=l146 lab=leg_17}
C {lab_pin.sym} 180 1600 0 0 {name=l147 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 370 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1600 0 0 {name=R26 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1570 0 1 {name=l148 lab=leg_17}
C {lab_pin.sym} 960 1630 0 1 {name=l149 lab=leg_18}
C {lab_pin.sym} 940 1600 0 0 {name=l150 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1130 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 1600 0 0 {name=R27 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 1570 0 1 {name=l151 lab=leg_18}
C {lab_pin.sym} 1720 1630 0 1 {name=l152 lab=leg_19}
C {lab_pin.sym} 1700 1600 0 0 {name=l153 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 1890 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 1600 0 0 {name=R28 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 1570 0 1 {name=l154 lab=leg_19}
C {lab_pin.sym} 2480 1630 0 1 {name=l155 lab=leg_20}
C {lab_pin.sym} 2460 1600 0 0 {name=l156 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 2650 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1600 0 0 {name=R29 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1570 0 1 {name=l157 lab=leg_20}
C {lab_pin.sym} 3240 1630 0 1 {name=l158 lab=leg_21}
C {lab_pin.sym} 3220 1600 0 0 {name=l159 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 3410 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1600 0 0 {name=R30 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1570 0 1 {name=l160 lab=leg_21}
C {lab_pin.sym} 4000 1630 0 1 {name=l161 lab=y}
C {lab_pin.sym} 3980 1600 0 0 {name=l162 lab=vss}
T {tap leg, source resistor segments, vsh = y + 0.2 V} 4170 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=M19 L=16 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1800 0 0 {name=l166 lab=y}
C {lab_pin.sym} 980 1800 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 980 1770 0 1 {name=l168 lab=y}
C {lab_pin.sym} 980 1830 0 1 {name=l169 lab=vss}
T {tap leg diode, 2.8/16 puts y near 0.70 V} 1130 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1800 0 0 {name=M20 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1800 0 0 {name=l170 lab=vn}
C {lab_pin.sym} 1740 1800 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1740 1770 0 1 {name=l172 lab=pre_cascode}
C {lab_pin.sym} 1740 1830 0 1 {name=l173 lab=vss}
T {ib_pre sink unit 1 of 4} 1890 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1800 0 0 {name=M21 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1800 0 0 {name=l174 lab=vn}
C {lab_pin.sym} 2500 1800 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2500 1770 0 1 {name=l176 lab=pre_cascode}
C {lab_pin.sym} 2500 1830 0 1 {name=l177 lab=vss}
T {ib_pre sink unit 2 of 4} 2650 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1800 0 0 {name=M22 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1800 0 0 {name=l178 lab=vn}
C {lab_pin.sym} 3260 1800 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3260 1770 0 1 {name=l180 lab=pre_cascode}
C {lab_pin.sym} 3260 1830 0 1 {name=l181 lab=vss}
T {ib_pre sink unit 3 of 4} 3410 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=M23 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1800 0 0 {name=l182 lab=vn}
C {lab_pin.sym} 4020 1800 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 4020 1770 0 1 {name=l184 lab=pre_cascode}
C {lab_pin.sym} 4020 1830 0 1 {name=l185 lab=vss}
T {ib_pre sink unit 4 of 4} 4170 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M24 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=l186 lab=vnc}
C {lab_pin.sym} 220 2000 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 1970 0 1 {name=l188 lab=ib_pre}
C {lab_pin.sym} 220 2030 0 1 {name=l189 lab=pre_cascode}
T {ib_pre cascode, wide so 0.22 V stays under it} 370 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=M25 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2000 0 0 {name=l190 lab=vn}
C {lab_pin.sym} 980 2000 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 980 1970 0 1 {name=l192 lab=sh_cascode}
C {lab_pin.sym} 980 2030 0 1 {name=l193 lab=vss}
T {ib_sh sink unit 1 of 2} 1130 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 2000 0 0 {name=M26 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2000 0 0 {name=l194 lab=vn}
C {lab_pin.sym} 1740 2000 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1740 1970 0 1 {name=l196 lab=sh_cascode}
C {lab_pin.sym} 1740 2030 0 1 {name=l197 lab=vss}
T {ib_sh sink unit 2 of 2} 1890 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 2000 0 0 {name=M27 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2000 0 0 {name=l198 lab=vnc}
C {lab_pin.sym} 2500 2000 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2500 1970 0 1 {name=l200 lab=ib_sh}
C {lab_pin.sym} 2500 2030 0 1 {name=l201 lab=sh_cascode}
T {ib_sh cascode, ib_pre density} 2650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2000 0 0 {name=R32 W=0.35 L=1199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1970 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 3240 2030 0 1 {name=l203 lab=vbl_raw}
C {lab_pin.sym} 3220 2000 0 0 {name=l204 lab=vss}
T {vbl follows vdd by 0.2 V/V} 3410 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 2000 0 0 {name=R33 W=0.35 L=487 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1970 0 1 {name=l205 lab=y}
C {lab_pin.sym} 4000 2030 0 1 {name=l206 lab=vbl_raw}
C {lab_pin.sym} 3980 2000 0 0 {name=l207 lab=vss}
T {vbl follows y by 0.48 V/V} 4170 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2200 0 0 {name=R34 W=0.35 L=438 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2170 0 1 {name=l208 lab=vbl_raw}
C {lab_pin.sym} 200 2230 0 1 {name=l209 lab=vin_ref_raw}
C {lab_pin.sym} 180 2200 0 0 {name=l210 lab=vss}
T {vin_ref divider, 1 uA chain} 370 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 2200 0 0 {name=R35 W=0.35 L=337 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2170 0 1 {name=l211 lab=vin_ref_raw}
C {lab_pin.sym} 960 2230 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 940 2200 0 0 {name=l213 lab=vss}
T {vin_ref = 0.435 vbl} 1130 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 2200 0 0 {name=R36 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 2170 0 1 {name=l214 lab=vbl_raw}
C {lab_pin.sym} 1720 2230 0 1 {name=l215 lab=vbl_filter_1}
C {lab_pin.sym} 1700 2200 0 0 {name=l216 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 1890 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 2200 0 0 {name=R37 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 2170 0 1 {name=l217 lab=vbl_filter_1}
C {lab_pin.sym} 2480 2230 0 1 {name=l218 lab=vbl_filter_2}
C {lab_pin.sym} 2460 2200 0 0 {name=l219 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 2650 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2200 0 0 {name=R38 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2170 0 1 {name=l220 lab=vbl_filter_2}
C {lab_pin.sym} 3240 2230 0 1 {name=l221 lab=vbl_filter_3}
C {lab_pin.sym} 3220 2200 0 0 {name=l222 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 3410 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 2200 0 0 {name=R39 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2170 0 1 {name=l223 lab=vbl_filter_3}
C {lab_pin.sym} 4000 2230 0 1 {name=l224 lab=vbl_filter_4}
C {lab_pin.sym} 3980 2200 0 0 {name=l225 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 4170 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=R40 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2370 0 1 {name=l226 lab=vbl_filter_4}
C {lab_pin.sym} 200 2430 0 1 {name=l227 lab=vbl_filter_5}
C {lab_pin.sym} 180 2400 0 0 {name=l228 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 370 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 2400 0 0 {name=R41 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2370 0 1 {name=l229 lab=vbl_filter_5}
C {lab_pin.sym} 960 2430 0 1 {name=l230 lab=vbl_filter_6}
C {lab_pin.sym} 940 2400 0 0 {name=l231 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 1130 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 2400 0 0 {name=R42 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 2370 0 1 {name=l232 lab=vbl_filter_6}
C {lab_pin.sym} 1720 2430 0 1 {name=l233 lab=vbl_filter_7}
C {lab_pin.sym} 1700 2400 0 0 {name=l234 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 1890 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 2400 0 0 {name=R43 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 2370 0 1 {name=l235 lab=vbl_filter_7}
C {lab_pin.sym} 2480 2430 0 1 {name=l236 lab=vbl_filter_8}
C {lab_pin.sym} 2460 2400 0 0 {name=l237 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 2650 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2400 0 0 {name=R44 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2370 0 1 {name=l238 lab=vbl_filter_8}
C {lab_pin.sym} 3240 2430 0 1 {name=l239 lab=vbl_filter_9}
C {lab_pin.sym} 3220 2400 0 0 {name=l240 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 3410 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 2400 0 0 {name=R45 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2370 0 1 {name=l241 lab=vbl_filter_9}
C {lab_pin.sym} 4000 2430 0 1 {name=l242 lab=vbl}
C {lab_pin.sym} 3980 2400 0 0 {name=l243 lab=vss}
T {vbl filter, 10 x 0.5 Mohm} 4170 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=M28 L=20 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2600 0 0 {name=l244 lab=vbl}
C {lab_pin.sym} 220 2600 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 220 2570 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 220 2630 0 1 {name=l247 lab=vss}
T {vbl filter, 30 pF in accumulation (well at vss) for a 1 kHz corner} 370 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2600 0 0 {name=l248 lab=pon}
C {lab_pin.sym} 980 2600 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 980 2570 0 1 {name=l250 lab=vbl_raw}
C {lab_pin.sym} 980 2630 0 1 {name=l251 lab=vbl}
T {shorts the vbl filter during start-up, minimum size} 1130 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 2600 0 0 {name=R46 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 2570 0 1 {name=l252 lab=vin_ref_raw}
C {lab_pin.sym} 1720 2630 0 1 {name=l253 lab=vin_ref_filter_1}
C {lab_pin.sym} 1700 2600 0 0 {name=l254 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 1890 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 2600 0 0 {name=R47 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 2570 0 1 {name=l255 lab=vin_ref_filter_1}
C {lab_pin.sym} 2480 2630 0 1 {name=l256 lab=vin_ref_filter_2}
C {lab_pin.sym} 2460 2600 0 0 {name=l257 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 2650 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2600 0 0 {name=R48 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2570 0 1 {name=l258 lab=vin_ref_filter_2}
C {lab_pin.sym} 3240 2630 0 1 {name=l259 lab=vin_ref_filter_3}
C {lab_pin.sym} 3220 2600 0 0 {name=l260 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 3410 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 2600 0 0 {name=R49 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2570 0 1 {name=l261 lab=vin_ref_filter_3}
C {lab_pin.sym} 4000 2630 0 1 {name=l262 lab=vin_ref_filter_4}
C {lab_pin.sym} 3980 2600 0 0 {name=l263 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 4170 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2800 0 0 {name=R50 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2770 0 1 {name=l264 lab=vin_ref_filter_4}
C {lab_pin.sym} 200 2830 0 1 {name=l265 lab=vin_ref_filter_5}
C {lab_pin.sym} 180 2800 0 0 {name=l266 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 370 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 2800 0 0 {name=R51 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2770 0 1 {name=l267 lab=vin_ref_filter_5}
C {lab_pin.sym} 960 2830 0 1 {name=l268 lab=vin_ref_filter_6}
C {lab_pin.sym} 940 2800 0 0 {name=l269 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 1130 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 2800 0 0 {name=R52 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 2770 0 1 {name=l270 lab=vin_ref_filter_6}
C {lab_pin.sym} 1720 2830 0 1 {name=l271 lab=vin_ref_filter_7}
C {lab_pin.sym} 1700 2800 0 0 {name=l272 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 1890 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 2800 0 0 {name=R53 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 2770 0 1 {name=l273 lab=vin_ref_filter_7}
C {lab_pin.sym} 2480 2830 0 1 {name=l274 lab=vin_ref_filter_8}
C {lab_pin.sym} 2460 2800 0 0 {name=l275 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 2650 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2800 0 0 {name=R54 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2770 0 1 {name=l276 lab=vin_ref_filter_8}
C {lab_pin.sym} 3240 2830 0 1 {name=l277 lab=vin_ref_filter_9}
C {lab_pin.sym} 3220 2800 0 0 {name=l278 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 3410 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 2800 0 0 {name=R55 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2770 0 1 {name=l279 lab=vin_ref_filter_9}
C {lab_pin.sym} 4000 2830 0 1 {name=l280 lab=vin_ref}
C {lab_pin.sym} 3980 2800 0 0 {name=l281 lab=vss}
T {vin_ref filter, 10 x 0.5 Mohm} 4170 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3000 0 0 {name=M30 L=20 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3000 0 0 {name=l282 lab=vin_ref}
C {lab_pin.sym} 220 3000 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 220 2970 0 1 {name=l284 lab=vss}
C {lab_pin.sym} 220 3030 0 1 {name=l285 lab=vss}
T {vin_ref filter, 30 pF in accumulation (well at vss) for a 1 kHz corner} 370 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3000 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 3000 0 0 {name=l286 lab=pon}
C {lab_pin.sym} 980 3000 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 980 2970 0 1 {name=l288 lab=vin_ref_raw}
C {lab_pin.sym} 980 3030 0 1 {name=l289 lab=vin_ref}
T {shorts the vin_ref filter during start-up, minimum size} 1130 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 3000 0 0 {name=R56 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 2970 0 1 {name=l290 lab=vsh_raw}
C {lab_pin.sym} 1720 3030 0 1 {name=l291 lab=vsh_filter_1}
C {lab_pin.sym} 1700 3000 0 0 {name=l292 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 1890 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 3000 0 0 {name=R57 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 2970 0 1 {name=l293 lab=vsh_filter_1}
C {lab_pin.sym} 2480 3030 0 1 {name=l294 lab=vsh_filter_2}
C {lab_pin.sym} 2460 3000 0 0 {name=l295 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 2650 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 3000 0 0 {name=R58 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2970 0 1 {name=l296 lab=vsh_filter_2}
C {lab_pin.sym} 3240 3030 0 1 {name=l297 lab=vsh_filter_3}
C {lab_pin.sym} 3220 3000 0 0 {name=l298 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 3410 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 3000 0 0 {name=R59 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2970 0 1 {name=l299 lab=vsh_filter_3}
C {lab_pin.sym} 4000 3030 0 1 {name=l300 lab=vsh_filter_4}
C {lab_pin.sym} 3980 3000 0 0 {name=l301 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 4170 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 3200 0 0 {name=R60 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3170 0 1 {name=l302 lab=vsh_filter_4}
C {lab_pin.sym} 200 3230 0 1 {name=l303 lab=vsh_filter_5}
C {lab_pin.sym} 180 3200 0 0 {name=l304 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 370 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 3200 0 0 {name=R61 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 3170 0 1 {name=l305 lab=vsh_filter_5}
C {lab_pin.sym} 960 3230 0 1 {name=l306 lab=vsh_filter_6}
C {lab_pin.sym} 940 3200 0 0 {name=l307 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 1130 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 3200 0 0 {name=R62 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 3170 0 1 {name=l308 lab=vsh_filter_6}
C {lab_pin.sym} 1720 3230 0 1 {name=l309 lab=vsh_filter_7}
C {lab_pin.sym} 1700 3200 0 0 {name=l310 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 1890 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 3200 0 0 {name=R63 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 3170 0 1 {name=l311 lab=vsh_filter_7}
C {lab_pin.sym} 2480 3230 0 1 {name=l312 lab=vsh_filter_8}
C {lab_pin.sym} 2460 3200 0 0 {name=l313 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 2650 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 3200 0 0 {name=R64 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 3170 0 1 {name=l314 lab=vsh_filter_8}
C {lab_pin.sym} 3240 3230 0 1 {name=l315 lab=vsh_filter_9}
C {lab_pin.sym} 3220 3200 0 0 {name=l316 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 3410 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 3200 0 0 {name=R65 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 3170 0 1 {name=l317 lab=vsh_filter_9}
C {lab_pin.sym} 4000 3230 0 1 {name=l318 lab=vsh}
C {lab_pin.sym} 3980 3200 0 0 {name=l319 lab=vss}
T {vsh filter, 10 x 0.5 Mohm} 4170 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=M32 L=20 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3400 0 0 {name=l320 lab=vsh}
C {lab_pin.sym} 220 3400 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 220 3370 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 220 3430 0 1 {name=l323 lab=vss}
T {vsh filter, 30 pF in accumulation (well at vss) for a 1 kHz corner} 370 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 3400 0 0 {name=l324 lab=pon}
C {lab_pin.sym} 980 3400 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 980 3370 0 1 {name=l326 lab=vsh_raw}
C {lab_pin.sym} 980 3430 0 1 {name=l327 lab=vsh}
T {shorts the vsh filter during start-up, minimum size} 1130 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 3400 0 0 {name=M34 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3400 0 0 {name=l328 lab=vp}
C {lab_pin.sym} 1740 3400 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1740 3370 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1740 3430 0 1 {name=l331 lab=timer_mid}
T {timer current about 25 nA, 1/100 of the core current} 1890 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 3400 0 0 {name=M35 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 3400 0 0 {name=l332 lab=vp}
C {lab_pin.sym} 2500 3400 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2500 3370 0 1 {name=l334 lab=timer_mid}
C {lab_pin.sym} 2500 3430 0 1 {name=l335 lab=timer}
T {timer current, second of the stack} 2650 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 3400 0 0 {name=M36 L=20 W=38 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3400 0 0 {name=l336 lab=timer}
C {lab_pin.sym} 3260 3400 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 3260 3370 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 3260 3430 0 1 {name=l339 lab=vss}
T {timer capacitor, 5.3 pF sets 110 to 160 us with the 16 um core units} 3410 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 3400 0 0 {name=M37 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 3400 0 0 {name=l340 lab=pon}
C {lab_pin.sym} 4020 3400 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 4020 3370 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 4020 3430 0 1 {name=l343 lab=timer}
T {latches the timer high once pon falls, so pon cannot chatter} 4170 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3600 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3600 0 0 {name=l344 lab=timer}
C {lab_pin.sym} 220 3600 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 220 3570 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 220 3630 0 1 {name=l347 lab=pon_a}
T {first inverter, 1 um long against crowbar current} 370 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3600 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 3600 0 0 {name=l348 lab=timer}
C {lab_pin.sym} 980 3600 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 980 3570 0 1 {name=l350 lab=pon_a}
C {lab_pin.sym} 980 3630 0 1 {name=l351 lab=vss}
T {first inverter} 1130 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 3600 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3600 0 0 {name=l352 lab=pon_a}
C {lab_pin.sym} 1740 3600 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1740 3570 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 1740 3630 0 1 {name=l355 lab=pon_b}
T {second inverter} 1890 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 3600 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 3600 0 0 {name=l356 lab=pon_a}
C {lab_pin.sym} 2500 3600 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 2500 3570 0 1 {name=l358 lab=pon_b}
C {lab_pin.sym} 2500 3630 0 1 {name=l359 lab=vss}
T {second inverter} 2650 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 3600 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3600 0 0 {name=l360 lab=pon_b}
C {lab_pin.sym} 3260 3600 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 3260 3570 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 3260 3630 0 1 {name=l363 lab=pon}
T {output inverter for the preamplifier switch} 3410 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3600 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 3600 0 0 {name=l364 lab=pon_b}
C {lab_pin.sym} 4020 3600 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 4020 3570 0 1 {name=l366 lab=pon}
C {lab_pin.sym} 4020 3630 0 1 {name=l367 lab=vss}
T {output inverter} 4170 3590 0 0 0.2 0.2 {}
C {capa.sym} 200 3800 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3770 0 1 {name=l368 lab=vn}
C {lab_pin.sym} 200 3830 0 1 {name=l369 lab=vss}
T {wire load estimate} 370 3790 0 0 0.2 0.2 {}
C {capa.sym} 960 3800 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 3770 0 1 {name=l370 lab=vp}
C {lab_pin.sym} 960 3830 0 1 {name=l371 lab=vss}
T {wire load estimate} 1130 3790 0 0 0.2 0.2 {}
C {capa.sym} 1720 3800 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1720 3770 0 1 {name=l372 lab=vnc}
C {lab_pin.sym} 1720 3830 0 1 {name=l373 lab=vss}
T {wire load estimate} 1890 3790 0 0 0.2 0.2 {}
C {capa.sym} 2480 3800 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2480 3770 0 1 {name=l374 lab=vsh_raw}
C {lab_pin.sym} 2480 3830 0 1 {name=l375 lab=vss}
T {wire load estimate} 2650 3790 0 0 0.2 0.2 {}
C {capa.sym} 3240 3800 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 3770 0 1 {name=l376 lab=ib_pre}
C {lab_pin.sym} 3240 3830 0 1 {name=l377 lab=vss}
T {wire load estimate} 3410 3790 0 0 0.2 0.2 {}
C {capa.sym} 4000 3800 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4000 3770 0 1 {name=l378 lab=ib_sh}
C {lab_pin.sym} 4000 3830 0 1 {name=l379 lab=vss}
T {wire load estimate} 4170 3790 0 0 0.2 0.2 {}
C {capa.sym} 200 4000 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3970 0 1 {name=l380 lab=pon}
C {lab_pin.sym} 200 4030 0 1 {name=l381 lab=vss}
T {wire load estimate} 370 3990 0 0 0.2 0.2 {}
C {capa.sym} 960 4000 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 3970 0 1 {name=l382 lab=timer}
C {lab_pin.sym} 960 4030 0 1 {name=l383 lab=vss}
T {wire load estimate} 1130 3990 0 0 0.2 0.2 {}
