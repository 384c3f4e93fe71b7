* detector, reference current and port loads around the channel

vdd vdd 0 {vdd}

* reference current, 1 nA unless a row sets iref
.param iref=1n
iref vdd iref {iref}
cdet in 0 10p
vtp tp_drive 0 0.2
rtp tp_drive tp_step 1k
xch vdd 0 in iref tp_step strobe leak_en pre_out sh_out channel

* port loads at their stated limits
cpre pre_out 0 0.5p
rpre pre_out 0 10meg
csh sh_out 0 5p
rsh sh_out 0 1meg

.nodeset v(in)=0.3 v(pre_out)=0.7 v(xch.xcore.xrc_ncp)=0.35 v(xch.xcore.xrc_ncs)=1.45
