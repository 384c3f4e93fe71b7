baseline shift of the preamplifier after a leakage step
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
ileak 0 in pwl(0 0 100u 0 101u 2n)

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/baseline.ctl
.end
