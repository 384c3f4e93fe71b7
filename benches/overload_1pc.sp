overload recovery of pre_out after 1 pC, with the leakage settled before the charge
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* leakage, settled by the operating point before the charge
.param ileak=0
ileak 0 in dc {ileak}

* 1 pC through 100 fF with a 1 ns edge at 100 us
vq q_drive 0 pwl(0 0 100u 0 100.001u 10)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
save pre_out
tran 2u 4.1m 0 2u
.endc
.include $ROOT/benches/measure/overload_1pc.ctl
.end
