test-charge injector: charge per strobe edge and emulated leakage

vdd vdd 0 {vdd}

* in held at the preamplifier input level
vin in 0 dc 0.3

* step level through its source impedance
vstep step_source 0 dc 0.2
rstep step_source tp_step 1k

* 1 nA reference diode for the emulator mirror
iref vgp 0 dc 1n
xmd vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* controls through standard-cell buffers, as from the sequencer
vstrobe strobe_drive 0 pulse(0 {vdd} 10u 1n 1n 20u 1)
vleak leak_drive 0 pulse(0 {vdd} 50u 1n 1n 200u 1)
xbuf_strobe strobe_drive 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_leak leak_drive 0 0 vdd vdd leak_en sky130_fd_sc_hd__buf_2

xdut vdd 0 tp_step strobe leak_en vgp in injector

* charge meter, 1 V per fC: the inductor carries the operating-point current
* and lets a reading droop by only 1e-4 within a window
fmeter 0 charge vin 1
cmeter charge 0 1f
lmeter charge 0 1e10

.save i(vin) v(charge)

.control
set num_threads=1
tran 20n 400u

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

.end
