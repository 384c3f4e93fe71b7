* preamplifier with its feedback network, the part of the channel that is drawn

.subckt core vdd vss in pre_out iref vbl vin_ref ib_pre pon vgp cinj_plate
xpre vdd vss in vin_ref pre_out ib_pre pon preamp
xrc vdd vss iref pre_out vbl in vgp rescirc

* cf 0.2 pF as ten units of 2 fF/um2 over (W + 0.15 um)(L + 0.15 um), top plates on the input node
xcf1 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf2 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf3 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf4 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf5 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf6 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf7 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf8 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf9 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
xcf10 in pre_out sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1

* cinj, an eleventh unit of the same array, so that Cinj/Cf is 1/10 whatever the MIM edge
xcinj in cinj_plate sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1
.ends
