* phase margin of -v(amp_out)/v(feedback) with cload at 5 pF and with no port load, and the worse of the two;
* open-loop gain v(amp_out)/(v(vsh) - v(inn)) with the 5 pF load
.control
save amp_out feedback inn vsh stimulus
* loop variables live in the const plot, which every later analysis can see
setplot const
let loads = vector(2)
let loads[0] = 5e-12
let loads[1] = 1e-15
let margins = vector(2)
let crossings = vector(2)
let measured = 0
let gbw = -1

let k = 0
while k < 2
  let c_load = loads[k]
  alter cload capacitance = $&c_load
  * alter passes over a missing element in silence, so the value is read back
  let c_read = -1
  let c_read = @cload[capacitance]
  ac dec 100 1k 1g
  let loop = -v(amp_out)/v(feedback)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let unity = -1
  let phase_unity = 0
  meas ac unity when loop_db=0 fall=last
  if unity > 0 and abs(c_read/c_load - 1) < 1e-6
    meas ac phase_unity find loop_phase at=$&unity
    let crossings[k] = unity
    let margins[k] = 180 + phase_unity
    let measured = measured + 1
  end
  if k = 0
    let open_db = db(v(amp_out)/(v(vsh) - v(inn)))
    meas ac gbw when open_db=0 fall=last
  end
  let k = k + 1
end

if measured = 2
  let pm_heavy_deg = margins[0]
  let pm_light_deg = margins[1]
  let pm_deg = vecmin(margins)
  let ugf_mhz = crossings[0]/1e6
  let ugf_light_mhz = crossings[1]/1e6
  echo "pm_heavy_deg = $&pm_heavy_deg"
  echo "pm_light_deg = $&pm_light_deg"
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "ugf_light_mhz = $&ugf_light_mhz"
end
if gbw > 0
  let gbw_mhz = gbw/1e6
  echo "gbw_mhz = $&gbw_mhz"
end
.endc
