.subckt shaper vdd vss pre_out vsh sh_out ib
xfollower vdd vss pre_out drive ib shaper_follower
xamp vdd vss vsh inn amp_out ib shaper_ota
xnet drive inn amp_out vss shaper_network
xisolation amp_out sh_out vss shaper_isolation
.ends shaper

.subckt shaper_network drive inn out vss
* seg sets both time constants together (0.93 us at tt), cd_side and cs_side set cd and cs
.param seg=77.8 cd_side=27.085 cs_side=15.574

* differentiator, cd 5.94 pf and rd 157 kohm
xcd1 nd drive sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side} MF=1
xcd2 nd drive sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side} MF=1
xcd3 nd drive sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side} MF=1
xcd4 nd drive sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side} MF=1
xrd1 nd nr1 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrd2 nr1 inn vss sky130_fd_pr__res_high_po W=0.35 L={seg}

* integrator feedback, cs 0.98 pf and rs 0.94 mohm
xcs1 inn out sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side} MF=1
xcs2 inn out sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side} MF=1
xrs1 out ns1 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs2 ns1 ns2 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs3 ns2 ns3 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs4 ns3 ns4 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs5 ns4 ns5 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs6 ns5 ns6 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs7 ns6 ns7 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs8 ns7 ns8 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs9 ns8 ns9 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs10 ns9 ns10 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs11 ns10 ns11 vss sky130_fd_pr__res_high_po W=0.35 L={seg}
xrs12 ns11 inn vss sky130_fd_pr__res_high_po W=0.35 L={seg}
.ends shaper_network

* the amplifier is compensated for its own 4 pf and sees the port load only through 3 kohm,
* because a port load under 2 pf on the bare output left it with less than 45 deg of margin
.subckt shaper_isolation out port vss
xco1 out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xco2 out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xro out port vss sky130_fd_pr__res_high_po W=0.35 L=2
.ends shaper_isolation
