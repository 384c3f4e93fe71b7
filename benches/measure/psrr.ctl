* supply rejection from v(vdd) to pre_out and sh_out, on an ac drive of vsupply
.control
save vdd pre_out sh_out xch.vbl xch.vsh

* the running state: both outputs at their references
op
let pre_op = -1
let vbl_op = -1
let sh_op = -1
let vsh_op = -1
let pre_op = v(pre_out)
let vbl_op = v(xch.vbl)
let sh_op = v(sh_out)
let vsh_op = v(xch.vsh)
if pre_op = -1 or vbl_op = -1 or sh_op = -1 or vsh_op = -1
  echo "psrr: the operating point is incomplete"
  quit 1
end
if abs(pre_op - vbl_op) > 0.05 or abs(sh_op - vsh_op) > 0.05
  echo "psrr: the operating point has pre_out at $&pre_op V (vbl $&vbl_op V) and sh_out at $&sh_op V (vsh $&vsh_op V), not the running state"
  quit 1
end

ac dec 10 100 10meg
let pre_gain = db(v(pre_out)/v(vdd))
let sh_gain = db(v(sh_out)/v(vdd))

* 999 dB stands for a point that was not measured
set measured = 1
let pre_worst = -999
let sh_worst = -999
foreach point 1k 10k 100k 1meg
  let pre_$point = 999
  let sh_$point = 999
  meas ac pre_$point find pre_gain at=$point
  meas ac sh_$point find sh_gain at=$point
  let pre_value = pre_$point
  let sh_value = sh_$point
  if pre_value = 999 or sh_value = 999
    set measured = 0
  else
    let pre_worst = max(pre_worst, pre_value)
    let sh_worst = max(sh_worst, sh_value)
  end
end

if $measured = 0
  echo "psrr: a point of the ac run was not measured"
  quit 1
end
foreach point 1k 10k 100k 1meg
  let pre_value = pre_$point
  let sh_value = sh_$point
  echo "pre_out_gain_{$point}_db = $&pre_value"
  echo "sh_out_gain_{$point}_db = $&sh_value"
end
echo "pre_out_gain_db = $&pre_worst"
echo "sh_out_gain_db = $&sh_worst"
.endc
