// Self-checking testbench of the real-number model.
`timescale 1s / 1fs

module mahogany_driver_tb;

  // MODEL PARAMETERS
  localparam real PI       = 3.141592653589793;
  localparam real GAIN     = -2.0;
  localparam real WO       = 2.0 * PI * 12.0e6;
  localparam real Q        = 0.6;
  localparam real Z        = 2.0 * PI * 250.0e6;
  localparam real SR_RISE  = 15.0e6;
  localparam real SR_FALL  = 20.0e6;
  localparam real VOUT_MIN = 0.1;
  localparam real VOUT_MAX = 1.7;
  localparam real TAU_PD   = 60.0e3 * 2.1e-12;
  localparam real STEP     = 50.0e-12;

  // STIMULUS
  localparam real VREF        = 0.9;
  localparam real SMALL_STEP  = 5.0e-3;   // input, so the output moves 10 mV
  localparam real SLEW_INPUT  = 0.35;     // output between 0.2 and 1.6 V
  localparam real CLIP_INPUT  = 0.6;      // target 0.4 V beyond each rail
  localparam real PLAIN_INPUT = 0.1;
  localparam real SAMPLE      = 2.0e-9;
  localparam int  SAMPLES     = 100;
  localparam real SETTLE      = 600.0e-9;

  // LIMITS
  localparam real STEP_ERROR_MAX  = 2.0e-3;    // of the 10 mV output step
  localparam real SLEW_TOLERANCE  = 0.02;
  localparam real RAIL_ERROR_MAX  = 1.0e-6;
  localparam real BAND            = 1.0e-3;
  localparam real RECOVERY_TAIL   = 90.0e-9;   // wind-up past a rail adds 20 ns or more
  localparam real TAU_TOLERANCE   = 0.01;
  localparam real LEVEL_ERROR_MAX = 0.5e-3;

  real  vin, vref, vout;
  logic pd;

  mahogany_driver #(
      .GAIN(GAIN), .WO(WO), .Q(Q), .Z(Z),
      .SR_RISE(SR_RISE), .SR_FALL(SR_FALL),
      .VOUT_MIN(VOUT_MIN), .VOUT_MAX(VOUT_MAX),
      .TAU_PD(TAU_PD), .STEP(STEP)
  ) dut (
      .vin(vin), .vref(vref), .pd(pd), .vout(vout)
  );

  int  failures = 0;
  int  bad_samples = 0;
  int  watched = 0;
  real last_out = 0.0;
  real rise_peak = 0.0;
  real fall_peak = 0.0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real vout_target(input real u);
    return VREF + GAIN * u;
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  // Closed-form step response of the second-order formula with its zero
  function automatic real step_response(input real tau, input real size);
    real alpha, omega_d, decay, y, v;
    if (tau < 0.0)
      return 0.0;
    alpha   = WO / (2.0 * Q);
    omega_d = $sqrt(WO * WO - alpha * alpha);
    decay   = $exp(-alpha * tau);
    y = size * (1.0 - decay * ($cos(omega_d * tau) + alpha / omega_d * $sin(omega_d * tau)));
    v = size * WO * WO / omega_d * decay * $sin(omega_d * tau);
    return y - v / Z;
  endfunction

  task automatic check(input string name, input real value, input real low, input real high,
                       input string unit);
    bit good;
    good = value >= low && value <= high;
    if (!good)
      failures++;
    $display("%-26s %13.6e %-4s limit %13.6e to %13.6e  %s",
             name, value, unit, low, high, good ? "pass" : "FAIL");
  endtask

  task automatic run_for(input real duration);
    #(STEP * $rtoi(duration / STEP + 0.5));
  endtask

  // Last time outside BAND around target, over one SETTLE window
  task automatic settling_time(input real target, output real duration);
    real start;
    start = $realtime;
    duration = 0.0;
    repeat ($rtoi(SETTLE / STEP)) begin
      if (!(magnitude(vout - target) <= BAND))
        duration = $realtime - start + STEP;
      #(STEP);
    end
  endtask

  // WATCH
  // Samples sit half a step after the model's update, so vout is not read
  // while it changes.
  initial begin
    real slope;
    #(STEP / 2.0);
    last_out = vout;
    forever begin
      if (!finite(vout) || !finite(vin) || !finite(vref) || $isunknown(pd))
        bad_samples++;
      slope = (vout - last_out) / STEP;
      if (slope > rise_peak)
        rise_peak = slope;
      if (-slope > fall_peak)
        fall_peak = -slope;
      last_out = vout;
      watched++;
      #(STEP);
    end
  end

  // SEQUENCE
  initial begin
    real worst, error, size, rise, fall, start, ratio, duration, tau;

    vref = VREF;
    vin  = VREF;
    pd   = 1'b0;
    #(STEP / 2.0);
    run_for(200.0e-9);

    // Small step
    size  = GAIN * SMALL_STEP;
    worst = 0.0;
    vin   = VREF + SMALL_STEP;
    for (int n = 0; n <= SAMPLES; n++) begin
      error = magnitude(vout - VREF - step_response(n * SAMPLE - STEP / 2.0, size));
      if (!(error <= worst))
        worst = error;
      run_for(SAMPLE);
    end
    check("small step error", worst / magnitude(size), 0.0, STEP_ERROR_MAX, "rel");

    // Slew rates
    vin = VREF + SLEW_INPUT;
    run_for(SETTLE);
    rise_peak = 0.0;
    vin = VREF - SLEW_INPUT;
    run_for(SETTLE);
    rise = rise_peak;
    check("dc gain", (vout - VREF) / (vin - VREF), GAIN * 1.001, GAIN * 0.999, "V/V");
    fall_peak = 0.0;
    vin = VREF + SLEW_INPUT;
    run_for(SETTLE);
    fall = fall_peak;
    check("rising slew rate", rise, SR_RISE * (1.0 - SLEW_TOLERANCE),
          SR_RISE * (1.0 + SLEW_TOLERANCE), "V/s");
    check("falling slew rate", fall, SR_FALL * (1.0 - SLEW_TOLERANCE),
          SR_FALL * (1.0 + SLEW_TOLERANCE), "V/s");

    // Clipping and recovery
    vin = VREF - CLIP_INPUT;
    run_for(SETTLE);
    check("high clip", vout, VOUT_MAX - RAIL_ERROR_MAX, VOUT_MAX + RAIL_ERROR_MAX, "V");
    vin = VREF + PLAIN_INPUT;
    settling_time(vout_target(PLAIN_INPUT), duration);
    check("recovery from high clip", duration, 0.0,
          (VOUT_MAX - vout_target(PLAIN_INPUT)) / SR_FALL + RECOVERY_TAIL, "s");

    vin = VREF + CLIP_INPUT;
    run_for(SETTLE);
    check("low clip", vout, VOUT_MIN - RAIL_ERROR_MAX, VOUT_MIN + RAIL_ERROR_MAX, "V");
    vin = VREF - PLAIN_INPUT;
    settling_time(vout_target(-PLAIN_INPUT), duration);
    check("recovery from low clip", duration, 0.0,
          (vout_target(-PLAIN_INPUT) - VOUT_MIN) / SR_RISE + RECOVERY_TAIL, "s");

    // Power-down
    vin = VREF + PLAIN_INPUT;
    run_for(SETTLE);
    start = vout;
    pd = 1'b1;
    run_for(TAU_PD);
    ratio = (vout - vin) / (start - vin);
    tau = ratio > 0.0 && ratio < 1.0 ? -TAU_PD / $ln(ratio) : 0.0;
    check("power-down time constant", tau, TAU_PD * (1.0 - TAU_TOLERANCE),
          TAU_PD * (1.0 + TAU_TOLERANCE), "s");
    run_for(10.0 * TAU_PD);
    pd = 1'b0;
    run_for(SETTLE);
    check("level after release", vout - vout_target(PLAIN_INPUT), -LEVEL_ERROR_MAX,
          LEVEL_ERROR_MAX, "V");

    check("bad samples", bad_samples, 0.0, 0.0, "");
    check("samples watched", watched, 1.0, 1.0e9, "");

    if (failures == 0) begin
      $display("PASS");
      $finish(0);
    end
    $display("FAIL");
    $fatal(1, "%0d checks failed", failures);
  end

endmodule
