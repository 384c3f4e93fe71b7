loop start-up of the channel from a dead supply and after a short power cycle
.include $ROOT/spice/core.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* supply through the pad and grid resistance, ramped by the measurement
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 10

* reference current through a pmos mirror from vdd, as an on-chip reference delivers it,
* so that the iref node can never be driven above the supply
iref_bench ref_diode 0 1n
xref_diode ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xref_mirror iref ref_diode vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* detector with its leakage
cdet in 0 10p
ileak 0 in dc {ileak}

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
* the bias block near its running state, without which the operating point of the running
* state can land on the bias block's zero-current state at ss_cold
.nodeset v(xch.xbias.vp)=0.6 v(xch.xbias.vn)=0.67 v(xch.vbl)=0.7 v(xch.pon)=0
* the aid's sense node and the vin_ref filter near their running levels, without which the
* operating point at ss_cold with no leakage falls to the same state through the discharge path
.nodeset v(xch.xcore.xrc_na)=1.5 v(xch.vin_ref)=0.3 v(xch.xcore.xpre_vin_f)=0.3

* A uic transient starts each node that has a nodeset from that value, which is near the
* running state, so every nodeset node gets 0 V here, the start of every other node. The
* operating point ignores .ic, and the bench runs no transient without uic.
.ic v(in)=0 v(pre_out)=0 v(xch.xcore.xrc_ncp)=0 v(xch.xcore.xrc_ncs)=0
.ic v(xch.xbias.vp)=0 v(xch.xbias.vn)=0 v(xch.vbl)=0 v(xch.pon)=0
.ic v(xch.xcore.xrc_na)=0 v(xch.vin_ref)=0 v(xch.xcore.xpre_vin_f)=0

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/loop_startup.ctl
.end
