`timescale 1ns / 1ps

// pulses of one polarity in a sampled waveform
module pulse_finder #(
    parameter real POLARITY = 1.0
);

  real baseline = 0.0;
  real rise_level = 1.0;
  real fall_level = 0.5;
  bit  tracking = 1'b0;
  real top;
  real top_time;
  real peaks[$];
  real times[$];

  task automatic start(input real level, input real threshold);
    baseline = level;
    rise_level = threshold;
    fall_level = threshold / 2.0;
    tracking = 1'b0;
    peaks.delete();
    times.delete();
  endtask

  task automatic sample(input real now, input real value);
    real height;
    height = POLARITY * (value - baseline);
    if (!tracking && height > rise_level) begin
      tracking = 1'b1;
      top = height;
      top_time = now;
    end else if (tracking && height > top) begin
      top = height;
      top_time = now;
    end else if (tracking && height < fall_level) begin
      tracking = 1'b0;
      peaks.push_back(top);
      times.push_back(top_time);
    end
  endtask

  // height of a pulse above the level that the waveform had just before it
  function automatic real above(input int index, input real level);
    return peaks[index] - POLARITY * (level - baseline);
  endfunction

endmodule

module sequencer_model_tb;

  localparam int Settle = 32768;
  localparam int Unit = 1024;
  localparam real ClockNs = 100.0;

  // peak time after the strobe edge and allowed error of edge times
  localparam real PeakEarlyNs = 900.0;
  localparam real PeakLateNs = 1100.0;
  localparam real EdgeErrorNs = 20.0;

  // The Rf Cf decay of the preamplifier (about 16 us against 0.94 us of shaping) can only take
  // a few percent off the ideal CR-RC peak, so the window is 0.90 to 1.00 of it. A factor of two
  // or a wrong sign falls far outside. Pulses must agree within the 1% of the shaper_inl row.
  localparam real Low = 0.90;
  localparam real High = 1.00;
  localparam real Match = 0.01;
  localparam real BaselineWindow = 10.0e-3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] burst_count = 4'd0;
  logic [3:0] burst_gap = 4'd0;
  logic       leak_on = 1'b0;
  wire        strobe;
  wire        leak_en;
  wire        busy;
  real        tp_step = 0.2;
  real        pre_out;
  real        sh_out;

  test_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .burst_count(burst_count),
      .burst_gap(burst_gap),
      .leak_on(leak_on),
      .strobe(strobe),
      .leak_en(leak_en),
      .busy(busy)
  );

  // default parameters, the design values at tt
  channel_model channel (
      .strobe(strobe),
      .leak_en(leak_en),
      .tp_step(tp_step),
      .i_in(0.0),
      .pre_out(pre_out),
      .sh_out(sh_out)
  );

  pulse_finder #(.POLARITY(1.0)) rising ();
  pulse_finder #(.POLARITY(-1.0)) falling ();

  always #(ClockNs / 2.0) clk = ~clk;

  int cycle = 0;
  int passed = 0;
  int failures = 0;
  bit finished = 1'b0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failures++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // peak of a CR-RC pulse for the test charge of tp_step, before the ballistic deficit
  function automatic real ideal_peak(input real step);
    return channel.CINJ * step / channel.CF * magnitude(channel.SHAPER_GAIN) / $exp(1.0);
  endfunction

  // sh_out sampled halfway between model steps, away from its updates
  bit watching = 1'b0;

  initial begin
    #(channel.STEP_NS / 2.0);
    forever begin
      if (watching) begin
        rising.sample($realtime, sh_out);
        falling.sample($realtime, sh_out);
      end
      #(channel.STEP_NS);
    end
  end

  // cycle count, strobe and busy log, busy held over the settling waits
  int strobe_cycles[$];
  real strobe_times[$];
  real rise_levels[$];
  real fall_levels[$];
  real pre_at_strobe[$];
  real pre_at_release = 0.0;
  int busy_rise[$];
  int busy_fall[$];
  bit hold_busy = 1'b0;
  int busy_misses = 0;
  logic strobe_was = 1'b0;
  logic busy_was = 1'b0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(posedge strobe) begin
    strobe_times.push_back($realtime);
    rise_levels.push_back(sh_out);
    pre_at_strobe.push_back(pre_out);
  end

  always @(negedge busy) pre_at_release = pre_out;

  always @(negedge strobe) fall_levels.push_back(sh_out);

  always @(negedge clk) begin
    if (strobe === 1'b1 && strobe_was !== 1'b1) strobe_cycles.push_back(cycle);
    if (busy === 1'b1 && busy_was !== 1'b1) busy_rise.push_back(cycle);
    if (busy !== 1'b1 && busy_was === 1'b1) busy_fall.push_back(cycle);
    if (hold_busy && busy !== 1'b1) busy_misses++;
    strobe_was = strobe;
    busy_was = busy;
  end

  task automatic clear_log();
    strobe_cycles.delete();
    strobe_times.delete();
    rise_levels.delete();
    fall_levels.delete();
    pre_at_strobe.delete();
    busy_rise.delete();
    busy_fall.delete();
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  // busy must stay high for this many cycles
  task automatic hold_busy_for(input int count, input string what);
    busy_misses = 0;
    hold_busy = 1'b1;
    wait_cycles(count);
    hold_busy = 1'b0;
    check(busy_misses == 0, $sformatf("%s: busy low on %0d cycles", what, busy_misses));
  endtask

  task automatic wait_for_leak(input logic level, output int at);
    at = -1;
    for (int i = 0; i < 10 && at < 0; i++) begin
      wait_cycles(1);
      if (leak_en === level) at = cycle;
    end
  endtask

  // reset asserted and released away from the clock edge
  task automatic apply_reset();
    #23 rst_n = 1'b0;
    #1;
    check(strobe === 1'b0 && leak_en === 1'b0 && busy === 1'b1,
          $sformatf("outputs in their reset state (strobe %b, leak_en %b, busy %b)", strobe, leak_en, busy));
    wait_cycles(3);
    #17 rst_n = 1'b1;
  endtask

  task automatic set_burst(input int count, input int gap, input real step, input bit leak);
    burst_count = 4'(count);
    burst_gap = 4'(gap);
    tp_step = step;
    leak_on = leak;
  endtask

  // both finders restarted on the present sh_out level
  task automatic start_finders(input real step);
    rising.start(sh_out, 0.3 * ideal_peak(step));
    falling.start(sh_out, 0.3 * ideal_peak(step));
    watching = 1'b1;
  endtask

  // count, spacing, timing and amplitude of the pulses against the strobes
  real positive[$];
  real negative[$];
  real amplitude_low;
  real amplitude_high;

  task automatic check_pulses(input int count, input int gap, input real step, input string name);
    real period = (gap + 1) * Unit * ClockNs;
    real expected = ideal_peak(step);

    check(strobe_times.size() == count,
          $sformatf("%s: %0d strobes, expected %0d", name, strobe_times.size(), count));
    check(rising.peaks.size() == count,
          $sformatf("%s: %0d positive pulses, expected %0d", name, rising.peaks.size(), count));
    check(falling.peaks.size() == count,
          $sformatf("%s: %0d negative pulses, expected %0d", name, falling.peaks.size(), count));

    // each pulse from the sh_out level at its strobe edge, because it rides on the tail of the one before
    positive.delete();
    negative.delete();
    for (int i = 0; i < rising.peaks.size() && i < rise_levels.size(); i++)
      positive.push_back(rising.above(i, rise_levels[i]));
    for (int i = 0; i < falling.peaks.size() && i < fall_levels.size(); i++)
      negative.push_back(falling.above(i, fall_levels[i]));

    amplitude_low = 0.0;
    amplitude_high = 0.0;
    if (positive.size() == 0) return;
    amplitude_low = positive[0];
    amplitude_high = positive[0];

    for (int i = 0; i < positive.size(); i++) begin
      if (positive[i] < amplitude_low) amplitude_low = positive[i];
      if (positive[i] > amplitude_high) amplitude_high = positive[i];
      check(positive[i] >= Low * expected && positive[i] <= High * expected,
            $sformatf("%s: pulse %0d of %.2f mV, window %.2f to %.2f mV", name, i,
                      1.0e3 * positive[i], 1.0e3 * Low * expected, 1.0e3 * High * expected));
      check(magnitude(positive[i] - positive[0]) <= Match * positive[0],
            $sformatf("%s: pulse %0d of %.3f mV against %.3f mV for the first", name, i,
                      1.0e3 * positive[i], 1.0e3 * positive[0]));
      if (i < strobe_times.size())
        check(rising.times[i] - strobe_times[i] >= PeakEarlyNs &&
                  rising.times[i] - strobe_times[i] <= PeakLateNs,
              $sformatf("%s: pulse %0d peaks %.0f ns after its strobe", name, i,
                        rising.times[i] - strobe_times[i]));
      if (i > 0)
        check(magnitude(rising.times[i] - rising.times[i-1] - period) <= EdgeErrorNs,
              $sformatf("%s: pulses %0d and %0d %.0f ns apart, expected %.0f ns", name, i - 1, i,
                        rising.times[i] - rising.times[i-1], period));
      if (i < negative.size()) begin
        check(magnitude(falling.times[i] - rising.times[i] - period / 2.0) <= EdgeErrorNs,
              $sformatf("%s: negative pulse %0d %.0f ns after the positive, expected %.0f ns", name,
                        i, falling.times[i] - rising.times[i], period / 2.0));
        check(magnitude(negative[i] - positive[i]) <= Match * positive[i],
              $sformatf("%s: negative pulse %0d of %.3f mV against %.3f mV", name, i,
                        1.0e3 * negative[i], 1.0e3 * positive[i]));
      end
    end

    $display("%s: %0d pulses of %.3f to %.3f mV, ideal %.3f mV", name, positive.size(),
             1.0e3 * amplitude_low, 1.0e3 * amplitude_high, 1.0e3 * expected);
  endtask

  // busy held and pre_out back within 10 mV when a wait of 2^15 clk ends
  real pre_base;
  real pre_far;

  task automatic check_settling(input string what);
    pre_far = pre_out;
    busy_misses = 0;
    hold_busy = 1'b1;
    for (int i = 0; i < Settle - 4; i++) begin
      wait_cycles(1);
      if (magnitude(pre_out - pre_base) > magnitude(pre_far - pre_base)) pre_far = pre_out;
    end
    hold_busy = 1'b0;
    check(busy_misses == 0, $sformatf("busy high %s (low on %0d cycles)", what, busy_misses));
    check(magnitude(pre_far - pre_base) > BaselineWindow,
          $sformatf("pre_out moves %s (at most %.1f mV)", what, 1.0e3 * (pre_far - pre_base)));
    check(magnitude(pre_out - pre_base) < BaselineWindow,
          $sformatf("pre_out %.2f mV from its baseline at the end of the wait %s", 1.0e3 * (pre_out - pre_base),
                    what));
  endtask

  // one burst without leak_on from a clean rising edge of test_en
  task automatic run_burst(input int count, input int gap, input real step, input string name);
    int edge_cycle;
    test_en = 1'b0;
    set_burst(count, gap, step, 1'b0);
    wait_cycles(20);
    clear_log();
    start_finders(step);
    test_en = 1'b1;
    edge_cycle = cycle;
    wait_cycles(count * (gap + 1) * Unit + 100);
    watching = 1'b0;
    check_pulses(count, gap, step, name);
    if (count == 0)
      check(busy_rise.size() == 0, $sformatf("%s: busy stays low", name));
    else
      check(busy_rise.size() == 1 && busy_fall.size() == 1 && busy_rise[0] - edge_cycle <= 6 &&
                busy_fall[0] > strobe_cycles[$],
            $sformatf("%s: busy from the edge to the end of the burst", name));
    test_en = 1'b0;
  endtask

  // synthetic sh_out: CR-RC pulses of known peak and start, sampled like the model
  function automatic real crrc(input real now, input real start, input real peak);
    real tau = channel.TAU_INT * 1.0e9;
    real x = (now - start) / tau;
    return (x <= 0.0) ? 0.0 : peak * x * $exp(1.0 - x);
  endfunction

  task automatic check_finder(input real first, input real second, input string name);
    real base = 0.9;
    real tau = channel.TAU_INT * 1.0e9;
    real value;
    rising.start(base, 0.3 * 30.0e-3);
    falling.start(base, 0.3 * 30.0e-3);

    // positive, negative with a small positive overshoot, then positive on a 2 mV pedestal
    for (real now = 0.0; now < 60000.0; now += channel.STEP_NS) begin
      value = base + crrc(now, 1000.0, first) - crrc(now, 20000.0, 40.0e-3) +
              crrc(now, 30000.0, 3.0e-3) + ((now > 35000.0) ? 2.0e-3 : 0.0) + crrc(now, 40000.0, second);
      rising.sample(now, value);
      falling.sample(now, value);
    end

    check(rising.peaks.size() == 2,
          $sformatf("%s: finder sees %0d positive pulses, expected 2", name, rising.peaks.size()));
    check(falling.peaks.size() == 1,
          $sformatf("%s: finder sees %0d negative pulses, expected 1", name, falling.peaks.size()));
    if (rising.peaks.size() == 2) begin
      check(magnitude(rising.above(0, base) - first) < 1.0e-3 * first &&
                magnitude(rising.above(1, base + 2.0e-3) - second) < 1.0e-3 * second,
            $sformatf("%s: finder heights %.4f and %.4f mV", name, 1.0e3 * rising.above(0, base),
                      1.0e3 * rising.above(1, base + 2.0e-3)));
      check(magnitude(rising.times[0] - 1000.0 - tau) <= channel.STEP_NS &&
                magnitude(rising.times[1] - 40000.0 - tau) <= channel.STEP_NS,
            $sformatf("%s: finder peak times %.1f and %.1f ns", name, rising.times[0],
                      rising.times[1]));
    end
    if (falling.peaks.size() == 1)
      check(magnitude(falling.above(0, base) - 40.0e-3) < 1.0e-3 * 40.0e-3 &&
                magnitude(falling.times[0] - 20000.0 - tau) <= channel.STEP_NS,
            $sformatf("%s: finder negative peak %.4f mV at %.1f ns", name,
                      1.0e3 * falling.above(0, base), falling.times[0]));
  endtask

  real reference;
  real ratio;
  int  reset_cycle;
  int  leak_cycle;

  initial begin
    check_finder(30.0e-3, 15.0e-3, "larger pulse first");
    check_finder(15.0e-3, 30.0e-3, "smaller pulse first");

    // post-reset wait
    apply_reset();
    reset_cycle = cycle;
    clear_log();
    hold_busy_for(Settle - 2, "post-reset wait");
    wait_cycles(10);
    check(busy === 1'b0 && busy_fall.size() == 1 && busy_fall[0] - reset_cycle >= Settle - 1 &&
              busy_fall[0] - reset_cycle <= Settle + 4,
          "busy falls 2^15 clk after reset");
    pre_base = pre_out;
    check(magnitude(pre_out - channel.PRE_BASE) < BaselineWindow &&
              magnitude(sh_out - channel.SH_BASE) < BaselineWindow,
          $sformatf("channel at rest (pre_out %.4f V, sh_out %.4f V)", pre_out, sh_out));

    // every burst_count at burst_gap 0
    reference = 0.0;
    for (int count = 0; count < 16; count++) begin
      run_burst(count, 0, 0.2, $sformatf("burst_count %0d", count));
      if (count == 1) reference = amplitude_low;
    end

    // longer strobe periods
    run_burst(3, 1, 0.2, "burst_gap 1");
    run_burst(3, 5, 0.2, "burst_gap 5");
    run_burst(2, 15, 0.2, "burst_gap 15");

    // amplitude against tp_step
    run_burst(2, 0, 0.1, "tp_step 0.1 V");
    ratio = amplitude_low / reference;
    check(magnitude(ratio - 0.5) <= Match * 0.5,
          $sformatf("tp_step 0.1 V gives %.4f of the amplitude at 0.2 V", ratio));
    run_burst(2, 0, 0.4, "tp_step 0.4 V");
    ratio = amplitude_high / reference;
    check(magnitude(ratio - 2.0) <= Match * 2.0,
          $sformatf("tp_step 0.4 V gives %.4f of the amplitude at 0.2 V", ratio));

    // leak_on: leak_en at the edge, then the settling wait
    set_burst(3, 0, 0.2, 1'b1);
    wait_cycles(20);
    clear_log();
    test_en = 1'b1;
    wait_for_leak(1'b1, leak_cycle);
    check(leak_cycle >= 0, "leak_en rises at the edge of test_en");
    check_settling("after leak_en rises");
    check(strobe_cycles.size() == 0, "no strobe during the wait after leak_en rises");

    // the burst on the settled baseline
    start_finders(0.2);
    wait_cycles(3 * Unit + 100);
    watching = 1'b0;
    check(strobe_cycles.size() > 0 && leak_cycle >= 0 && strobe_cycles[0] - leak_cycle >= Settle - 1 &&
              strobe_cycles[0] - leak_cycle <= Settle + 3,
          "first strobe 2^15 clk after leak_en rises");
    check(pre_at_strobe.size() > 0 && magnitude(pre_at_strobe[0] - pre_base) < BaselineWindow,
          "pre_out within 10 mV of its baseline at the first strobe after leak_en rises");
    check_pulses(3, 0, 0.2, "leak_on burst");
    check(magnitude(amplitude_low - reference) <= Match * reference &&
              magnitude(amplitude_high - reference) <= Match * reference,
          $sformatf("leak_on burst of %.3f to %.3f mV against %.3f mV without", 1.0e3 * amplitude_low,
                    1.0e3 * amplitude_high, 1.0e3 * reference));
    check(leak_en === 1'b1, "leak_en stays high after the burst");

    // test_en falls: leak_en falls and busy is held again
    clear_log();
    test_en = 1'b0;
    wait_for_leak(1'b0, leak_cycle);
    check(leak_cycle >= 0, "leak_en falls with test_en");
    check_settling("after leak_en falls");
    wait_cycles(10);
    check(busy === 1'b0 && busy_fall.size() == 1 && leak_cycle >= 0 &&
              busy_fall[0] - leak_cycle >= Settle - 1 && busy_fall[0] - leak_cycle <= Settle + 4,
          "busy falls 2^15 clk after leak_en falls");
    check(busy_fall.size() == 1 && magnitude(pre_at_release - pre_base) < BaselineWindow,
          $sformatf("pre_out %.2f mV from its baseline when busy falls after leak_en falls",
                    1.0e3 * (pre_at_release - pre_base)));

    // reset in the middle of a burst with leak_on, test_en held high
    set_burst(4, 0, 0.2, 1'b1);
    wait_cycles(20);
    clear_log();
    test_en = 1'b1;
    wait_cycles(Settle + Unit + Unit / 4);
    check(strobe === 1'b1 && leak_en === 1'b1 && strobe_times.size() == 2,
          "second strobe high before the reset");
    clear_log();
    apply_reset();
    reset_cycle = cycle;
    check_settling("after a reset in a burst");

    // test_en still high, so nothing may fire
    start_finders(0.2);
    wait_cycles(3 * Unit);
    watching = 1'b0;
    check(busy === 1'b0 && busy_fall.size() == 1 && busy_fall[0] - reset_cycle >= Settle - 1 &&
              busy_fall[0] - reset_cycle <= Settle + 4,
          "busy falls 2^15 clk after the reset in a burst");
    check(busy_fall.size() == 1 && magnitude(pre_at_release - pre_base) < BaselineWindow,
          $sformatf("pre_out %.2f mV from its baseline when busy falls after the reset",
                    1.0e3 * (pre_at_release - pre_base)));
    check(strobe_cycles.size() == 0 && rising.peaks.size() == 0,
          $sformatf("no strobe after the reset and no pulse after its wait (%0d strobes, %0d pulses)",
                    strobe_cycles.size(), rising.peaks.size()));
    check(leak_en === 1'b0, "leak_en stays low after the reset");

    // a new rising edge fires again
    run_burst(2, 0, 0.2, "burst after the reset");

    finished = 1'b1;
    $finish;
  end

  initial begin
    #100ms;
    $display("FAIL at cycle %0d: the bench did not end within 100 ms", cycle);
    $finish;
  end

  // the count is printed last, and only after a complete run
  final begin
    $display("%0d checks passed, %0d failed", passed, failures);
    if (finished) $display("failures = %0d", failures);
  end

endmodule
