damping of the leakage-compensation loop with 2.5 nA of leakage
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 2.5n ac 1

.control
set num_threads=1
op
let m8_gate = v(xch.xcore.xrc.ncp)
echo "m8_gate_v = $&m8_gate"
.endc
.include $ROOT/benches/measure/damping.ctl
.end
