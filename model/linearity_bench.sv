`timescale 1ns / 1ps

module linearity_bench;

  `include "bench_parameters.svh"

  localparam real StartNs = 20000.0;
  localparam real Dt = STEP_NS * 1.0e-9;

  // single charges from 0.5 to 30 fC
  localparam integer Charges = 12;

  function automatic real charge_of(input integer index);
    case (index)
      0: return 0.5;
      1: return 1.0;
      2: return 2.0;
      3: return 4.0;
      4: return 6.0;
      5: return 8.0;
      6: return 12.0;
      7: return 16.0;
      8: return 20.0;
      9: return 24.0;
      10: return 27.0;
      default: return 30.0;
    endcase
  endfunction

  genvar point;
  generate
    for (point = 0; point < Charges; point++) begin : single
      real i_in = 0.0;
      real pre_out;
      real sh_out;
      real top = -1.0;

      channel_model #(`FITTED_PARAMETERS) channel (
          .strobe(1'b0), .leak_en(1'b0), .tp_step(0.0), .i_in(i_in),
          .pre_out(pre_out), .sh_out(sh_out)
      );

      initial begin
        #(StartNs - STEP_NS / 2.0);
        i_in = charge_of(point) * 1.0e-15 / Dt;
        #(STEP_NS);
        i_in = 0.0;
        #(30000.0);
        $display("linearity charge_fc %.6g amplitude_v %.9g", charge_of(point), top);
      end

      always #(STEP_NS) if ($realtime > StartNs && sh_out - SH_BASE > top) top = sh_out - SH_BASE;
    end
  endgenerate

  // leakage steps from 0 to 0.5, 1, 1.5, 2 and 2.5 nA with a 1 us edge
  localparam integer Leaks = 5;

  generate
    for (point = 0; point < Leaks; point++) begin : leak
      real i_in = 0.0;
      real pre_out;
      real sh_out;
      real low = 10.0;
      real high = -10.0;
      real at_1ms;
      real level;
      real settled_ns = -1.0;
      integer edge_step;

      channel_model #(`FITTED_PARAMETERS) channel (
          .strobe(1'b0), .leak_en(1'b0), .tp_step(0.0), .i_in(i_in),
          .pre_out(pre_out), .sh_out(sh_out)
      );

      initial begin
        level = 0.5e-9 * (point + 1);
        #(StartNs);
        for (edge_step = 1; edge_step <= 100; edge_step++) begin
          i_in = level * edge_step / 100.0;
          #10.0;
        end
        #(1.0e6 - 1000.0);
        at_1ms = pre_out - PRE_BASE;
        #(2.0e6);
        $display("leakage na %.3g shift_1ms_mv %.6g low_mv %.6g high_mv %.6g settled_us %.6g", level * 1e9,
                 at_1ms * 1e3, low * 1e3, high * 1e3, settled_ns / 1e3);
      end

      // last time the baseline was more than 1 mV away, from the step on
      always #(STEP_NS) begin
        if ($realtime > StartNs) begin
          if (pre_out - PRE_BASE < low) low = pre_out - PRE_BASE;
          if (pre_out - PRE_BASE > high) high = pre_out - PRE_BASE;
          if (pre_out - PRE_BASE > 1.0e-3 || pre_out - PRE_BASE < -1.0e-3) settled_ns = $realtime - StartNs;
        end
      end
    end
  endgenerate

  // 100 fC overload: recovery of pre_out and sh_out to within 1 mV
  real overload_in = 0.0;
  real overload_pre;
  real overload_sh;
  real overload_low = 10.0;
  real overload_high = -10.0;
  real pre_recovered_ns = -1.0;
  real sh_recovered_ns = -1.0;

  channel_model #(`FITTED_PARAMETERS) overload (
      .strobe(1'b0), .leak_en(1'b0), .tp_step(0.0), .i_in(overload_in),
      .pre_out(overload_pre), .sh_out(overload_sh)
  );

  initial begin
    #(StartNs - STEP_NS / 2.0);
    overload_in = 100.0e-15 / Dt;
    #(STEP_NS);
    overload_in = 0.0;
  end

  always #(STEP_NS) begin
    if ($realtime > StartNs) begin
      if (overload_pre - PRE_BASE < overload_low) overload_low = overload_pre - PRE_BASE;
      if (overload_sh - SH_BASE > overload_high) overload_high = overload_sh - SH_BASE;
      if (overload_pre - PRE_BASE > 1.0e-3 || overload_pre - PRE_BASE < -1.0e-3)
        pre_recovered_ns = $realtime - StartNs;
      if (overload_sh - SH_BASE > 1.0e-3 || overload_sh - SH_BASE < -1.0e-3)
        sh_recovered_ns = $realtime - StartNs;
    end
  end

  // 4 fC at 50 kHz: fifty pulses, amplitude and baseline of the last against the first
  real train_in = 0.0;
  real train_pre;
  real train_sh;
  real train_first = -1.0;
  real train_top = -1.0;
  real train_last = -1.0;
  real train_base_last = 0.0;
  integer pulse;

  channel_model #(`FITTED_PARAMETERS) train (
      .strobe(1'b0), .leak_en(1'b0), .tp_step(0.0), .i_in(train_in),
      .pre_out(train_pre), .sh_out(train_sh)
  );

  initial begin
    #(StartNs - STEP_NS / 2.0);
    for (pulse = 0; pulse < 50; pulse++) begin
      train_base_last = train_sh - SH_BASE;
      train_top = -1.0;
      train_in = 4.0e-15 / Dt;
      #(STEP_NS);
      train_in = 0.0;
      #(20000.0 - STEP_NS);
      if (pulse == 0) train_first = train_top;
      train_last = train_top;
    end
  end

  always #(STEP_NS) if ($realtime > StartNs && train_sh - SH_BASE > train_top) train_top = train_sh - SH_BASE;

  initial begin
    #(StartNs + 3.1e6);
    $display("overload low_mv %.6g sh_high_mv %.6g pre_recovery_us %.6g sh_recovery_us %.6g",
             overload_low * 1e3, overload_high * 1e3, pre_recovered_ns / 1e3, sh_recovered_ns / 1e3);
    $display("train first_mv %.6g last_mv %.6g base_before_last_mv %.6g", train_first * 1e3,
             train_last * 1e3, train_base_last * 1e3);
    $finish;
  end

endmodule
