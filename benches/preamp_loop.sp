loop gain of the preamplifier with the detector and the shaper load
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* the loop closes inside the core, so it is read as a two-port between in and pre_out
vport_in port_in 0 dc 0 ac 0
cport_in port_in in 1
vport_out port_out 0 dc 0 ac 0
cport_out port_out pre_out 1

.control
set num_threads=1
op
.endc
.include $ROOT/benches/measure/twoport_loop.ctl
.end
