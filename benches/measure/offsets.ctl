* offsets of pre_out and sh_out from pre_design and sh_design at the operating point,
* printed only when a transient from it stays put
.control
save pre_out sh_out pre_design sh_design
tran 200n 20u

* an operating point off the leakage loop's balance moves pre_out by volts per millisecond,
* some 20 mV in these 20 us; the drawn core's operating point relaxes by up to 0.3 mV and
* comes back, as the settling aid's sense node (off in operation) settles its leakage
let pre_drift = vecmax(abs(v(pre_out) - v(pre_out)[0]))
let sh_drift = vecmax(abs(v(sh_out) - v(sh_out)[0]))
if pre_drift < 1m and sh_drift < 1m
  let pre_out_mv = (v(pre_out)[0] - v(pre_design)[0]) * 1e3
  let sh_out_mv = (v(sh_out)[0] - v(sh_design)[0]) * 1e3
  echo "pre_out_mv = $&pre_out_mv"
  echo "sh_out_mv = $&sh_out_mv"
else
  echo "offsets: the outputs moved by $&pre_drift V and $&sh_drift V, no operating point"
end
.endc
