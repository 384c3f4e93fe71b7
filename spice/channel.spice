* analog part of the macro, strobe and leak_en come from the test sequencer

.subckt channel vdd vss in iref tp_step strobe leak_en pre_out sh_out
xcore vdd vss in pre_out iref vbl vin_ref ib_pre pon vgp cinj_plate core
xbias vdd vss ib_pre ib_sh vbl vin_ref vsh pon bias
xsh vdd vss pre_out vsh sh_out ib_sh shaper
xinj vdd vss tp_step strobe leak_en vgp in cinj_plate injector
.ends
