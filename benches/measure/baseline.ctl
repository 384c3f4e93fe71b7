* preamplifier baseline 1 ms after a leakage step at 100 us
.control
save pre_out
tran 1u 1.2m
set wr_singlescale
set wr_vecnames
wrdata baseline_pre_out.txt v(pre_out)
let before = -1
let after = -1
let swing_low = -1
meas tran before find v(pre_out) at=99u
meas tran after find v(pre_out) at=1.1m
meas tran swing_low min v(pre_out) from=100u to=1.1m
if before > 0 and after > 0
  let shift = 1000*abs(after - before)
  echo "shift_mv = $&shift"
end
.endc
