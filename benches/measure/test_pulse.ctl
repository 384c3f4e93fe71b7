* charges of the rising and falling strobe edges from their sh_out pulses, against the
* pulse of the 4 fC reference at 20 us, on strobe and sh_out
.control
let half = 0.5 * vecmax(v(strobe))
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(strobe)=$&half rise=1
meas tran t_fall when v(strobe)=$&half fall=1
if t_rise < 30u or t_fall < t_rise + 10u
  echo "test_pulse: the strobe has no rising edge after the reference and falling edge after that"
  quit 1
end

* each pulse from the level 0.1 us before its event to its extreme within 5 us
let events = vector(3)
let events[0] = 20u
let events[1] = t_rise
let events[2] = t_fall
let heights = vector(3)
let k = 0
while k < 3
  let start = events[k]
  let before = start - 0.1u
  let window_end = start + 5u
  let base = -1
  let top = -1
  let bottom = -1
  meas tran base find v(sh_out) at=$&before
  meas tran top max v(sh_out) from=$&start to=$&window_end
  meas tran bottom min v(sh_out) from=$&start to=$&window_end
  if base = -1 or top = -1 or bottom = -1 or time[length(time) - 1] < window_end
    echo "test_pulse: a pulse was not measured to 5 us after its event"
    quit 1
  end
  * the signed excursion, up for charge into in
  if top - base >= base - bottom
    let heights[k] = top - base
  else
    let heights[k] = bottom - base
  end
  let k = k + 1
end

let ref_mv = heights[0] * 1e3
echo "ref_mv = $&ref_mv"
if heights[0] < 10m
  echo "test_pulse: the 4 fC reference gives $&ref_mv mV at sh_out"
else
  let q_rise_fc = 4 * heights[1] / heights[0]
  let q_fall_fc = -4 * heights[2] / heights[0]
  echo "q_rise_fc = $&q_rise_fc"
  echo "q_fall_fc = $&q_fall_fc"
end
.endc
