`timescale 1ns / 1ps

module channel_model #(
    parameter real STEP_NS = 5.0,

    // preamplifier and resistance circuit; the defaults here and below are the fit at tt
    // (model bench, 2026-12-23), except PRE_MAX, AID_DROP, CINJ and LEAK_EMULATOR, which are
    // design values that the fit does not reach
    parameter real RF = 69.2e6,
    parameter real CF = 0.2076e-12,
    parameter real LOOP_ZERO = 2.65e3,
    parameter real TAU_PRE = 36.2e-9,
    parameter real IREF = 0.943e-9,
    parameter real PRE_BASE = 0.695,
    parameter real PRE_MIN = 0.367,
    parameter real PRE_MAX = 1.20,
    parameter real AID_DROP = 0.30,

    // shaper
    parameter real SHAPER_GAIN = -5.55,
    parameter real TAU_DIFF = 0.979e-6,
    parameter real TAU_INT = 0.979e-6,
    parameter real SHAPER_DELAY = 22.5e-9,
    parameter real SH_BASE = 0.902,

    // injector
    parameter real CINJ = 20.0e-15,
    parameter real LEAK_EMULATOR = 2.0e-9
) (
    input  logic strobe,
    input  logic leak_en,
    input  real  tp_step,
    input  real  i_in,
    output real  pre_out,
    output real  sh_out
);

  localparam real Dt = STEP_NS * 1.0e-9;
  localparam integer DelaySteps = $rtoi(SHAPER_DELAY / Dt + 0.5);
  localparam integer DelayLength = (DelaySteps > 0) ? DelaySteps : 1;

  // weak-inversion pair: Rf = 2 n UT / iref
  localparam real NUT = RF * IREF / 2.0;

  // state
  real v_ideal;
  real pre_node;
  real m8_gate;
  real diff_state;
  real int_state;
  real delay_line [0:DelayLength-1];
  integer delay_index;
  logic strobe_last;
  logic started;

  // currents into the input node
  real i_m5, i_m6, i_m8, i_aid, i_emulator, i_test, i_total;
  real v_sense, x_shaper, y_diff;

  function automatic real pair_m5(input real v);
    return 2.0 * IREF / (1.0 + $exp((v - PRE_BASE) / NUT));
  endfunction

  localparam real AlphaPre = 1.0 - $exp(-Dt / TAU_PRE);
  localparam real AlphaDiff = 1.0 - $exp(-Dt / TAU_DIFF);
  localparam real AlphaInt = 1.0 - $exp(-Dt / TAU_INT);

  integer k;
  initial begin
    v_ideal     = PRE_BASE;
    pre_node    = PRE_BASE;
    m8_gate     = 0.0;
    diff_state  = 0.0;
    int_state   = 0.0;
    delay_index = 0;
    strobe_last = 1'b0;
    started     = 1'b0;
    pre_out     = PRE_BASE;
    sh_out      = SH_BASE;
    for (k = 0; k < DelayLength; k++) delay_line[k] = 0.0;
  end

  always #(STEP_NS) begin
    i_emulator = (leak_en === 1'b1) ? LEAK_EMULATOR : 0.0;

    // start at balance with whatever dc current flows into the input
    if (!started) begin
      m8_gate     = $ln(1.0 + (i_in + i_emulator) / IREF);
      strobe_last = (strobe === 1'b1);
      started     = 1'b1;
    end

    // test charge on each strobe edge, delivered within one step
    i_test = 0.0;
    if ((strobe === 1'b1) && !strobe_last) i_test = CINJ * tp_step / Dt;
    if ((strobe === 1'b0) && strobe_last) i_test = -CINJ * tp_step / Dt;
    strobe_last = (strobe === 1'b1);

    // resistance circuit, sensing the clipped output
    v_sense = (v_ideal < PRE_MIN) ? PRE_MIN : (v_ideal > PRE_MAX) ? PRE_MAX : v_ideal;
    i_m5 = pair_m5(v_sense);
    i_m6 = 2.0 * IREF - i_m5;
    i_m8 = IREF * $exp(m8_gate);
    i_aid = (PRE_BASE - v_sense > AID_DROP) ? IREF : 0.0;

    // charge balance on the feedback capacitor: Cf dv/dt = -(i_in + I6 - I8)
    i_total = i_in + i_emulator + i_test + i_m6 - i_m8;
    v_ideal = v_ideal - i_total * Dt / CF;

    // leakage loop: Cp integrates the M5 excess over M9, M8 is exponential in its gate
    m8_gate = m8_gate + LOOP_ZERO * Dt * (i_m5 - IREF + i_aid) / IREF;

    // closed-loop response of the preamplifier into its load
    pre_node = pre_node + AlphaPre * (v_sense - pre_node);
    pre_out  = pre_node;

    // shaper: CR and RC sections, then the amplifier delay
    x_shaper   = pre_node - PRE_BASE;
    diff_state = diff_state + AlphaDiff * (x_shaper - diff_state);
    y_diff     = x_shaper - diff_state;
    int_state  = int_state + AlphaInt * (y_diff - int_state);
    sh_out = SH_BASE + SHAPER_GAIN * delay_line[delay_index];
    delay_line[delay_index] = int_state;
    delay_index = (delay_index + 1) % DelayLength;
  end

endmodule
