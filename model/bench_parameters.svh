  // overridden by the model bench with the fit at its corner
  parameter real STEP_NS = 5.0;
  parameter real RF = 69.2e6;
  parameter real CF = 0.2076e-12;
  parameter real LOOP_ZERO = 2.65e3;
  parameter real TAU_PRE = 36.2e-9;
  parameter real IREF = 0.943e-9;
  parameter real PRE_BASE = 0.695;
  parameter real PRE_MIN = 0.367;
  parameter real SHAPER_GAIN = -5.55;
  parameter real TAU_DIFF = 0.979e-6;
  parameter real TAU_INT = 0.979e-6;
  parameter real SHAPER_DELAY = 22.5e-9;
  parameter real SH_BASE = 0.902;

  `define FITTED_PARAMETERS \
      .STEP_NS(STEP_NS), .RF(RF), .CF(CF), .LOOP_ZERO(LOOP_ZERO), .TAU_PRE(TAU_PRE), .IREF(IREF), \
      .PRE_BASE(PRE_BASE), .PRE_MIN(PRE_MIN), .SHAPER_GAIN(SHAPER_GAIN), .TAU_DIFF(TAU_DIFF), \
      .TAU_INT(TAU_INT), .SHAPER_DELAY(SHAPER_DELAY), .SH_BASE(SH_BASE)
