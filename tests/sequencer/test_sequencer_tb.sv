`timescale 1ns / 1ps

module test_sequencer_tb;

  localparam int Settle = 32768;
  localparam int Unit = 1024;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] burst_count = 4'd0;
  logic [3:0] burst_gap = 4'd0;
  logic       leak_on = 1'b0;
  wire        strobe;
  wire        leak_en;
  wire        busy;

  test_sequencer dut (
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

  always #50 clk = ~clk;

  int cycle = 0;
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // cycle count and output log, sampled between clock edges
  int strobe_rise[$];
  int strobe_fall[$];
  int leak_rise[$];
  int leak_fall[$];
  int busy_rise[$];
  int busy_fall[$];
  int unknown_cycles = 0;
  int gated_misses = 0;
  bit reset_seen = 1'b0;
  logic strobe_was = 1'b0;
  logic leak_was = 1'b0;
  logic busy_was = 1'b0;
  logic sync_was = 1'b1;
  int early_reads = 0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    if (reset_seen) begin
      // Icarus 13 misreads $isunknown of a concatenation inside if, so the parity is tested
      if ((^{strobe, leak_en, busy}) === 1'bx) begin
        unknown_cycles++;
        if (unknown_cycles <= 5) $display("unknown output at cycle %0d: %b%b%b", cycle, strobe, leak_en, busy);
      end
      // the outputs answer test_en_sync one clk after it falls, and never the first stage
      if (!dut.test_en_sync && !sync_was && (strobe || leak_en)) gated_misses++;
      // an output that falls on the same edge as test_en_sync was decided from test_en_meta
      if (sync_was && !dut.test_en_sync && ((leak_was && !leak_en) || (strobe_was && !strobe)))
        early_reads++;
      if (strobe && !strobe_was) strobe_rise.push_back(cycle);
      if (!strobe && strobe_was) strobe_fall.push_back(cycle);
      if (leak_en && !leak_was) leak_rise.push_back(cycle);
      if (!leak_en && leak_was) leak_fall.push_back(cycle);
      if (busy && !busy_was) busy_rise.push_back(cycle);
      if (!busy && busy_was) busy_fall.push_back(cycle);
      strobe_was = strobe;
      leak_was = leak_en;
      busy_was = busy;
      sync_was = dut.test_en_sync;
    end
  end

  task automatic clear_log();
    strobe_rise.delete();
    strobe_fall.delete();
    leak_rise.delete();
    leak_fall.delete();
    busy_rise.delete();
    busy_fall.delete();
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  // reset is asserted and released away from the clock edge
  task automatic apply_reset();
    #23 rst_n = 1'b0;
    wait_cycles(3);
    #17 rst_n = 1'b1;
  endtask

  task automatic set_burst(input int count, input int gap, input bit leak);
    burst_count = 4'(count);
    burst_gap = 4'(gap);
    leak_on = leak;
  endtask

  // test_en low, new settings, then a clean rising edge with an empty log
  task automatic raise_test_en(input int count, input int gap, input bit leak);
    test_en = 1'b0;
    set_burst(count, gap, leak);
    wait_cycles(20);
    clear_log();
    test_en = 1'b1;
  endtask

  // strobe rises every period and stays high for half of it
  task automatic check_train(input int count, input int gap, input string name);
    int period = (gap + 1) * Unit;
    check(strobe_rise.size() == count, $sformatf("%s: %0d strobes, expected %0d", name,
                                                 strobe_rise.size(), count));
    check(strobe_fall.size() == count, $sformatf("%s: %0d strobe falls, expected %0d", name,
                                                 strobe_fall.size(), count));
    for (int i = 0; i < strobe_rise.size() && i < strobe_fall.size(); i++) begin
      check(strobe_fall[i] - strobe_rise[i] == period / 2,
            $sformatf("%s: strobe %0d high for %0d cycles, expected %0d", name, i,
                      strobe_fall[i] - strobe_rise[i], period / 2));
      if (i > 0)
        check(strobe_rise[i] - strobe_rise[i-1] == period,
              $sformatf("%s: strobe period %0d cycles, expected %0d", name,
                        strobe_rise[i] - strobe_rise[i-1], period));
    end
  endtask

  int edge_cycle;
  int reset_cycle;

  initial begin
    apply_reset();
    reset_cycle = cycle;

    // post-reset wait, with a test_en edge held until it ends
    clear_log();
    wait_cycles(1000);
    check(busy === 1'b1, "busy high during the post-reset wait");
    set_burst(2, 1, 1'b0);
    test_en = 1'b1;
    wait_cycles(10);
    set_burst(7, 5, 1'b1);
    wait_cycles(Settle - 1000 - 20);
    check(strobe_rise.size() == 0, "no strobe before the post-reset wait ends");
    check(busy_fall.size() == 0, "busy high through the post-reset wait");
    wait_cycles(2 * 2 * Unit + 100);
    check(strobe_rise.size() > 0 && strobe_rise[0] - reset_cycle >= Settle &&
              strobe_rise[0] - reset_cycle <= Settle + 4,
          "held burst starts when the post-reset wait ends");
    check_train(2, 1, "held burst with the settings of its edge");
    check(leak_rise.size() == 0, "held burst keeps leak_on of its edge");
    check(busy_fall.size() == 1 && busy_fall[0] >= strobe_rise[$] + 2 * Unit &&
              busy_fall[0] <= strobe_rise[$] + 2 * Unit + 2,
          "busy high from reset to the end of the held burst");

    // burst of three at burst_gap 0
    raise_test_en(3, 0, 1'b0);
    edge_cycle = cycle;
    wait_cycles(3 * Unit + 50);
    check_train(3, 0, "burst_gap 0");
    check(strobe_rise.size() > 0 && strobe_rise[0] - edge_cycle <= 6,
          "first strobe follows the test_en edge without leak_on");
    check(busy_rise.size() == 1 && strobe_rise.size() > 0 && busy_rise[0] < strobe_rise[0],
          "busy rises before the first strobe");
    check(busy_fall.size() == 1 && busy_fall[0] >= strobe_fall[$] + Unit / 2,
          "busy falls after the last strobe period");
    check(leak_rise.size() == 0, "no leak_en without leak_on");

    // burst of four at burst_gap 3
    raise_test_en(4, 3, 1'b0);
    wait_cycles(4 * 4 * Unit + 50);
    check_train(4, 3, "burst_gap 3");
    check(busy_fall.size() == 1 && busy_fall[0] >= strobe_rise[$] + 4 * Unit,
          "busy covers the last period at burst_gap 3");

    // test_en falling aborts a burst
    raise_test_en(5, 0, 1'b0);
    wait_cycles(Unit + 100);
    test_en = 1'b0;
    edge_cycle = cycle;
    wait_cycles(6 * Unit);
    check(strobe_rise.size() == 2, "test_en low stops the burst");
    check(strobe_fall.size() == 2 && strobe_fall[1] - edge_cycle <= 4,
          "strobe falls with the synchronised test_en");
    check(busy_fall.size() == 1 && busy_fall[0] - edge_cycle <= 4,
          "busy falls at once when no leakage was on");

    // leak_on: leak_en at the edge, strobes after the settling wait
    set_burst(2, 0, 1'b1);
    clear_log();
    test_en = 1'b1;
    edge_cycle = cycle;
    wait_cycles(Settle + 2 * Unit + 100);
    check(leak_rise.size() == 1 && leak_rise[0] - edge_cycle <= 6, "leak_en rises at the edge");
    check(strobe_rise.size() > 0 && leak_rise.size() > 0 &&
              strobe_rise[0] - leak_rise[0] >= Settle &&
              strobe_rise[0] - leak_rise[0] <= Settle + 2,
          "first strobe 2^15 clk after leak_en rises");
    check_train(2, 0, "leak_on burst");
    check(busy_rise.size() == 1 && leak_rise.size() > 0 && busy_rise[0] <= leak_rise[0],
          "busy rises with leak_en");
    check(busy_fall.size() == 1 && busy_fall[0] >= strobe_rise[$] + Unit,
          "busy stays high from leak_en to the end of the burst");
    wait_cycles(5000);
    check(leak_en === 1'b1 && busy === 1'b0, "leak_en stays high after the burst");

    // busy held 2^15 clk after leak_en falls, and an edge in that wait is held
    clear_log();
    test_en = 1'b0;
    wait_cycles(Settle / 2);
    check(leak_fall.size() == 1, "leak_en falls with test_en");
    set_burst(1, 0, 1'b0);
    test_en = 1'b1;
    wait_cycles(Settle / 2 + Unit + 100);
    check(busy_rise.size() == 1 && leak_fall.size() == 1 && busy_rise[0] <= leak_fall[0],
          "busy rises when leak_en falls");
    check(busy_fall.size() == 1 && leak_fall.size() > 0 && busy_fall[0] - leak_fall[0] >= Settle &&
              busy_fall[0] - leak_fall[0] <= Settle + 4 * Unit,
          "busy stays high 2^15 clk after leak_en falls");
    check(strobe_rise.size() == 1 && leak_fall.size() > 0 &&
              strobe_rise[0] - leak_fall[0] >= Settle &&
              strobe_rise[0] - leak_fall[0] <= Settle + 4,
          "edge during the recovery wait fires when it ends");

    // burst_count 0 fires nothing, with and without leak_on
    raise_test_en(0, 0, 1'b0);
    wait_cycles(2 * Unit);
    check(strobe_rise.size() == 0 && busy_rise.size() == 0, "burst_count 0 fires none");
    raise_test_en(0, 0, 1'b1);
    wait_cycles(Settle + 2 * Unit);
    check(strobe_rise.size() == 0, "burst_count 0 with leak_on fires none");
    check(leak_rise.size() == 1 && busy_fall.size() == 1 && busy_fall[0] - leak_rise[0] >= Settle,
          "burst_count 0 with leak_on still settles");
    test_en = 1'b0;
    wait_cycles(Settle + 20);

    // reset while test_en is high leaves the sequencer idle
    set_burst(0, 0, 1'b0);
    test_en = 1'b1;
    wait_cycles(20);
    set_burst(2, 0, 1'b0);
    clear_log();
    apply_reset();
    reset_cycle = cycle;
    wait_cycles(Settle + 3 * Unit);
    check(strobe_rise.size() == 0, "reset with test_en high fires no burst");
    check(busy === 1'b0, "idle after the post-reset wait");
    test_en = 1'b0;
    wait_cycles(20);
    test_en = 1'b1;
    wait_cycles(3 * Unit);
    check_train(2, 0, "burst after test_en is lowered and raised");

    // reset during a burst with leakage on
    test_en = 1'b0;
    set_burst(3, 0, 1'b1);
    wait_cycles(Settle + 20);
    test_en = 1'b1;
    wait_cycles(Settle + Unit);
    clear_log();
    apply_reset();
    reset_cycle = cycle;
    check(strobe === 1'b0 && leak_en === 1'b0 && busy === 1'b1, "reset clears strobe and leak_en");
    wait_cycles(Settle - 10);
    check(busy === 1'b1, "busy high through the wait after a reset");
    wait_cycles(20);
    check(busy === 1'b0 && busy_fall.size() == 1 && busy_fall[0] - reset_cycle >= Settle,
          "busy falls 2^15 clk after reset");
    check(strobe_rise.size() == 0 && leak_rise.size() == 0, "nothing fires after the aborting reset");

    check(unknown_cycles == 0, $sformatf("outputs known on every clock (%0d unknown)", unknown_cycles));
    check(gated_misses == 0,
          $sformatf("strobe and leak_en low from the clk after test_en_sync falls (%0d misses)", gated_misses));
    check(early_reads == 0,
          $sformatf("no output moves on the first synchroniser stage (%0d moves)", early_reads));

    if (failed != 0) $fatal(0);
    $finish;
  end

  // the summary is printed last, also after $fatal
  final begin
    $display("unknown_cycles = %0d", unknown_cycles);
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
