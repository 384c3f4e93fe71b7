`timescale 1ns / 1ps

module model_bench;

  `include "bench_parameters.svh"

  // charge of the transistor run, then the linearity points
  parameter real CHARGE_FC = 4.0;
  localparam integer Points = 10;

  function automatic real charge_of(input integer index);
    case (index)
      0: return CHARGE_FC;
      1: return 0.5;
      default: return index - 1.0;
    endcase
  endfunction

  localparam real ChargeTimeNs = 10000.0;
  localparam real EndNs = 40000.0;

  genvar point;
  generate
    for (point = 0; point < Points; point++) begin : run
      real i_in = 0.0;
      real pre_out;
      real sh_out;
      real top = -1.0;

      channel_model #(`FITTED_PARAMETERS) channel (
          .strobe(1'b0), .leak_en(1'b0), .tp_step(0.0), .i_in(i_in),
          .pre_out(pre_out), .sh_out(sh_out)
      );

      // the charge lands within the one model step at ChargeTimeNs
      initial begin
        #(ChargeTimeNs - STEP_NS / 2.0);
        i_in = charge_of(point) * 1.0e-15 / (STEP_NS * 1.0e-9);
        #(STEP_NS);
        i_in = 0.0;
      end

      always #(STEP_NS) begin
        if ($realtime > ChargeTimeNs && sh_out - SH_BASE > top) top = sh_out - SH_BASE;
      end

      initial begin
        #(EndNs);
        $display("model_peak point %0d charge_fc %.6g amplitude_v %.9g", point, charge_of(point), top);
      end
    end
  endgenerate

  initial begin
    #(EndNs + 1.0);
    $finish;
  end

endmodule
