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

  // Exact one-step map of the unclipped loop for an input that ramps across
  // the step, summed from the series of exp(STEP * A). 24 terms are plenty
  // at any step for which RK4 itself is stable.
  function automatic real linear_map(input int entry);
    real m12, m21, m22;
    real p11, p12, p21, p22, n11, n12, n21, n22;
    real phi11, phi12, phi21, phi22, hold12, hold22, ramp12, ramp22;
    real weight, drive;
    m12 = STEP;
    m21 = -STEP * WO * WO;
    m22 = -STEP * WO / Q;
    p11 = 1.0; p12 = 0.0; p21 = 0.0; p22 = 1.0;
    phi11 = 0.0; phi12 = 0.0; phi21 = 0.0; phi22 = 0.0;
    hold12 = 0.0; hold22 = 0.0; ramp12 = 0.0; ramp22 = 0.0;
    weight = 1.0;
    for (int k = 0; k < 24; k++) begin
      phi11 += weight * p11;
      phi12 += weight * p12;
      phi21 += weight * p21;
      phi22 += weight * p22;
      hold12 += weight / (k + 1) * p12;
      hold22 += weight / (k + 1) * p22;
      ramp12 += weight / ((k + 1) * (k + 2)) * p12;
      ramp22 += weight / ((k + 1) * (k + 2)) * p22;
      n11 = p12 * m21;
      n12 = p11 * m12 + p12 * m22;
      n21 = p22 * m21;
      n22 = p21 * m12 + p22 * m22;
      p11 = n11; p12 = n12; p21 = n21; p22 = n22;
      weight = weight / (k + 1);
    end
    drive = STEP * WO * WO * GAIN;
    case (entry)
      0: return phi11;
      1: return phi12;
      2: return phi21;
      3: return phi22;
      4: return drive * (hold12 - ramp12);
      5: return drive * ramp12;
      6: return drive * (hold22 - ramp22);
      default: return drive * ramp22;
    endcase
  endfunction

  localparam real PHI_YY    = linear_map(0);
  localparam real PHI_YV    = linear_map(1);
  localparam real PHI_VY    = linear_map(2);
  localparam real PHI_VV    = linear_map(3);
  localparam real IN_Y_LAST = linear_map(4);
  localparam real IN_Y_NOW  = linear_map(5);
  localparam real IN_V_LAST = linear_map(6);
  localparam real IN_V_NOW  = linear_map(7);
  localparam real PD_DECAY  = $exp(-STEP / TAU_PD);
  localparam real RISE_GAP  = SR_RISE / (Q * WO);   // GAIN * u - y where the demand reaches SR_RISE
  localparam real FALL_GAP  = SR_FALL / (Q * WO);

  // STATE
  // The values read on every step sit in one real array, because vvp reads
  // an array word directly but a plain real variable through VPI, and that
  // doubles the cost of a step.
  localparam int Y      = 0;   // output about vref, before the zero
  localparam int V      = 1;   // slope of y
  localparam int U_LAST = 2;
  localparam int U_NOW  = 3;
  localparam int Y_NEXT = 4;
  localparam int GAP    = 5;
  localparam int LEVEL  = 6;

  real state [0:6];
  bit  primed = 1'b0;
  bit  linear = 1'b0;          // demand inside the slew limits after the last step

  real u_mid;
  real k1y, k2y, k3y, k4y;
  real k1v, k2v, k3v, k4v;

  initial begin
    if (!(WO > 0.0) || !(Q > 0.0) || Z == 0.0 || !(SR_RISE > 0.0) || !(SR_FALL > 0.0)
        || !(VOUT_MAX > VOUT_MIN) || !(TAU_PD > 0.0) || !(STEP > 0.0))
      $fatal(1, "mahogany_driver: bad parameters");
    for (int i = 0; i <= LEVEL; i++)
      state[i] = 0.0;
  end

  // The demanded slope is clipped, not the slope itself, so a large step
  // reaches the slew rate with the time constant Q/WO.
  function real slope_rate(input real y_now, input real v_now, input real u);
    real demand;
    demand = Q * WO * (GAIN * u - y_now);
    if (demand > SR_RISE)
      demand = SR_RISE;
    else if (demand < -SR_FALL)
      demand = -SR_FALL;
    return WO / Q * (demand - v_now);
  endfunction

  always #(STEP) begin
    state[U_NOW] = vin - vref;
    if (!primed) begin
      state[U_LAST] = state[U_NOW];
      primed = 1'b1;
    end

    // An unknown pd is taken as power-down, because a real output cannot carry x.
    if (pd !== 1'b0) begin
      vout = vin + (vout - vin) * PD_DECAY;
      state[Y] = vout - vref;
      state[V] = 0.0;
      linear = 1'b0;
    end else begin
      // The exact linear step is taken while the demand stays inside the slew
      // limits at both ends of the step, and RK4 otherwise. RK4 on every step
      // would make the bandwidth sweep several times slower in vvp.
      state[Y_NEXT] = PHI_YY * state[Y] + PHI_YV * state[V]
                    + IN_Y_LAST * state[U_LAST] + IN_Y_NOW * state[U_NOW];
      state[GAP] = GAIN * state[U_NOW] - state[Y_NEXT];
      if (linear && state[GAP] <= RISE_GAP && state[GAP] >= -FALL_GAP) begin
        state[V] = PHI_VY * state[Y] + PHI_VV * state[V]
                 + IN_V_LAST * state[U_LAST] + IN_V_NOW * state[U_NOW];
        state[Y] = state[Y_NEXT];
      end else begin
        u_mid = 0.5 * (state[U_LAST] + state[U_NOW]);
        k1y = state[V];
        k1v = slope_rate(state[Y], state[V], state[U_LAST]);
        k2y = state[V] + 0.5 * STEP * k1v;
        k2v = slope_rate(state[Y] + 0.5 * STEP * k1y, k2y, u_mid);
        k3y = state[V] + 0.5 * STEP * k2v;
        k3v = slope_rate(state[Y] + 0.5 * STEP * k2y, k3y, u_mid);
        k4y = state[V] + STEP * k3v;
        k4v = slope_rate(state[Y] + STEP * k3y, k4y, state[U_NOW]);
        state[Y] = state[Y] + STEP / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y);
        state[V] = state[V] + STEP / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
        state[GAP] = GAIN * state[U_NOW] - state[Y];
        linear = state[GAP] <= RISE_GAP && state[GAP] >= -FALL_GAP;
      end

      // No wind-up past the rails
      if (vref + state[Y] > VOUT_MAX) begin
        state[Y] = VOUT_MAX - vref;
        state[V] = 0.0;
        linear = 1'b0;
      end else if (vref + state[Y] < VOUT_MIN) begin
        state[Y] = VOUT_MIN - vref;
        state[V] = 0.0;
        linear = 1'b0;
      end

      state[LEVEL] = vref + state[Y] - state[V] / Z;
      if (state[LEVEL] > VOUT_MAX)
        state[LEVEL] = VOUT_MAX;
      else if (state[LEVEL] < VOUT_MIN)
        state[LEVEL] = VOUT_MIN;
      vout = state[LEVEL];
    end

    state[U_LAST] = state[U_NOW];
  end

endmodule
