* bias block at the corner for the model's block runs, fed as in the channel

vdd vdd 0 {vdd}

* 1 nA reference from a pmos mirror, which cannot pull iref above vdd
ireference reference 0 1n
xreference_diode reference reference vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xreference_out iref reference vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

xbias vdd 0 ib_pre ib_sh vbl vin_ref vsh pon bias

* the bias block's zero-current state is also an operating point
.nodeset v(xbias.vp)=0.6 v(xbias.vn)=0.67 v(vbl)=0.7 v(pon)=0
