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
