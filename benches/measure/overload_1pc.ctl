* largest rise of pre_out above its level before a charge at 100 us, and the time until it
* stays within 10 mV of that level
.control
let charge_time = 100u
let window_end = 4.1m
let band = 10m
let base = -1
let rise_max = -10
let deviation_max = -1
let settled = -1
let tail = -1
meas tran base avg v(pre_out) from=60u to=99u
let rise = v(pre_out) - base
let deviation = abs(v(pre_out) - base)
meas tran rise_max max rise from=$&charge_time to=$&window_end
meas tran deviation_max max deviation from=$&charge_time to=$&window_end
meas tran settled when deviation=$&band cross=last
meas tran tail max deviation from=3.9m to=$&window_end

* a run in which the charge never moved pre_out prints nothing
if base > 0 and deviation_max > band and rise_max > -5
  let overshoot_mv = 1000*rise_max
  if rise_max < 0
    let overshoot_mv = 0
  end
  echo "overshoot_mv = $&overshoot_mv"
else
  echo "overload_1pc: the charge did not move pre_out out of its band"
end
if base > 0 and deviation_max > band and settled > charge_time and tail < band
  let recovery_ms = (settled - charge_time)*1e3
  echo "recovery_ms = $&recovery_ms"
else
  echo "overload_1pc: pre_out does not stay within 10 mV of its level before the charge"
end
.endc
