shaper pulse response to preamplifier steps of 4 fc and 8 fc
.include $ROOT/spice/shaper.spice

* 4 fc gives -20 mv at pre_out, 8 fc gives -40 mv, both with a 10 ns edge at 1 us
vsupply vdd 0 {vdd}
iib ib 0 5u
vvsh vsh_source 0 0.9
rvsh vsh_source vsh 100k
vpre pre_source 0 pwl(0 0.7 1u 0.7 1.01u 0.68)
rpre pre_source pre_out 20k
xshaper vdd 0 pre_out vsh sh_out ib shaper
cload sh_out 0 5p
rload sh_out 0 1meg

vsupply8 vdd8 0 {vdd}
iib8 ib8 0 5u
vvsh8 vsh_source8 0 0.9
rvsh8 vsh_source8 vsh8 100k
vpre8 pre_source8 0 pwl(0 0.7 1u 0.7 1.01u 0.66)
rpre8 pre_source8 pre_out8 20k
xshaper8 vdd8 0 pre_out8 vsh8 sh_out8 ib8 shaper
cload8 sh_out8 0 5p
rload8 sh_out8 0 1meg

* known answer for the measurement: ideal cr-rc of 1 us and gain -10 peaks 1 us after the edge at 200 mv / e
cref_d pre_source ref_d 1n
rref_d ref_d 0 1k
vref_base ref_base 0 0.9
eref ref_i ref_base ref_d 0 -10
rref_i ref_i ref_out 1k
cref_i ref_out 0 1n

.control
set num_threads=1
save sh_out sh_out8 ref_out vsupply#branch
tran 1n 6u 0 2n

* peak time is the mid-point of the two crossings just below the top
let step_mid = 1.005u
let peak_time = vector(3)
let amplitude = vector(3)
let k = 0
foreach out ref_out sh_out sh_out8
  let top = -1
  let rising = -1
  let falling = -1
  meas tran base avg v($out) from=0.5u to=1u
  meas tran top max v($out) from=1u to=6u
  let level = top - 0.001*(top - base)
  meas tran rising when v($out)=$&level rise=1 from=1u
  meas tran falling when v($out)=$&level fall=1 from=1u
  if abs(base - 0.9) > 0.05 or top - base < 0.005 or rising <= 1u or falling <= rising
    echo "error: no clean peak on $out"
    quit 1
  end
  let peak_time[k] = (rising + falling)/2 - step_mid
  let amplitude[k] = top - base
  let k = k + 1
end

let ref_time = peak_time[0]
let ref_amplitude = amplitude[0]
if abs(ref_time - 1u) > 2n or abs(ref_amplitude - 0.2/exp(1)) > 0.2m
  echo "error: reference read as $&ref_time s and $&ref_amplitude V"
  quit 1
end

meas tran supply avg vsupply#branch from=0.5u to=1u
let peak_us = peak_time[1]/1u
let amp_mv = amplitude[1]*1000
let amp8_mv = amplitude[2]*1000
let idd_ua = -supply*1e6
echo "peak_us = $&peak_us"
echo "amp_mv = $&amp_mv"
echo "amp8_mv = $&amp8_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
