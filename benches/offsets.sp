dc levels of the channel's outputs against their design values, for the spread over mismatch
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* design values of the baselines, references for the measurement only
vpre_design pre_design 0 0.70
vsh_design sh_design 0 0.90

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/offsets.ctl
.end
