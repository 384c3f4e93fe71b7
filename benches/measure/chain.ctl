* peak time and height of the third sh_out pulse from its strobe edge, and the charge of the first from pre_out
.control
let half = 0.5 * v(vdd)[0]

* rising strobe edges, counted on the sampled waveform
let above = v(strobe) gt half
let last = length(above) - 1
let rising = (above[1,last] - above[0,last - 1]) gt 0.5
let strobes = floor(mean(rising) * length(rising) + 0.5)
echo "strobes = $&strobes"

* a pulse counts if sh_out rises 20 mV above its level before the edge within 5 us
let seen = 0
foreach edge 1 2 3
  let t_edge = -1
  let base = -1
  let top = -1
  meas tran t_edge when v(strobe)=$&half rise=$edge
  if t_edge > 0.1u
    let before = t_edge - 0.1u
    let window_end = t_edge + 5u
    meas tran base find v(sh_out) at=$&before
    meas tran top max v(sh_out) from=$&t_edge to=$&window_end
    if base > 0 and top - base >= 20m
      let seen = seen + 1
    end
  end
end

* charge of the first strobe through the preamplifier gain of 4.97 mV/fC, 1/Cf of ten units at
* 0.2 pF less the finite loop gain in the shaper band, so that the figure reads the Cinj to Cf
* ratio against its design value of 1/10 as 4 fC
let t_first = -1
let pre_before = -1
let pre_after = -1
meas tran t_first when v(strobe)=$&half rise=1
if t_first > 0.1u
  let before = t_first - 20n
  let after = t_first + 0.5u
  meas tran pre_before find v(pre_out) at=$&before
  meas tran pre_after find v(pre_out) at=$&after
  if pre_before > 0 and pre_after > 0
    let q_fc = (pre_before - pre_after) * 1e3 / 4.97
    echo "q_fc = $&q_fc"
  end
end

* the third pulse, its peak placed on a parabola through the highest sample and its neighbours
if seen = 3 and strobes = 3
  let t_top = -1
  meas tran t_top max_at v(sh_out) from=$&t_edge to=$&window_end
  * meas rounds t_top to its printed digits, so the nearest sample is taken
  let index = floor(mean(time lt t_top) * length(time) + 0.5)
  if index > 0 and index < length(time)
    if t_top - time[index - 1] < time[index] - t_top
      let index = index - 1
    end
  end
  if t_top > t_edge and index > 0 and index < length(time) - 1
    let shaped = v(sh_out)
    let dt_before = time[index - 1] - time[index]
    let dt_after = time[index + 1] - time[index]
    let dv_before = shaped[index - 1] - shaped[index]
    let dv_after = shaped[index + 1] - shaped[index]
    let curvature = dv_before * dt_after - dv_after * dt_before
    if dv_before <= 0 and dv_after <= 0 and curvature < 0
      let offset = (dv_before * dt_after * dt_after - dv_after * dt_before * dt_before) / (2 * curvature)
      let peak_us = (time[index] + offset - t_edge) * 1e6
      let amp_mv = (top - base) * 1e3
      echo "peak_us = $&peak_us"
      echo "amp_mv = $&amp_mv"
    end
  end
end
.endc
