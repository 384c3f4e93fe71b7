Test sequencer in d_cosim, burst of three at burst_gap 0

.include $ROOT/spice/seq_bridge.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 10 MHz clock
vclock_control clock_control 0 0
aclock clock_control clk clock_10m
.model clock_10m d_osc(cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p)

* test_en rises inside the post-reset wait, so its burst is held until the wait ends
vrst rst_a 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_en_a 0 pwl(0 0 20u 0 20.001u {vdd})
acontrol [rst_a test_en_a] [rst_n test_en] pin_in
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* burst_count 3, burst_gap 0, leak_on 0
ahigh high tie_high
alow low tie_low
.model tie_high d_pullup(load=1f)
.model tie_low d_pulldown(load=1f)

xsequencer clk rst_n test_en low low high high low low low low low
+ strobe leak_en busy vdd vss seq_bridge

* injector inputs
cstrobe_load strobe vss 20f
cleak_load leak_en vss 20f

.csparam half = {vdd/2}

.control
set num_threads=1
save rst_a strobe leak_en
* tstep bounds the analog step, which the d_cosim input queue must cover
tran 10u 3.7m

let t_reset = -1
let t_rise1 = -1
let t_rise2 = -1
let t_fall1 = -1
let leak_max = -1
meas tran t_reset when v(rst_a)=half rise=1
meas tran t_rise1 when v(strobe)=half rise=1
meas tran t_rise2 when v(strobe)=half rise=2
meas tran t_fall1 when v(strobe)=half fall=1
meas tran leak_max max v(leak_en)

* rising edges, counted on the sampled waveform
let above = v(strobe) gt half
let last = length(above) - 1
let steps = above[1,last] - above[0,last - 1]
let rising = steps gt 0.5
let edges = mean(rising) * length(rising)

* both buffers must start low, which shows that the operating point settled
let start_ok = abs(v(strobe)[0]) lt 0.02 * half and abs(v(leak_en)[0]) lt 0.02 * half
let measured = t_reset gt 0 and t_rise1 gt t_reset and t_rise2 gt t_rise1 and t_fall1 gt t_rise1
let measured = measured and leak_max gt -half
if start_ok and measured
  let first_strobe_us = (t_rise1 - t_reset) * 1e6
  let period_us = (t_rise2 - t_rise1) * 1e6
  let high_us = (t_fall1 - t_rise1) * 1e6
  echo "first_strobe_us = $&first_strobe_us"
  echo "period_us = $&period_us"
  echo "high_us = $&high_us"
  echo "strobes = $&edges"
  echo "leak_en_max_v = $&leak_max"
else
  echo "seq_cosim: strobe edges or the starting state missing"
end
.endc

.end
