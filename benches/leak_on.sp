whole channel with the test sequencer and leak_on set, a burst of three 4 fC strobes at burst_gap 0
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/spice/seq_bridge.spice

* 10 MHz clock
vclock_control clock_control 0 0
aclock clock_control clk clock_10m
.model clock_10m d_osc(cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p)

* test_en rises after the post-reset wait (busy falls near 3.28 ms), so leak_en rises near 3.40 ms
* and the burst follows 2^15 clk later; test_en falls once the burst has ended (near 6.98 ms)
vrst rst_a 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_en_a 0 pwl(0 0 3.4m 0 3.4001m {vdd} 7.05m {vdd} 7.0501m 0)
acontrol [rst_a test_en_a] [rst_n test_en] pin_in
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* burst_count 3, burst_gap 0, leak_on 1
ahigh high tie_high
alow low tie_low
.model tie_high d_pullup(load=1f)
.model tie_low d_pulldown(load=1f)

xsequencer clk rst_n test_en low low high high low low low low high
+ strobe leak_en busy vdd 0 seq_bridge

* busy as a voltage for the measurements
abusy [busy] [busy_a] busy_out
.model busy_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=300p t_fall=300p)

.control
set num_threads=1
save vdd strobe leak_en busy_a pre_out sh_out

* steps held to 100 ns, as in the chain bench, so that the pulse peaks are sampled finely
tran 10u 10.4m 0 100n

* the baseline must hold still until leak_en rises, or the operating point did not settle
let pre_late = -1
meas tran pre_late find v(pre_out) at=3.39m
let drift = abs(pre_late - v(pre_out)[0])
if pre_late < 0 or drift > 2m
  echo "leak_on: pre_out moved $&drift V before leak_en rose, the operating point did not settle"
  quit 1
end
.endc
.include $ROOT/benches/measure/leak_on.ctl
.end
