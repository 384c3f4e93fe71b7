* the drawn core with its bias from the bench, its detector and its load on pre_out

vdd vdd 0 {vdd}

* 1 nA reference from a pmos mirror, which cannot pull iref above vdd
ireference reference 0 1n
xreference_diode reference reference vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xreference_out iref reference vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* 10 uA preamplifier bias from an nmos mirror
ibias vdd bias_diode 10u
xbias_diode bias_diode bias_diode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64
+ pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xbias_out ib_pre bias_diode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64
+ pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* references through the impedance of the bias block's filtered taps
vvbl vbl_source 0 0.70
rvbl vbl_source vbl 5.5meg
cvbl vbl 0 30p
vvin_ref vin_ref_source 0 0.30
rvin_ref vin_ref_source vin_ref 5.5meg
cvin_ref vin_ref 0 30p
vpon pon_source 0 0
rpon pon_source pon 10k

* the cinj plate on vss, where the injector's ground gates hold it between strobes
xcore vdd 0 in pre_out iref vbl vin_ref ib_pre pon vgp 0 core

* detector, the leakage emulator's mirror gates on vgp, and on pre_out the port load at its limit
* of 0.5 pF and 10 MOhm with the shaper follower's input, 35 to 46 fF from 160 kHz to 1 MHz
* (ac run of the follower at its tt operating point, 2026-12-23)
cdet in 0 10p
cvgp vgp 0 2p
cpre pre_out 0 0.55p
rpre pre_out 0 10meg

.nodeset v(in)=0.3 v(pre_out)=0.7
