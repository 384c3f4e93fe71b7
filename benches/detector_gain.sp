sh_out charge gain of the whole channel with a 5 pF and a 15 pF detector
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* test charge 4 fC through 100 fF
vq q_drive 0 pwl(0 0 10u 0 10.001u 40m)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/detector_gain.ctl
.end
