transimpedance of the preamplifier with its resistance circuit
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1

* 12 fC through 100 fF, so that pre_out passes 45 mV below its baseline
vq q_drive 0 dc 0 pwl(0 0 1u 0 1.02u 120m)
rq q_drive q_node 1k
cq q_node in 100f

.control
set num_threads=1
op
let m4_headroom = v(vdd) - v(xch.xcore.xrc.ncs)
let tail_headroom = v(vdd) - v(xch.xcore.xpre.tail)
let fold_node = v(xch.xcore.xpre.fa)
let baseline = v(pre_out)
let vin_ref_tap = v(xch.vin_ref)
let input_node = v(in)
echo "vin_ref_v = $&vin_ref_tap"
echo "input_v = $&input_node"
echo "m4_headroom_v = $&m4_headroom"
echo "tail_headroom_v = $&tail_headroom"
echo "fold_node_v = $&fold_node"
echo "baseline_v = $&baseline"

* saturation margins of the folding sinks, cascodes and loads through the charge step
save pre_out @m.xch.xcore.xpre.xmna.msky130_fd_pr__nfet_01v8[vds] @m.xch.xcore.xpre.xmna.msky130_fd_pr__nfet_01v8[vdsat] @m.xch.xcore.xpre.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xch.xcore.xpre.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xch.xcore.xpre.xmca.msky130_fd_pr__nfet_01v8[vds] @m.xch.xcore.xpre.xmca.msky130_fd_pr__nfet_01v8[vdsat] @m.xch.xcore.xpre.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xch.xcore.xpre.xmcb.msky130_fd_pr__nfet_01v8[vdsat] @m.xch.xcore.xpre.xmla.msky130_fd_pr__pfet_01v8[vds] @m.xch.xcore.xpre.xmla.msky130_fd_pr__pfet_01v8[vdsat] @m.xch.xcore.xpre.xmlb.msky130_fd_pr__pfet_01v8[vds] @m.xch.xcore.xpre.xmlb.msky130_fd_pr__pfet_01v8[vdsat] @m.xch.xcore.xpre.xmlca.msky130_fd_pr__pfet_01v8[vds] @m.xch.xcore.xpre.xmlca.msky130_fd_pr__pfet_01v8[vdsat] @m.xch.xcore.xpre.xmlcb.msky130_fd_pr__pfet_01v8[vds] @m.xch.xcore.xpre.xmlcb.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 2u
let margin_mna = abs(@m.xch.xcore.xpre.xmna.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmna.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnb = abs(@m.xch.xcore.xpre.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mca = abs(@m.xch.xcore.xpre.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmca.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcb = abs(@m.xch.xcore.xpre.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmcb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mla = abs(@m.xch.xcore.xpre.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmla.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mlb = abs(@m.xch.xcore.xpre.xmlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmlb.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mlca = abs(@m.xch.xcore.xpre.xmlca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmlca.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mlcb = abs(@m.xch.xcore.xpre.xmlcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcore.xpre.xmlcb.msky130_fd_pr__pfet_01v8[vdsat])
.endc
.include $ROOT/benches/measure/zt.ctl
.end
