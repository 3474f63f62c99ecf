// Tone sweep of the real-number model, for its -3 dB bandwidth.
`timescale 1s / 1fs

module bandwidth_tb;

  // MODEL PARAMETERS
  parameter real GAIN     = -2.0;
  parameter real WO       = 2.0 * 3.141592653589793 * 12.0e6;
  parameter real Q        = 0.6;
  parameter real Z        = 2.0 * 3.141592653589793 * 250.0e6;
  parameter real SR_RISE  = 15.0e6;
  parameter real SR_FALL  = 20.0e6;
  parameter real VOUT_MIN = 0.1;
  parameter real VOUT_MAX = 1.7;
  parameter real TAU_PD   = 60.0e3 * 2.1e-12;
  parameter real STEP     = 50.0e-12;

  // TONES
  parameter real F_START           = 0.5e6;
  parameter real F_STOP            = 50.0e6;
  parameter int  POINTS_PER_DECADE = 40;
  parameter real AMPLITUDE         = 1.0e-3;

  localparam real PI             = 3.141592653589793;
  localparam real VREF           = 0.9;
  localparam int  SETTLE_CYCLES  = 1;
  localparam real SETTLE_TAUS    = 10.0;   // of the slowest pole
  localparam int  MEASURE_CYCLES = 1;

  real  vin = VREF;
  real  vref = VREF;
  real  vout;
  logic pd = 1'b0;

  mahogany_driver #(
      .GAIN(GAIN), .WO(WO), .Q(Q), .Z(Z),
      .SR_RISE(SR_RISE), .SR_FALL(SR_FALL),
      .VOUT_MIN(VOUT_MIN), .VOUT_MAX(VOUT_MAX),
      .TAU_PD(TAU_PD), .STEP(STEP)
  ) dut (
      .vin(vin), .vref(vref), .pd(pd), .vout(vout)
  );

  function automatic int ceiling(input real value);
    int whole;
    whole = $rtoi(value);
    return whole < value ? whole + 1 : whole;
  endfunction

  // GENERATOR
  // Runs half a step after each model update and sets vin to its value at
  // the next update. The phase carries on across a change of frequency, so
  // vin stays continuous. The tone is turned by rotation and kept in a real
  // array, because $sin and $cos or plain real variables on every step
  // would double the run time in vvp.
  localparam int SINE        = 0;   // phase of vin at the last model update
  localparam int COSINE      = 1;
  localparam int TURN_SINE   = 2;   // rotation per step
  localparam int TURN_COSINE = 3;
  localparam int NEXT_SINE   = 4;

  real tone [0:4];

  initial begin
    tone[SINE] = 0.0;
    tone[COSINE] = 1.0;
    tone[TURN_SINE] = 0.0;
    tone[TURN_COSINE] = 1.0;
    #(STEP / 2.0);
    forever begin
      tone[NEXT_SINE] = tone[SINE] * tone[TURN_COSINE] + tone[COSINE] * tone[TURN_SINE];
      tone[COSINE] = tone[COSINE] * tone[TURN_COSINE] - tone[SINE] * tone[TURN_SINE];
      tone[SINE] = tone[NEXT_SINE];
      vin = VREF + AMPLITUDE * tone[NEXT_SINE];
      #(STEP);
    end
  end

  // SWEEP
  // Samples are taken a quarter step after each model update, clear of both
  // the model and the generator.
  initial begin
    int  tones, cycles, settle_steps, measure_steps;
    real slowest, frequency, turn, radius, start, folded, cos_sum, sin_sum;
    real sum_ss, sum_cc, sum_sc, sum_os, sum_oc, determinant, a, b, gain, angle, last_angle;

    if (!(F_START > 0.0) || !(F_STOP >= F_START) || POINTS_PER_DECADE < 1 || !(STEP > 0.0)
        || !(F_STOP * STEP < 0.1) || !(WO > 0.0) || !(Q > 0.0) || !(AMPLITUDE > 0.0))
      $fatal(1, "bad sweep parameters");

    // Slowest pole time constant
    if (Q > 0.5)
      slowest = 2.0 * Q / WO;
    else
      slowest = 2.0 * Q / (WO * (1.0 - $sqrt(1.0 - 4.0 * Q * Q)));

    tones = $rtoi(POINTS_PER_DECADE * $log10(F_STOP / F_START) + 1.0e-6) + 1;
    last_angle = GAIN < 0.0 ? 180.0 : 0.0;
    #(STEP / 4.0);

    for (int index = 0; index < tones; index++) begin
      frequency = F_START * 10.0 ** (1.0 * index / POINTS_PER_DECADE);
      turn = 2.0 * PI * frequency * STEP;
      tone[TURN_SINE] = $sin(turn);
      tone[TURN_COSINE] = $cos(turn);
      radius = $sqrt(tone[SINE] * tone[SINE] + tone[COSINE] * tone[COSINE]);
      tone[SINE] = tone[SINE] / radius;
      tone[COSINE] = tone[COSINE] / radius;

      // Settle for whole cycles
      cycles = ceiling(SETTLE_TAUS * slowest * frequency);
      if (cycles < SETTLE_CYCLES)
        cycles = SETTLE_CYCLES;
      settle_steps = $rtoi(cycles / (frequency * STEP) + 0.5);
      measure_steps = $rtoi(MEASURE_CYCLES / (frequency * STEP) + 0.5);
      #(settle_steps * STEP);

      start = $atan2(tone[SINE], tone[COSINE]);
      sum_os = 0.0;
      sum_oc = 0.0;
      repeat (measure_steps) begin
        sum_os += (vout - VREF) * tone[SINE];
        sum_oc += (vout - VREF) * tone[COSINE];
        #(STEP);
      end

      // Fit a sin + b cos. The sums of sin^2, cos^2 and sin cos over the
      // window are taken in closed form, so the fit stays exact although the
      // window only comes close to a whole number of cycles.
      folded = 2.0 * start + (measure_steps - 1) * turn;
      cos_sum = $sin(measure_steps * turn) / tone[TURN_SINE] * $cos(folded);
      sin_sum = $sin(measure_steps * turn) / tone[TURN_SINE] * $sin(folded);
      sum_ss = 0.5 * (measure_steps - cos_sum);
      sum_cc = 0.5 * (measure_steps + cos_sum);
      sum_sc = 0.5 * sin_sum;
      determinant = sum_ss * sum_cc - sum_sc * sum_sc;
      a = (sum_os * sum_cc - sum_oc * sum_sc) / determinant;
      b = (sum_oc * sum_ss - sum_os * sum_sc) / determinant;
      gain = $sqrt(a * a + b * b) / AMPLITUDE;
      if (!(gain - gain == 0.0))
        $fatal(1, "no finite gain at %e Hz", frequency);

      angle = $atan2(b, a) * 180.0 / PI;
      while (angle - last_angle > 180.0)
        angle -= 360.0;
      while (angle - last_angle < -180.0)
        angle += 360.0;
      last_angle = angle;
      $display("tone %e %e %e", frequency, gain, angle);
    end

    $finish(0);
  end

endmodule
