bias block: start-up from a supply ramp, taps and power-on signal

* supply ramp through the pad and grid resistance
vsupply supply 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})
rsupply supply vdd 10

xdut vdd 0 ib_pre ib_sh vbl vin_ref vsh pon bias

* loads: the preamplifier and shaper diodes, gate taps, the pon switch
vmeter_pre pre_diode ib_pre dc 0
xload_pre pre_diode pre_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vmeter_sh sh_diode ib_sh dc 0
xload_sh sh_diode sh_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
cload_vbl vbl 0 300f
cload_vin_ref vin_ref 0 300f
cload_vsh vsh 0 300f
xload_pon 0 pon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cload_pon pon 0 20f

* gear integration: trapezoidal ringing on the meter currents reaches the 5% band
.options method=gear

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/bias_startup.ctl
.end
