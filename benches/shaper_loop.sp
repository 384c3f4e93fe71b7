shaper loop gain, broken at the amplifier output
.include $ROOT/spice/shaper.spice

vsupply vdd 0 {vdd}
iib ib 0 5u
vvsh vsh_source 0 0.9
rvsh vsh_source vsh 100k
vpre pre_source 0 0.7
rpre pre_source pre_out 20k
xfollower vdd 0 pre_out drive ib shaper_follower

xamp vdd 0 vsh inn amp_out ib shaper_ota
xisolation amp_out sh_out 0 shaper_isolation
cload sh_out 0 5p
rload sh_out 0 1meg

* loop break between the amplifier output and the feedback network, closed at dc
lbreak amp_out feedback 1e9
cinject feedback stimulus 1
vstimulus stimulus 0 dc 0 ac 1
xnet drive inn feedback 0 shaper_network

* a copy of the network and its follower loads the amplifier output as the real one would
rpre_copy pre_source pre_copy 20k
xfollower_copy vdd 0 pre_copy drive_copy ib shaper_follower
xnet_copy drive_copy inn_copy amp_out 0 shaper_network

.control
set num_threads=1
save amp_out ib
op
let out_dc = v(amp_out)
let ib_dc = v(ib)
if abs(out_dc - 0.9) > 0.05
  echo "error: operating point off, amp_out = $&out_dc"
  quit 1
end
echo "ib_v = $&ib_dc"
.endc
.include $ROOT/benches/measure/shaper_loop.ctl
.end
