model fit, large-signal discharge of the drawn core with its bias from the bias block, after 40 fC and a further 100 fC
.include $ROOT/benches/model_core_surroundings.spice

* 40 fC at 10 us and 100 fC at 150 us through 100 fF, 1 ns edges
vq q_drive 0 pwl(0 0 10u 0 10.001u 0.4 150u 0.4 150.001u 1.4)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
save pre_out
tran 10n 200u 0 20n
wrdata model_core_large.txt v(pre_out)
.endc
.end
