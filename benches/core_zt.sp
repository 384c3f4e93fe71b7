transimpedance of the drawn core with its bias from the bench
.include $ROOT/spice/core.spice
.include $ROOT/benches/core_surroundings.spice

iac 0 in dc 0 ac 1

.control
set num_threads=1
op
let baseline = v(pre_out)
let input_node = v(in)
echo "baseline_v = $&baseline"
echo "input_v = $&input_node"
.endc
.include $ROOT/benches/measure/zt.ctl
.end
