current of the folded-cascode branch at the operating point, for its spread over mismatch
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* replica of the load MLB on copies of its gate and drain, because extraction renumbers the
* devices of the drawn core. The kit's mult enters only its mismatch terms, never the current,
* so at mult=1e6 the replica carries a nominal device's current and the reading errs by MLB's
* own mismatch alone (about 1% against the device's current on the schematic)
ecopy_ob copy_ob 0 xch.xcore.xpre_ob 0 1
ecopy_lb copy_lb 0 xch.xcore.xpre_lb 0 1
xreplica_mlb meter_lb copy_ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=100 nf=4 ad=14.5 as=21.75
+ pd=101.16 ps=151.74 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1e6
vfold_meter meter_lb copy_lb 0

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/fold_branch.ctl
.end
