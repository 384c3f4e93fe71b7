* leak_on run: edges of leak_en and busy, pre_out through the leakage wait and the release, sh_out pulses
.control
let half = 0.5 * v(vdd)[0]

* rising strobe edges, counted on the sampled waveform
let above = v(strobe) gt half
let last = length(above) - 1
let rising = (above[1,last] - above[0,last - 1]) gt 0.5
let strobes = floor(mean(rising) * length(rising) + 0.5)
echo "strobes = $&strobes"

* leak_en and the first strobe
let t_leak_rise = -1
let t_leak_fall = -1
let t_strobe = -1
meas tran t_leak_rise when v(leak_en)=$&half rise=1
meas tran t_leak_fall when v(leak_en)=$&half fall=1
meas tran t_strobe when v(strobe)=$&half rise=1
let edges_ok = t_leak_rise gt 0 and t_strobe gt t_leak_rise and t_leak_fall gt t_strobe

* busy, each edge searched from the one before; busy starts high in reset
let t_busy_rise1 = -1
let t_busy_fall1 = -1
let t_busy_rise2 = -1
let t_busy_fall2 = -1
if edges_ok
  let from = t_leak_rise - 1u
  meas tran t_busy_rise1 when v(busy_a)=$&half rise=1 from=$&from
end
if t_busy_rise1 > 0
  meas tran t_busy_fall1 when v(busy_a)=$&half fall=1 from=$&t_busy_rise1
end
if t_busy_fall1 > 0
  meas tran t_busy_rise2 when v(busy_a)=$&half rise=1 from=$&t_busy_fall1
end
if t_busy_rise2 > 0
  meas tran t_busy_fall2 when v(busy_a)=$&half fall=1 from=$&t_busy_rise2
end
let busy_ok = t_busy_rise1 gt 0 and t_busy_fall1 gt t_strobe and t_busy_rise2 gt t_busy_fall1
let busy_ok = busy_ok and t_busy_fall2 gt t_busy_rise2

if edges_ok and busy_ok
  let leak_en_rise_ms = t_leak_rise * 1e3
  let leak_en_fall_ms = t_leak_fall * 1e3
  let first_strobe_ms = t_strobe * 1e3
  let busy_rise1_ms = t_busy_rise1 * 1e3
  let busy_fall1_ms = t_busy_fall1 * 1e3
  let busy_rise2_ms = t_busy_rise2 * 1e3
  let busy_fall2_ms = t_busy_fall2 * 1e3
  let settle_wait_us = (t_strobe - t_leak_rise) * 1e6
  let release_wait_us = (t_busy_fall2 - t_leak_fall) * 1e6
  echo "leak_en_rise_ms = $&leak_en_rise_ms"
  echo "busy_rise1_ms = $&busy_rise1_ms"
  echo "first_strobe_ms = $&first_strobe_ms"
  echo "busy_fall1_ms = $&busy_fall1_ms"
  echo "leak_en_fall_ms = $&leak_en_fall_ms"
  echo "busy_rise2_ms = $&busy_rise2_ms"
  echo "busy_fall2_ms = $&busy_fall2_ms"
  echo "settle_wait_us = $&settle_wait_us"
  echo "release_wait_us = $&release_wait_us"
else
  echo "leak_on: error, the edges of leak_en, busy and the first strobe were not all found"
end

* pre_out before leak_en, at the end of the wait, and when busy falls after leak_en
let pre_base = -1
let pre_settled = -1
let pre_min = -1
let pre_released = -1
let pre_max = -1
if edges_ok
  let before = t_leak_rise - 1u
  let wait_end = t_strobe - 50n
  meas tran pre_base find v(pre_out) at=$&before
  meas tran pre_settled find v(pre_out) at=$&wait_end
  meas tran pre_min min v(pre_out) from=$&t_leak_rise to=$&t_strobe
end
if edges_ok and busy_ok
  meas tran pre_released find v(pre_out) at=$&t_busy_fall2
  meas tran pre_max max v(pre_out) from=$&t_leak_fall to=$&t_busy_fall2
end
if pre_base > 0 and pre_settled > 0 and pre_min > 0
  let settle_shift_mv = (pre_settled - pre_base) * 1e3
  echo "pre_base_v = $&pre_base"
  echo "pre_min_v = $&pre_min"
  echo "settle_shift_mv = $&settle_shift_mv"
else
  echo "leak_on: error, pre_out before leak_en or at the end of the wait not measured"
end
if pre_base > 0 and pre_released > 0 and pre_max > 0
  let release_shift_mv = (pre_released - pre_base) * 1e3
  echo "pre_max_v = $&pre_max"
  echo "release_shift_mv = $&release_shift_mv"
else
  echo "leak_on: error, pre_out when busy falls after leak_en not measured"
end

* sh_out pulses from 100 ns before each strobe edge to their peak within 5 us
let amps = vector(3) * 0 - 1
if strobes = 3
  foreach edge 0 1 2
    let t_edge = -1
    let base = -1
    let top = -1
    let rise = $edge + 1
    meas tran t_edge when v(strobe)=$&half rise=$&rise
    if t_edge > 0.1u
      let before = t_edge - 0.1u
      let window_end = t_edge + 5u
      meas tran base find v(sh_out) at=$&before
      meas tran top max v(sh_out) from=$&t_edge to=$&window_end
      if base > 0 and top > base
        let amps[$edge] = (top - base) * 1e3
      end
    end
  end
end
if amps[0] > 0 and amps[1] > 0 and amps[2] > 0
  let amp1_mv = amps[0]
  let amp2_mv = amps[1]
  let amp3_mv = amps[2]
  let amp_spread_pct = (vecmax(amps) - vecmin(amps)) / amps[0] * 100
  echo "amp1_mv = $&amp1_mv"
  echo "amp2_mv = $&amp2_mv"
  echo "amp3_mv = $&amp3_mv"
  echo "amp_spread_pct = $&amp_spread_pct"
else
  echo "leak_on: error, three sh_out pulses not measured"
end
.endc
