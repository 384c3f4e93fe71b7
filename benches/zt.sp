transimpedance of the preamplifier with its resistance circuit
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1

.control
set num_threads=1
op
let m4_headroom = v(vdd) - v(xch.xcore.xrc.ncs)
let tail_headroom = v(vdd) - v(xch.xcore.xpre.tail)
let baseline = v(pre_out)
print v(xch.xcore.xpre.fa) v(xch.xcore.xpre.fb) v(xch.xcore.xpre.fa_s) v(xch.xcore.xpre.vbnc) v(xch.xcore.xpre.vbn) v(xch.xcore.xpre.vbpc) v(xch.xcore.xpre.la) v(xch.xcore.xpre.ob) v(xch.ib_pre)
echo "m4_headroom_v = $&m4_headroom"
echo "tail_headroom_v = $&tail_headroom"
echo "baseline_v = $&baseline"

ac dec 50 1 100meg
let zt = mag(v(pre_out))
meas ac zt_peak max zt
if zt_peak > 0
  let rf = zt_peak/1e6
  echo "rf_mohm = $&rf"
end
meas ac f_peak when zt=zt_peak
.endc
.end
