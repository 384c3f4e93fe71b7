v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MF L=0.2 W=240 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
T {follower, well on its source against body effect;
0.2 um keeps 0.26 v across the source at ss, 0 c, low passives} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS L=0.5 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ib_filtered}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=out}
T {source, 8 units of the amplifier's ib diode, 10 ua} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=ib_filter_1}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
T {source gate filter, 4 x 0.5 Mohm} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R2 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l16 lab=ib_filter_1}
C {lab_pin.sym} 1200 30 0 1 {name=l17 lab=ib_filter_2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vss}
T {source gate filter, 4 x 0.5 Mohm} 1240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R3 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=ib_filter_2}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=ib_filter_3}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=vss}
T {source gate filter, 4 x 0.5 Mohm} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R4 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l22 lab=ib_filter_3}
C {lab_pin.sym} 2000 30 0 1 {name=l23 lab=ib_filtered}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=vss}
T {source gate filter, 4 x 0.5 Mohm} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MCF L=10 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=ib_filtered}
C {lab_pin.sym} 2420 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l28 lab=vdd}
T {source gate filter, 8 pf in inversion, pole near 10 khz, so the bias core's noise
stays out of the follower; on vdd, so that the gate moves with the source of MS} 2440 60 0 0 0.2 0.2 {}
C {capa.sym} 0 260 0 0 {name=Cw1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=out}
C {lab_pin.sym} 0 290 0 1 {name=l10 lab=vss}
T {estimated wire load and the follower's well} 40 320 0 0 0.2 0.2 {}
C {capa.sym} 400 260 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 230 0 1 {name=l11 lab=in}
C {lab_pin.sym} 400 290 0 1 {name=l12 lab=vss}
T {estimated wire load} 440 320 0 0 0.2 0.2 {}
