whole channel with the test sequencer, a burst of three 4 fC strobes at burst_gap 0
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/spice/seq_bridge.spice

* 10 MHz clock
vclock_control clock_control 0 0
aclock clock_control clk clock_10m
.model clock_10m d_osc(cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p)

* test_en rises inside the post-reset wait, so the burst starts when the wait ends (about 3.28 ms)
vrst rst_a 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_en_a 0 pwl(0 0 5u 0 5.001u {vdd})
acontrol [rst_a test_en_a] [rst_n test_en] pin_in
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* breakpoints across the third pulse, whose strobe rises near 3.4827 ms
.param grid_from=3.482m grid_step=2n
vgrid grid 0 pulse(0 1m {grid_from} {grid_step} {grid_step} {grid_step} {4 * grid_step})

* burst_count 3, burst_gap 0, leak_on 0
ahigh high tie_high
alow low tie_low
.model tie_high d_pullup(load=1f)
.model tie_low d_pulldown(load=1f)

xsequencer clk rst_n test_en low low high high low low low low low
+ strobe leak_en busy vdd 0 seq_bridge

.control
set num_threads=1
save vdd strobe pre_out sh_out

* Steps are held to 100 ns, because the default tolerances take 250 ns steps across a pulse
* and put its peak 35 ns late, and a tighter reltol is no way out: every rejected step rewinds
* time under d_cosim, which Icarus refuses with a time reversal error. Across the third pulse
* the corners of vgrid, one every 2 ns, cut the steps further, as 100 ns still puts the peak
* about 2 ns late.
tran 10u 3.489m 0 100n

* the baseline must hold still until the burst, or the operating point did not settle
let pre_late = -1
meas tran pre_late find v(pre_out) at=3.2m
let drift = abs(pre_late - v(pre_out)[0])
if pre_late < 0 or drift > 2m
  echo "chain: pre_out moved $&drift V before the burst, the operating point did not settle"
  quit 1
end
.endc
.include $ROOT/benches/measure/chain.ctl
.end
