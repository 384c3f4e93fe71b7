* loop gain of a feedback amplifier seen as a two-port between in and pre_out: each port is held
* at ac ground through a 1 F capacitor from a source (vport_in, vport_out), which leaves the dc
* operating point to the circuit, and is driven in turn
.control
save vport_in#branch vport_out#branch
alter vport_in acmag = 1
alter vport_out acmag = 0
ac dec 40 100 1g
let y11 = vport_in#branch
let y21 = vport_out#branch
alter vport_in acmag = 0
alter vport_out acmag = 1
ac dec 40 100 1g
let y12 = vport_in#branch
let y22 = vport_out#branch

* 1 + T = 0 is the characteristic equation of the closed loop
let loop = -y12*ac1.y21/(ac1.y11*y22)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let f_unity = -1
let band_db = -1000
let band_deg = 0
meas ac f_unity when loop_db=0 fall=1
meas ac band_db find loop_db at=160k
meas ac band_deg find loop_deg at=160k

* A port admittance that passes near zero far below the band (pre_out with in at ac ground) can
* turn the continuous phase by whole turns, so the phase is taken back into -180 to 180 deg at
* 160 kHz, and the same turns come off at unity, which keeps the phase continuous between them.
let turns = floor((band_deg + 180)/360)
let band_deg = band_deg - 360*turns

* a negative-feedback loop lags by 0 to 180 deg in band; anything else is not read as a margin
if f_unity > 0 and band_db > -1000 and band_deg < 0 and band_deg > -180
  meas ac phase_unity find loop_deg at=f_unity
  let phase_unity = phase_unity - 360*turns
  let pm = 180 + phase_unity
  let ugf = f_unity/1e6
  let band_gain = 10^(band_db/20)
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  echo "band_loop_gain = $&band_gain"
else
  echo "twoport_loop: no unity crossing of a negative-feedback loop"
end
.endc
