model fit, small-signal response of the shaper with its bias from the bench
.include $ROOT/spice/shaper.spice

vsupply vdd 0 {vdd}
iib ib 0 5u
vvsh vsh_source 0 0.9
rvsh vsh_source vsh 100k
vpre pre_source 0 dc 0.7 ac 1
rpre pre_source pre_out 1k
xshaper vdd 0 pre_out vsh sh_out ib shaper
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
