charge per strobe edge through the drawn core's cinj, against 4 fC through 100 fF
.include $ROOT/benches/channel_fixture.spice

* reference charge at 20 us, 4 fC through 100 fF with a 1 ns edge
vq q_drive 0 dc 0 pwl(0 0 20u 0 20.001u 40m)
rq q_drive q_node 50
cq q_node in 100f

* strobe through a standard-cell buffer, as from the sequencer, rising at 120 us and falling at 220 us
vstrobe strobe_drive 0 pulse(0 {vdd} 120u 1n 1n 100u 1)
xbuf_strobe strobe_drive 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vleak leak_en 0 0

.control
set num_threads=1
save strobe sh_out
tran 20n 226u 0 20n
.endc
.include $ROOT/benches/measure/test_pulse.ctl
.end
