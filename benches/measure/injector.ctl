* charge per strobe edge and emulator current, on vin and the charge meter node charge (1 V per fC)
.control
save vin#branch charge
tran 20n 400u

* strobe edges at 10 us and 30 us, leak_en high from 50 us to 250 us
let before_rise = -1
let after_rise = -1
let before_fall = -1
let after_fall = -1
let i_on = -1
let i_off = -1
meas tran before_rise find v(charge) at=8u
meas tran after_rise find v(charge) at=13u
meas tran before_fall find v(charge) at=28u
meas tran after_fall find v(charge) at=33u
meas tran i_on avg i(vin) from=150u to=250u
meas tran i_off avg i(vin) from=300u to=400u

* a failed meas leaves the preset -1 behind
if before_rise = -1 or after_rise = -1 or before_fall = -1 or after_fall = -1 or i_on = -1 or i_off = -1
  echo "injector: a measurement failed"
  quit 1
end

let q_rise_fc = after_rise - before_rise
let q_fall_fc = abs(after_fall - before_fall)
let ileak_on_na = i_on * 1e9
let ileak_off_pa = abs(i_off) * 1e12
echo "q_rise_fc = $&q_rise_fc"
echo "q_fall_fc = $&q_fall_fc"
echo "ileak_on_na = $&ileak_on_na"
echo "ileak_off_pa = $&ileak_off_pa"
.endc
