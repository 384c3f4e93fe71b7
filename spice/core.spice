* preamplifier with its feedback network, the part of the channel that is drawn

.subckt core vdd vss in pre_out iref vbl vin_ref ib_pre pon vgp
xpre vdd vss in vin_ref pre_out ib_pre pon preamp
xrc vdd vss iref pre_out vbl in vgp rescirc

* cf 0.2 pF, top plate on the input node
xcf in pre_out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends
