* detector, reference current and port loads around the channel

vdd vdd 0 {vdd}

* reference current, 1 nA unless a row sets iref
.param iref=1n
iref vdd iref {iref}
cdet in 0 10p
vtp tp_drive 0 0.2
rtp tp_drive tp_step 1k
xch vdd 0 in iref tp_step strobe leak_en pre_out sh_out channel

* port loads at their stated limits, or none with port_load=0
.param port_load=1
cpre pre_out 0 {0.5p * port_load}
rpre pre_out 0 {port_load > 0 ? 10meg : 1e15}
csh sh_out 0 {5p * port_load}
rsh sh_out 0 {port_load > 0 ? 1meg : 1e15}
