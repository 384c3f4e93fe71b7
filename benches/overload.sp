overload recovery of pre_out and sh_out after 100 fC
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* 100 fC through 100 fF with a 1 ns edge at 100 us
vq q_drive 0 pwl(0 0 100u 0 100.001u 1)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
save pre_out sh_out
* steps are held to 1 us so that the recovery crossings are placed well within the 1 mV band
tran 1u 3.1m 0 1u
.endc
.include $ROOT/benches/measure/overload.ctl
.end
