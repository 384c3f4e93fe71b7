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

* The third pulse's peak is the midpoint of the two crossings of a level 0.05% of its height
* below the top. A parabola through the highest sample and its neighbours is no good once the
* steps are short, because those samples then differ by the solver's noise alone.
if seen = 3 and strobes = 3
  let level = top - 5e-4 * (top - base)
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(sh_out)=$&level rise=1 from=$&t_edge to=$&window_end
  meas tran t_fall when v(sh_out)=$&level fall=1 from=$&t_edge to=$&window_end
  if t_rise > t_edge and t_fall > t_rise
    * steps across the top, which must be short for the crossings to be read to 1 ns
    let last = length(time) - 1
    let step = time[1,last] - time[0,last - 1]
    let across = (time[1,last] gt t_rise - 5n) * (time[0,last - 1] lt t_fall + 5n)
    let step_ns = vecmax(step * across) * 1e9

    * meas rounds its times to its printed digits, so each crossing is placed again between
    * the two samples around it
    let shaped = v(sh_out)
    let crossing = vector(2)
    let crossing[0] = -1
    let crossing[1] = -1
    let k = 0
    while k < 2
      let start = t_rise - 5n
      if k = 1
        let start = max(crossing[0], t_fall - 5n)
      end
      let index = floor(mean(time lt start) * length(time) + 0.5)
      let tries = 0
      while crossing[k] < 0 and tries < 200 and index < last
        let below = shaped[index] - level
        let after = shaped[index + 1] - level
        if (k = 0 and below < 0 and after >= 0) or (k = 1 and below >= 0 and after < 0)
          let crossing[k] = time[index] + below / (below - after) * (time[index + 1] - time[index])
        end
        let index = index + 1
        let tries = tries + 1
      end
      let k = k + 1
    end

    if step_ns > 2.5
      echo "chain: steps of up to $&step_ns ns across the third pulse, too long to place its peak"
    else
      if crossing[0] > t_edge and crossing[1] > crossing[0]
        let peak_us = (mean(crossing) - t_edge) * 1e6
        let amp_mv = (top - base) * 1e3
        echo "peak_us = $&peak_us"
        echo "amp_mv = $&amp_mv"
      else
        echo "chain: the crossings of the third pulse's top were not found between samples"
      end
    end
  end
end
.endc
