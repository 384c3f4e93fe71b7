supply rejection of the channel from the supply node to pre_out and sh_out
.include $ROOT/spice/core.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* supply through the pad and grid resistance, the ac drive on the source
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10

* reference current through a pmos mirror from vdd, as an on-chip reference delivers it,
* so that the ripple reaches iref as it would on the chip
iref_bench ref_diode 0 1n
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xref_mirror iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

cdet in 0 10p

vtp tp_drive 0 0.2
rtp tp_drive tp_step 1k
vstrobe strobe 0 0
vleak leak_en 0 0
xch vdd 0 in iref tp_step strobe leak_en pre_out sh_out channel

* port loads at their stated limits
cpre pre_out 0 0.5p
rpre pre_out 0 10meg
csh sh_out 0 5p
rsh sh_out 0 1meg

.nodeset v(in)=0.3 v(pre_out)=0.7 v(xch.xcore.xrc_ncp)=0.35 v(xch.xcore.xrc_ncs)=1.45
* the bias block near its running state, so that the operating point does not land on its
* zero-current state
.nodeset v(xch.xbias.vp)=0.6 v(xch.xbias.vn)=0.67 v(xch.vbl)=0.7 v(xch.pon)=0
* the pseudo-resistor's filter node too, without which gmin and source stepping failed at ss_cold
* and the operating point fell to pre_out at 0.1 V
.nodeset v(xch.vin_ref)=0.3 v(xch.xcore.xpre_vin_f)=0.3

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/psrr.ctl
.end
