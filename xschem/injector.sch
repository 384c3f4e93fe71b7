v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 280 0 0 {name=p3 lab=tp_step}
C {ipin.sym} 0 320 0 0 {name=p4 lab=strobe}
C {ipin.sym} 0 360 0 0 {name=p5 lab=leak_en}
C {ipin.sym} 0 400 0 0 {name=p6 lab=vgp}
C {iopin.sym} 0 440 0 0 {name=p7 lab=in}
C {iopin.sym} 0 480 0 0 {name=p8 lab=cinj_plate}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=strobe_b}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=vss}
T {strobe inverter, minimum size} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l5 lab=strobe}
C {lab_pin.sym} 980 200 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 980 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l8 lab=strobe_b}
T {strobe inverter, 2x for balanced edges} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 200 0 0 {name=l9 lab=leak_en}
C {lab_pin.sym} 1740 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1740 170 0 1 {name=l11 lab=leak_en_b}
C {lab_pin.sym} 1740 230 0 1 {name=l12 lab=vss}
T {leak_en inverter, minimum size} 1890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 200 0 0 {name=l13 lab=leak_en}
C {lab_pin.sym} 2500 200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2500 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2500 230 0 1 {name=l16 lab=leak_en_b}
T {leak_en inverter, 2x for balanced edges} 2650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} 220 400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=l19 lab=tp_step}
C {lab_pin.sym} 220 430 0 1 {name=l20 lab=cinj_plate}
T {step gate, minimum size keeps its charge small} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l21 lab=strobe_b}
C {lab_pin.sym} 980 400 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 980 370 0 1 {name=l23 lab=tp_step}
C {lab_pin.sym} 980 430 0 1 {name=l24 lab=cinj_plate}
T {step gate, minimum size} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 400 0 0 {name=l25 lab=strobe_b}
C {lab_pin.sym} 1740 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1740 370 0 1 {name=l27 lab=cinj_plate}
C {lab_pin.sym} 1740 430 0 1 {name=l28 lab=vss}
T {ground gate, minimum size} 1890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 400 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} 2500 400 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2500 370 0 1 {name=l31 lab=cinj_plate}
C {lab_pin.sym} 2500 430 0 1 {name=l32 lab=vss}
T {ground gate, minimum size} 2650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M9 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l35 lab=vgp}
C {lab_pin.sym} 980 600 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 980 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 630 0 1 {name=l38 lab=leak}
T {iref mirror unit, as in the resistance circuit} 1130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=M10 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 600 0 0 {name=l39 lab=vgp}
C {lab_pin.sym} 1740 600 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1740 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1740 630 0 1 {name=l42 lab=leak}
T {second unit: 2 x iref} 1890 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 600 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 600 0 0 {name=l43 lab=leak_en_b}
C {lab_pin.sym} 2500 600 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2500 570 0 1 {name=l45 lab=leak}
C {lab_pin.sym} 2500 630 0 1 {name=l46 lab=in}
T {steers 2 nA into in, small, 0.5 um long against leakage} 2650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l47 lab=leak_en}
C {lab_pin.sym} 220 800 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 220 770 0 1 {name=l49 lab=leak}
C {lab_pin.sym} 220 830 0 1 {name=l50 lab=vss}
T {dumps 2 nA to vss, same size so the leak node stays put} 370 790 0 0 0.2 0.2 {}
C {capa.sym} 960 800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 770 0 1 {name=l51 lab=cinj_plate}
C {lab_pin.sym} 960 830 0 1 {name=l52 lab=vss}
T {plate route to the core's cinj} 1130 790 0 0 0.2 0.2 {}
C {capa.sym} 1720 800 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1720 770 0 1 {name=l53 lab=in}
C {lab_pin.sym} 1720 830 0 1 {name=l54 lab=vss}
T {route to the input node} 1890 790 0 0 0.2 0.2 {}
C {capa.sym} 2480 800 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2480 770 0 1 {name=l55 lab=leak}
C {lab_pin.sym} 2480 830 0 1 {name=l56 lab=vss}
T {emulator drain wiring} 2650 790 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 1 {name=l57 lab=vgp}
C {lab_pin.sym} 200 1030 0 1 {name=l58 lab=vss}
T {vgp route from the resistance circuit} 370 990 0 0 0.2 0.2 {}
