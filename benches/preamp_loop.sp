loop gain of the preamplifier with the detector and the shaper load
.include $ROOT/spice/shaper.spice

vdd vdd 0 {vdd}
iref vdd iref 1n
cdet in 0 10p
vtp tp_step 0 0.2
vstrobe strobe 0 0
vleak leak_en 0 0

* core opened at the input gate: the gate is driven through a large capacitor, dc closes through a large inductor
xpre vdd 0 gate vin_ref pre_out ib_pre pon preamp
xrc vdd 0 iref pre_out vbl in vgp rescirc
xcf in pre_out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
lbreak in gate 1e6
cinj gate inj 1
vinj inj 0 dc 0 ac 1
cgate in 0 {cgate}

xbias vdd 0 ib_pre ib_sh vbl vin_ref vsh pon bias
xsh vdd 0 pre_out vsh sh_out ib_sh shaper
xinj vdd 0 tp_step strobe leak_en vgp in injector
cpre pre_out 0 2p
rpre pre_out 0 10meg
csh sh_out 0 5p
rsh sh_out 0 1meg
.param cgate=1p
.nodeset v(in)=0.3 v(pre_out)=0.7 v(xrc.ncp)=0.35 v(xrc.ncs)=1.45

.control
set num_threads=1
op
* the input gate's own capacitance stays on the input node
let cgg = @m.xpre.xma.msky130_fd_pr__pfet_01v8[cgg]
alterparam cgate = $&cgg
reset
.endc
.include $ROOT/benches/measure/loop.ctl
.end
