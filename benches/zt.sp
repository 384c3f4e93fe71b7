transimpedance of the preamplifier with its resistance circuit
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1

* 12 fC through 100 fF, so that pre_out passes 45 mV below its baseline
vq q_drive 0 dc 0 pwl(0 0 1u 0 1.02u 120m)
rq q_drive q_node 1k
cq q_node in 100f

* replicas of one finger of each folding device, on copies of its terminal voltages, so that
* the margins read the same in the drawn core, whose devices are renumbered by extraction
ecopy_fa copy_fa 0 xch.xcore.xpre_fa 0 1
ecopy_fb copy_fb 0 xch.xcore.xpre_fb 0 1
ecopy_fa_s copy_fa_s 0 xch.xcore.xpre_fa_s 0 1
ecopy_fb_s copy_fb_s 0 xch.xcore.xpre_fb_s 0 1
ecopy_vbn copy_vbn 0 xch.xcore.xpre_vbn 0 1
ecopy_vbnc copy_vbnc 0 xch.xcore.xpre_vbnc 0 1
ecopy_vbpc copy_vbpc 0 xch.xcore.xpre_vbpc 0 1
ecopy_ob copy_ob 0 xch.xcore.xpre_ob 0 1
ecopy_la copy_la 0 xch.xcore.xpre_la 0 1
ecopy_lb copy_lb 0 xch.xcore.xpre_lb 0 1
ecopy_pre copy_pre 0 pre_out 0 1
xreplica_mna copy_fa copy_vbn copy_fa_s 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xreplica_mnb copy_fb copy_vbn copy_fb_s 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xreplica_mca copy_pre copy_vbnc copy_fa 0 sky130_fd_pr__nfet_01v8 L=1 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
+ nrd=0.0112 nrs=0.0112 sa=0 sb=0 sd=0
xreplica_mcb copy_ob copy_vbnc copy_fb 0 sky130_fd_pr__nfet_01v8 L=1 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
+ nrd=0.0112 nrs=0.0112 sa=0 sb=0 sd=0
xreplica_mla copy_la copy_ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0
xreplica_mlb copy_lb copy_ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0
xreplica_mlca copy_pre copy_vbpc copy_la vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xreplica_mlcb copy_ob copy_vbpc copy_lb vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let m4_headroom = v(vdd) - v(xch.xcore.xrc_ncs)
let tail_headroom = v(vdd) - v(xch.xcore.xpre_tail)
let fold_node = v(xch.xcore.xpre_fa)
let baseline = v(pre_out)
let vin_ref_tap = v(xch.vin_ref)
let input_node = v(in)
echo "vin_ref_v = $&vin_ref_tap"
echo "input_v = $&input_node"
echo "m4_headroom_v = $&m4_headroom"
echo "tail_headroom_v = $&tail_headroom"
echo "fold_node_v = $&fold_node"
echo "baseline_v = $&baseline"

* saturation margins of the folding devices through the charge step, read on replicas
save pre_out
foreach device mna mnb mca mcb
  save @m.xreplica_{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device mla mlb mlca mlcb
  save @m.xreplica_{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 5n 2u
foreach device mna mnb mca mcb
  let margin_{$device} = abs(@m.xreplica_{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_{$device}.msky130_fd_pr__nfet_01v8[vdsat])
end
foreach device mla mlb mlca mlcb
  let margin_{$device} = abs(@m.xreplica_{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_{$device}.msky130_fd_pr__pfet_01v8[vdsat])
end
.endc
.include $ROOT/benches/measure/margins.ctl
.include $ROOT/benches/measure/zt.ctl
.end
