damping of the leakage-compensation loop with 2.5 nA of leakage
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 2.5n ac 1

* one unit of Cp and of the Cf array, as drawn, for the kit's capacitance at this corner
xcp_unit 0 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcf_unit 0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1

.control
set num_threads=1
op
let m8_gate = v(xch.xcore.xrc_ncp)
echo "m8_gate_v = $&m8_gate"
set cp_units = 5
set cf_units = 10
.endc
.include $ROOT/benches/measure/damping.ctl
.end
