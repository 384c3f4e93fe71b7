* loop gain -v(in)/v(gate), the loop opened at the amplifier input gate
.control
save in gate
ac dec 40 100 1g
let loop = -v(in)/v(gate)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
meas ac band_db find loop_db at=160k
if f_unity > 0
  let pm = 180 + phase_unity
  let ugf = f_unity/1e6
  let band_gain = 10^(band_db/20)
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  echo "band_loop_gain = $&band_gain"
end
.endc
