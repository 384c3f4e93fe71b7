* damping ratio from the -3 dB band of the transimpedance, 1 A ac into the input node,
* and the specification's rule Cp/(4 gm2) > Cf Rf at Rf = 100 MOhm with the gm2 of M8 at this leakage
.control
save pre_out

* rule, from the operating point and the mim values at this corner
op
let gm2 = -1
let cf = -1
let cp = -1
let gm2 = @m.xch.xcore.xrc.xm8.msky130_fd_pr__nfet_01v8[gm]
let cf = @c.xch.xcore.xcf.c1[capacitance]
let cp = @c.xch.xcore.xrc.xcp1.c1[capacitance] + @c.xch.xcore.xrc.xcp2.c1[capacitance] + @c.xch.xcore.xrc.xcp3.c1[capacitance] + @c.xch.xcore.xrc.xcp4.c1[capacitance] + @c.xch.xcore.xrc.xcp5.c1[capacitance]
if gm2 > 0 and cf > 0 and cp > 0
  let rule_ratio = cp/(4*gm2*cf*100e6)
  let gm2_ns = gm2*1e9
  let cp_pf = cp*1e12
  let cf_pf = cf*1e12
  echo "gm2_ns = $&gm2_ns"
  echo "cp_pf = $&cp_pf"
  echo "cf_pf = $&cf_pf"
  echo "rule_ratio = $&rule_ratio"
else
  echo "damping: gm2 of M8, Cp or Cf could not be read"
end

ac dec 100 1 100meg
let zt = mag(v(pre_out))
let zt_peak = -1
let f_low = -1
let f_high = -1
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
