model fit, small-signal transimpedance of the drawn core with its bias from the bias block
.include $ROOT/benches/model_core_surroundings.spice

iac 0 in dc 0 ac 1

* the injection capacitor of the other model runs, idle here
vq q_drive 0 0
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
op
let pre_base = v(pre_out)
echo "model_op pre_base_v = $&pre_base"
ac dec 20 10 20meg
wrdata model_core_ac.txt v(pre_out)
.endc
.end
