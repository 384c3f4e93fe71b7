supply power of the idle channel
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/power.ctl
.end
