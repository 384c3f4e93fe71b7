* damping ratio from the -3 dB band of the transimpedance (iac, 1 A ac into the input node), and the
* specification's rule Cp/(4 gm2) > Cf Rf at Rf = 100 MOhm with gm2 of M8 at the leakage of iac.
* gm2 is read as the step of M8's gate (ncp) when the leakage moves by 2%, because M8 takes all of
* it; Cp and Cf are the deck's reference MIM units at this corner (xcp_unit times cp_units, xcf_unit times cf_units).
.control
save pre_out xch.xcore.xrc_ncp

let leak = -1
let leak = @iac[dc]
let leak_low = leak*0.99
let leak_high = leak*1.01

* each op starts a new plot, so the values are carried as variables
set leak = "$&leak"
set leak_low = "$&leak_low"
set leak_high = "$&leak_high"
alter iac dc = $leak_low
op
let gate = v(xch.xcore.xrc_ncp)
set gate_low = "$&gate"
alter iac dc = $leak_high
op
let gate = v(xch.xcore.xrc_ncp)
set gate_high = "$&gate"
alter iac dc = $leak
op
let cf = -1
let cp = -1
let cf = $cf_units*@c.xcf_unit.c1[capacitance]
let cp = $cp_units*@c.xcp_unit.c1[capacitance]
let leak = $leak
let gate_step = $gate_high - $gate_low
if leak > 0 and gate_step > 0 and cf > 0 and cp > 0
  let gm2 = 0.02*leak/gate_step
  let rule_ratio = cp/(4*gm2*cf*100e6)
  let gm2_ns = gm2*1e9
  let cp_pf = cp*1e12
  let cf_pf = cf*1e12
  echo "gm2_ns = $&gm2_ns"
  echo "cp_pf = $&cp_pf"
  echo "cf_pf = $&cf_pf"
  echo "rule_ratio = $&rule_ratio"
else
  echo "damping: the leakage, the gate step of M8, Cp or Cf could not be read"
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
