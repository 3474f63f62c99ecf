// Real-number behavioural model of the mahogany-driver ADC driver.
`timescale 1s / 1fs

module mahogany_driver #(
    parameter real GAIN     = -2.0,
    parameter real WO       = 2.0 * 3.141592653589793 * 12.0e6,
    parameter real Q        = 0.6,
    parameter real Z        = 2.0 * 3.141592653589793 * 250.0e6,
    parameter real SR_RISE  = 15.0e6,
    parameter real SR_FALL  = 20.0e6,
    parameter real VOUT_MIN = 0.1,
    parameter real VOUT_MAX = 1.7,
    parameter real TAU_PD   = 60.0e3 * 2.1e-12,
    parameter real STEP     = 50.0e-12
) (
    input  wire real vin,
    input  wire real vref,
    input  logic     pd,
    output real      vout
);

  localparam real PD_DECAY = $exp(-STEP / TAU_PD);
  localparam real LAG      = 0.5 * STEP * WO / Q;   // STEP over twice the slope's time constant

  // STATE
  real y = 0.0;        // output about vref, before the zero
  real slope = 0.0;    // dy/dt
  real u_last = 0.0;   // input about vref at the start of the step
  real u;              // input about vref at the end of the step
  real demand, slope_next, level;

  initial
    if (!(WO > 0.0) || !(Q > 0.0) || Z == 0.0 || !(SR_RISE > 0.0) || !(SR_FALL > 0.0)
        || !(VOUT_MAX > VOUT_MIN) || !(TAU_PD > 0.0) || !(STEP > 0.0))
      $fatal(1, "mahogany_driver: bad parameters");

  // The closed loop y'' + (WO/Q) y' + WO^2 y = WO^2 GAIN u is written as a
  // slope that follows a demanded slope, slope' = (WO/Q) (demand - slope),
  // with demand = Q WO (GAIN u - y). Only the demand is clipped to the slew
  // rates, so a large step reaches its slew rate smoothly. The output is
  // vref + y - slope/Z, which is the right-half-plane zero (1 - s/Z).
  always #(STEP) begin
    u = vin - vref;

    // An unknown pd is taken as power-down, because a real output cannot carry x.
    if (pd !== 1'b0) begin
      vout = vin + (vout - vin) * PD_DECAY;
      y = vout - vref;
      slope = 0.0;
    end else begin
      // Demand at the middle of the step
      demand = Q * WO * (GAIN * 0.5 * (u_last + u) - (y + 0.5 * STEP * slope));
      if (demand > SR_RISE)
        demand = SR_RISE;
      else if (demand < -SR_FALL)
        demand = -SR_FALL;

      // Trapezoidal rule
      // The slope's equation is linear in the slope, so its implicit step is
      // solved in closed form.
      slope_next = ((1.0 - LAG) * slope + 2.0 * LAG * demand) / (1.0 + LAG);
      y = y + 0.5 * STEP * (slope + slope_next);
      slope = slope_next;

      // No wind-up past the rails
      if (y > VOUT_MAX - vref) begin
        y = VOUT_MAX - vref;
        slope = 0.0;
      end else if (y < VOUT_MIN - vref) begin
        y = VOUT_MIN - vref;
        slope = 0.0;
      end

      // Zero, and the output's own clip
      level = vref + y - slope / Z;
      if (level > VOUT_MAX)
        level = VOUT_MAX;
      else if (level < VOUT_MIN)
        level = VOUT_MIN;
      vout = level;
    end

    u_last = u;
  end

endmodule
