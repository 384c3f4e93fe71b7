* sh_out pulse height over the test charge with cdet at 5 pF and at 15 pF; the charge is the step of vq through cq
.control
save sh_out q_drive
* loop variables live in the const plot, which every later analysis can see
setplot const
let detectors = vector(2)
let detectors[0] = 5e-12
let detectors[1] = 15e-12
let gains = vector(2)
let measured = 0
let coupling = @cq[capacitance]

let k = 0
while k < 2
  let c_detector = detectors[k]
  alter cdet capacitance = $&c_detector
  * alter passes over a missing element in silence, so the value is read back
  let c_read = -1
  let c_read = @cdet[capacitance]
  tran 5n 16u 0 10n

  let q_low = v(q_drive)[0]
  let q_high = v(q_drive)[length(time) - 1]
  let q_mid = (q_low + q_high) / 2
  let t_step = -1
  meas tran t_step when v(q_drive)=$&q_mid rise=1
  if t_step > 1u
    let before = t_step - 0.1u
    let window_end = t_step + 6u
    let base = -1
    let top = -1
    let top_at = -1
    meas tran base find v(sh_out) at=$&before
    meas tran top max v(sh_out) from=$&t_step to=$&window_end
    meas tran top_at max_at v(sh_out) from=$&t_step to=$&window_end
    let charge = coupling * (q_high - q_low)
    * a pulse that still rises at the end of the window has no height
    if base > 0 and top - base > 1m and top_at < window_end - 1u and charge > 0 and abs(c_read/c_detector - 1) < 1e-6
      let gains[k] = (top - base) / charge * 1e-15 * 1e3
      let measured = measured + 1
    end
  end
  let k = k + 1
end

if measured = 2
  let gain_5pf = gains[0]
  let gain_15pf = gains[1]
  let change_pct = abs(gain_15pf / gain_5pf - 1) * 100
  echo "gain_5pf_mv_per_fc = $&gain_5pf"
  echo "gain_15pf_mv_per_fc = $&gain_15pf"
  echo "change_pct = $&change_pct"
end
.endc
