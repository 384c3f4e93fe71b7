* bias start-up from a supply ramp, on vsupply, supply, vdd, vmeter_pre, vmeter_sh, pon, vbl, vin_ref and vsh
.control
save supply vdd pon vbl vin_ref vsh vmeter_pre#branch vmeter_sh#branch vsupply#branch

* the operating point at the full supply must be the running state
op
let expected = 10e-6
let pre_op = -1
let supply_level = -1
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
if pon_after = -1 or pon_after > $pon_mid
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
