shaper loop gain, broken at the amplifier output
.include $ROOT/spice/shaper.spice

vsupply vdd 0 {vdd}
iib ib 0 5u
vvsh vsh_source 0 0.9
rvsh vsh_source vsh 100k
vpre pre_source 0 0.7
rpre pre_source pre_out 20k

xamp vdd 0 vsh inn amp_out ib shaper_ota
xisolation amp_out sh_out 0 shaper_isolation
cload sh_out 0 5p
rload sh_out 0 1meg

* loop break between the amplifier output and the feedback network, closed at dc
lbreak amp_out feedback 1e9
cinject feedback stimulus 1
vstimulus stimulus 0 dc 0 ac 1
xnet pre_out inn feedback 0 shaper_network

* a copy of the network loads the amplifier output as the real one would
rpre_copy pre_source pre_copy 20k
xnet_copy pre_copy inn_copy amp_out 0 shaper_network

* known answer for the measurement: dc gain 1000, poles at 50 khz and 80 mhz
gref1 ref1 0 stimulus 0 1m
rref1 ref1 0 1meg
cref1 ref1 0 3.1831p
eref2 ref2_drive 0 ref1 0 1
rref2 ref2_drive ref2 1k
cref2 ref2 0 1.98944p

.control
set num_threads=1
save amp_out feedback inn vsh ib stimulus ref2
op
let out_dc = v(amp_out)
let ib_dc = v(ib)
if abs(out_dc - 0.9) > 0.05
  echo "error: operating point off, amp_out = $&out_dc"
  quit 1
end
echo "ib_v = $&ib_dc"

ac dec 100 1k 1g
let loop_ref = -v(ref2)/v(stimulus)
let loop_dut = -v(amp_out)/v(feedback)
let crossing = vector(2)
let margin = vector(2)
let k = 0
foreach loop loop_ref loop_dut
  let loop_db = db($loop)
  let loop_phase = 180/pi*cph($loop)
  let unity = -1
  meas ac unity when loop_db=0 fall=last
  if unity <= 0
    echo "error: $loop never crosses unity"
    quit 1
  end
  meas ac phase_unity find loop_phase at=$&unity
  let crossing[k] = unity
  let margin[k] = 180 + phase_unity
  let k = k + 1
end

* the reference must read as computed from its poles
let f1 = 50k
let f2 = 80meg
let a = 1/(f1^2*f2^2)
let b = 1/f1^2 + 1/f2^2
let c = 1 - 1000^2
let ugf_ref = sqrt((sqrt(b^2 - 4*a*c) - b)/(2*a))
let pm_ref = 180 - 180/pi*(atan(ugf_ref/f1) + atan(ugf_ref/f2))
let ugf_read = crossing[0]
let pm_read = margin[0]
if abs(ugf_read/ugf_ref - 1) > 0.01 or abs(pm_read - pm_ref) > 0.5
  echo "error: reference loop read as $&ugf_read Hz and $&pm_read deg, expected $&ugf_ref Hz and $&pm_ref deg"
  quit 1
end

let open_db = db(v(amp_out)/(v(vsh) - v(inn)))
let gbw = -1
meas ac gbw when open_db=0 fall=last
if gbw <= 0
  echo "error: open-loop gain never crosses unity"
  quit 1
end

let pm_deg = margin[1]
let ugf_mhz = crossing[1]/1e6
let gbw_mhz = gbw/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
