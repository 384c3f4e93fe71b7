model fit, small-signal response of the shaper with its bias from the bias block
.include $ROOT/spice/shaper.spice
.include $ROOT/benches/model_bias.spice

* the preamplifier's bias output into a diode like its own
xib_pre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=2 ad=4.35 as=8.7
+ pd=31.16 ps=62.32 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0

vpre pre_source 0 dc 0.7 ac 1
rpre pre_source pre_out 1k
xshaper vdd 0 pre_out vsh sh_out ib_sh shaper
cload sh_out 0 5p
rload sh_out 0 1meg

.control
set num_threads=1
op
let sh_base = v(sh_out)
echo "model_op sh_base_v = $&sh_base"
ac dec 20 10 20meg
wrdata model_shaper.txt v(pre_out) v(sh_out)
.endc
.end
