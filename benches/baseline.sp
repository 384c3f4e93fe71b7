baseline shift of the preamplifier after a leakage step
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
ileak 0 in pwl(0 0 100u 0 101u 2n)

.control
set num_threads=1
save pre_out
tran 1u 1.2m
meas tran before find v(pre_out) at=99u
meas tran after find v(pre_out) at=1.1m
meas tran swing_low min v(pre_out) from=100u to=1.1m
meas tran swing_high max v(pre_out) from=100u to=1.1m
if before > 0 and after > 0
  let shift = 1000*abs(after - before)
  echo "shift_mv = $&shift"
end
.endc
.end
