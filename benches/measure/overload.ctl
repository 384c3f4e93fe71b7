* time from a charge at 100 us until pre_out and sh_out stay within 1 mV of their levels before it
.control
let charge_time = 100u
let window_end = 3.1m
foreach out pre_out sh_out
  let base = -1
  let deviation_max = -1
  let settled = -1
  let tail = -1
  meas tran base avg v($out) from=60u to=99u
  let deviation = abs(v($out) - base)
  meas tran deviation_max max deviation from=$&charge_time to=$&window_end
  meas tran settled when deviation=1m cross=last
  meas tran tail max deviation from=3.0m to=$&window_end
  if base > 0 and deviation_max > 1m and settled > charge_time and tail < 1m
    let recovery_us = (settled - charge_time)*1e6
    let excursion_mv = deviation_max*1e3
    echo "{$out}_recovery_us = $&recovery_us"
    echo "{$out}_excursion_mv = $&excursion_mv"
  else
    echo "overload: $out does not return within 1 mV of its level before the charge"
  end
end
.endc
