* loop start-up, on vsupply, supply, vdd, pre_out, xch.vbl, xch.vin_ref and xch.xcore.xpre_vin_f
.control
save supply vdd pre_out xch.vbl xch.vin_ref xch.xcore.xpre_vin_f

* running state, from an operating point of its own
op
let level = -1
let pre_op = -1
let vbl_op = -1
let vin_ref_op = -1
let vin_f_op = -1
let level = v(supply)
let pre_op = v(pre_out)
let vbl_op = v(xch.vbl)
let vin_ref_op = v(xch.vin_ref)
let vin_f_op = v(xch.xcore.xpre_vin_f)
if level = -1 or pre_op = -1 or vbl_op = -1 or vin_ref_op = -1 or vin_f_op = -1
  echo "loop_startup: the operating point is incomplete"
  quit 1
end
if abs(pre_op - vbl_op) > 0.05
  echo "loop_startup: the operating point has pre_out at $&pre_op V against vbl at $&vbl_op V, not the running state"
  quit 1
end
echo "pre_op_v = $&pre_op"
echo "vin_ref_op_v = $&vin_ref_op"
echo "vin_f_op_v = $&vin_f_op"
let level90 = 0.9 * level
set level = "$&level"
set level90 = "$&level90"
set pre_op = "$&pre_op"
set vin_ref_op = "$&vin_ref_op"
set vin_f_op = "$&vin_f_op"
set ramp_settle = -1
set cycle_settle = -1

* One transient from a dead supply with every node at 0 V: a ramp of 10 us, 31 ms running,
* then 10 ms off and a ramp of 1 ms back. Each part must end within 10 mV of the operating
* point on pre_out, and within 5 mV on vin_ref and vin_f, which set the input node and so the
* tail headroom, or it prints no settling time.
alter @vsupply[pwl] = [ 0 0 10u $level 31m $level 31.01m 0 41.01m 0 42.01m $level ]
tran 20u 72m 0 20u uic

* The first sample that uic keeps lies a step after 0 s, with the supply at a few mV. A node
* hundreds of mV up there was started by a nodeset or an initial condition.
let start_mv = 1e3 * max(max(abs(v(pre_out)[0]), abs(v(xch.vbl)[0])), max(abs(v(xch.vin_ref)[0]), abs(v(xch.xcore.xpre_vin_f)[0])))
if start_mv > 50
  echo "loop_startup: the run starts up to $&start_mv mV off 0 V"
  quit 1
end
let pre_error = abs(v(pre_out) - $pre_op)

* dead supply ramped in 10 us
let t90 = -1
let pre_end = -1
let vin_ref_end = -1
let vin_f_end = -1
meas tran t90 when v(vdd)=$level90 rise=1
meas tran pre_end find v(pre_out) at=30m
meas tran vin_ref_end find v(xch.vin_ref) at=30m
meas tran vin_f_end find v(xch.xcore.xpre_vin_f) at=30m
let pre_off = abs(pre_end - $pre_op) * 1e3
let vin_ref_off = abs(vin_ref_end - $vin_ref_op) * 1e3
let vin_f_off = abs(vin_f_end - $vin_f_op) * 1e3
if t90 = -1 or pre_end = -1 or vin_ref_end = -1 or vin_f_end = -1
  echo "loop_startup: a measurement of the ramp failed"
else
  if pre_off > 10 or vin_ref_off > 5 or vin_f_off > 5
    echo "loop_startup: the ramp ends $&pre_off mV off on pre_out, $&vin_ref_off mV on vin_ref and $&vin_f_off mV on vin_f"
  else
    let settled = -1
    meas tran settled when pre_error=10m cross=last from=0 to=30m
    if settled > 0
      let settle_ms = max(settled - t90, 0) * 1e3
      echo "ramp_settle_ms = $&settle_ms"
      set ramp_settle = "$&settle_ms"
    else
      echo "loop_startup: pre_out never left the running state in the ramp"
    end
  end
end

* supply cycled from the running state that the ramp reached
let t90 = -1
let pre_end = -1
let vin_ref_end = -1
let vin_f_end = -1
let error_peak = -1
meas tran t90 when v(vdd)=$level90 rise=1 from=31m
meas tran pre_end find v(pre_out) at=72m
meas tran vin_ref_end find v(xch.vin_ref) at=72m
meas tran vin_f_end find v(xch.xcore.xpre_vin_f) at=72m
meas tran error_peak max pre_error from=31m to=72m
let pre_off = abs(pre_end - $pre_op) * 1e3
let vin_ref_off = abs(vin_ref_end - $vin_ref_op) * 1e3
let vin_f_off = abs(vin_f_end - $vin_f_op) * 1e3
if t90 = -1 or pre_end = -1 or vin_ref_end = -1 or vin_f_end = -1 or error_peak = -1
  echo "loop_startup: a measurement of the cycled run failed"
else
  if pre_off > 10 or vin_ref_off > 5 or vin_f_off > 5
    echo "loop_startup: the cycled run ends $&pre_off mV off on pre_out, $&vin_ref_off mV on vin_ref and $&vin_f_off mV on vin_f"
  else
    if error_peak < 10m
      echo "loop_startup: the cycled run never left the running state"
    else
      let settled = -1
      meas tran settled when pre_error=10m cross=last from=31m to=72m
      let settle_ms = max(settled - t90, 0) * 1e3
      echo "cycle_settle_ms = $&settle_ms"
      set cycle_settle = "$&settle_ms"
    end
  end
end

if $ramp_settle >= 0 and $cycle_settle >= 0
  let settle_ms = max($ramp_settle, $cycle_settle)
  echo "settle_ms = $&settle_ms"
end
.endc
