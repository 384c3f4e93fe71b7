* the drawn core with its bias from the bias block, its detector and its load on pre_out
.include $ROOT/benches/model_bias.spice

* the cinj plate on vss, where the injector's ground gates hold it between strobes
xcore vdd 0 in pre_out iref vbl vin_ref ib_pre pon vgp 0 core

* the shaper's bias output into a diode like the amplifier's own
xib_sh_load ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48
+ pd=9.16 ps=13.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* detector, the leakage emulator's mirror gates on vgp, and on pre_out the port load at its
* limit with the shaper follower's input, as in the core's own bench
cdet in 0 10p
cvgp vgp 0 2p
cpre pre_out 0 0.55p
rpre pre_out 0 10meg

.nodeset v(in)=0.3 v(pre_out)=0.7
