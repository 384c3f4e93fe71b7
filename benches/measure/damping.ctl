* damping ratio from the -3 dB band of the transimpedance, 1 A ac into the input node
.control
save pre_out
ac dec 100 1 100meg
let zt = mag(v(pre_out))
meas ac zt_peak max zt
let edge = zt_peak/sqrt(2)
meas ac f_low when zt=edge rise=1
meas ac f_high when zt=edge fall=1
* second-order band-pass: the -3 dB band is 2 zeta f0, with f0 = sqrt(f_low f_high)
if f_low > 0 and f_high > f_low
  let zeta = (f_high - f_low)/(2*sqrt(f_low*f_high))
  echo "zeta = $&zeta"
end
.endc
