transimpedance of the preamplifier with its resistance circuit
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1

.control
set num_threads=1
op
let m4_headroom = v(vdd) - v(xch.xcore.xrc.ncs)
let tail_headroom = v(vdd) - v(xch.xcore.xpre.tail)
let fold_node = v(xch.xcore.xpre.fa)
let baseline = v(pre_out)
let vin_ref_tap = v(xch.vin_ref)
let input_node = v(in)
echo "vin_ref_v = $&vin_ref_tap"
echo "input_v = $&input_node"
echo "m4_headroom_v = $&m4_headroom"
echo "tail_headroom_v = $&tail_headroom"
echo "fold_node_v = $&fold_node"
echo "baseline_v = $&baseline"
.endc
.include $ROOT/benches/measure/zt.ctl
.end
