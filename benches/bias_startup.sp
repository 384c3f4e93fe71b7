bias block: start-up from a supply ramp, taps and power-on signal

* supply ramp through the pad and grid resistance
vsupply supply 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})
rsupply supply vdd 10

xdut vdd 0 ib_pre ib_sh vbl vin_ref vsh pon bias

* loads: the preamplifier and shaper diodes, gate taps, the pon switch
vmeter_pre pre_diode ib_pre dc 0
xload_pre pre_diode pre_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vmeter_sh sh_diode ib_sh dc 0
xload_sh sh_diode sh_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
cload_vbl vbl 0 300f
cload_vin_ref vin_ref 0 300f
cload_vsh vsh 0 300f
xload_pon 0 pon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cload_pon pon 0 20f

* gear integration: trapezoidal ringing on the meter currents reaches the 5% band
.options method=gear

.save v(supply) v(vdd) v(pon) v(vbl) v(vin_ref) v(vsh) i(vmeter_pre) i(vmeter_sh) i(vsupply)

.control
set num_threads=1

* the operating point at the full supply must be the running state
op
let expected = 10e-6
let pre_op = i(vmeter_pre)
let supply_level = v(supply)
if pre_op < 0.5 * expected or pre_op > 2 * expected
  echo "bias_startup: the operating point has ib_pre = $&pre_op A, not the running state"
  quit 1
end
let level90 = 0.9 * supply_level
let pon_mid = 0.5 * supply_level
let iref_ua = pre_op / 4 * 1e6
set pre_op = "$&pre_op"
set level90 = "$&level90"
set pon_mid = "$&pon_mid"
set iref_ua = "$&iref_ua"

tran 10n 500u

* presets: a failed meas leaves these behind
let t90 = -1
let pre_end = -1
let supply_end = -1
let sh_end = -1
let vbl_end = -1
let vin_ref_end = -1
let vsh_end = -1
meas tran t90 when v(vdd)=$level90 rise=1
meas tran pre_end avg i(vmeter_pre) from=450u to=500u
meas tran supply_end avg i(vsupply) from=450u to=500u
meas tran sh_end avg i(vmeter_sh) from=450u to=500u
meas tran vbl_end find v(vbl) at=500u
meas tran vin_ref_end find v(vin_ref) at=500u
meas tran vsh_end find v(vsh) at=500u
if t90 = -1 or pre_end = -1 or supply_end = -1 or sh_end = -1 or vbl_end = -1 or vin_ref_end = -1 or vsh_end = -1
  echo "bias_startup: a measurement failed"
  quit 1
end
echo "iref_ua = $iref_ua"

* ib_pre is four core units, so it stands for the reference current
let end_error = abs(pre_end / $pre_op - 1)
if end_error > 0.05
  echo "bias_startup: the ramped run ends with ib_pre $&end_error off the operating point, no settling time"
else
  let settled = -1
  let pre_error = abs(i(vmeter_pre) / $pre_op - 1)
  meas tran settled when pre_error=0.05 cross=last
  let settle_us = max(settled - t90, 0) * 1e6
  if settled > 0
    echo "settle_us = $&settle_us"
  end
end

* pon must rise with the supply, fall once, and stay low
let pon_rise = -1
let pon_fall = -1
let pon_after = -1
meas tran pon_rise when v(pon)=$pon_mid rise=1
meas tran pon_fall when v(pon)=$pon_mid fall=1
if pon_rise > 0 and pon_fall > 0
  let after_fall = pon_fall + 1u
  meas tran pon_after max v(pon) from=$&after_fall to=500u
end
if pon_after < 0 or pon_after > $pon_mid
  echo "bias_startup: pon did not rise and fall exactly once"
else
  let pon_fall_us = (pon_fall - t90) * 1e6
  echo "pon_fall_us = $&pon_fall_us"
end

let vbl_v = vbl_end
let vin_ref_v = vin_ref_end
let vsh_v = vsh_end
let idd_ua = abs(supply_end) * 1e6
let ib_pre_ua = pre_end * 1e6
let ib_sh_ua = sh_end * 1e6
echo "vbl_v = $&vbl_v"
echo "vin_ref_v = $&vin_ref_v"
echo "vsh_v = $&vsh_v"
echo "idd_ua = $&idd_ua"
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_sh_ua = $&ib_sh_ua"
.endc

.end
