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

xdut vdd 0 tp_step strobe leak_en vgp in cinj_plate injector

* one unit of the core's capacitor array in place of its cinj
xcinj in cinj_plate sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1

* charge meter, 1 V per fC: the inductor carries the operating-point current
* and lets a reading droop by only 1e-4 within a window
fmeter 0 charge vin 1
cmeter charge 0 1f
lmeter charge 0 1e10

.control
set num_threads=1
.endc
.include $ROOT/benches/measure/injector.ctl
.end
