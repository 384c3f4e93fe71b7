model comparison, the whole channel with 4 fC
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/channel_surroundings.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* 4 fC at 10 us through 100 fF, 1 ns edge; the charge that reaches the input is read from vsense
vq q_drive 0 pwl(0 0 10u 0 10.001u 40m)
rq q_drive q_node 50
cq q_node q_sense 100f
vsense q_sense in 0

.control
set num_threads=1
save pre_out sh_out vsense#branch
tran 1n 30u 0 5n
wrdata model_pulse.txt v(sh_out) i(vsense)
.endc
.end
