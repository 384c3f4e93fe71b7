model fit, small-signal transimpedance and shaper response of the whole channel
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/channel_surroundings.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1

* the injection capacitor of the other model runs, idle here
vq q_drive 0 0
rq q_drive q_node 50
cq q_node q_sense 100f
vsense q_sense in 0

.control
set num_threads=1
op
let pre_base = v(pre_out)
let sh_base = v(sh_out)
echo "model_op pre_base_v = $&pre_base"
echo "model_op sh_base_v = $&sh_base"
ac dec 20 10 20meg
wrdata model_ac.txt v(pre_out) v(sh_out)
.endc
.end
