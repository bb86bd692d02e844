`timescale 1ns / 1ps

// Parameters default to the tt corner. The model bench overrides them with a generated include of
// named overrides (xo16m_parameters.svh, see model/xo16m_model_run.sv).
module xo16m_model #(
    // crystal, and the load of each pin with the core, the bias resistor and the squarer's input
    parameter real RM_OHM = 60.0,
    parameter real LM_H = 19.8e-3,
    parameter real CM_F = 5.0e-15,
    parameter real C0_F = 2.0e-12,
    parameter real C1_F = 17.04e-12,
    parameter real C2_F = 17.04e-12,
    parameter real G_XI_S = 24.1e-6,
    parameter real G_XO_PER_A = 0.82,

    // transconductor: EKV small-signal gm, large-signal Gm tending to 2 I / A
    parameter real NUT_V = 0.0504,
    parameter real I_SPEC_A = 779.0e-6,
    parameter real GM_KNEE = 1.75,

    // regulator: core bias against the XI amplitude, and its lag
    parameter real I_START_A = 311.0e-6,
    parameter real REG_ZERO_V = 0.373,
    parameter real REG_EXPONENT = 2.49,
    parameter real REG_SOFTNESS = 0.159,
    parameter real REG_TAU_S = 0.3e-6,

    // flags and clock
    parameter real AGOOD_SET_FRACTION = 0.55,
    parameter real AGOOD_RELEASE_FRACTION = 0.50,
    parameter real BIAS_DELAY_S = 3.95e-6,
    parameter real SQUARER_THRESHOLD_V = 1.2e-3,

    // supply current besides the transconductor
    parameter real I_REGULATOR_A = 9.8e-6,
    parameter real I_BIAS_A = 13.0e-6,
    parameter real I_SQUARER_A = 24.3e-6,

    parameter real SWING_START_V = 1.0e-6
) (
    input  logic EN,
    output logic BGOOD,
    output logic AGOOD,
    output logic CLKSQ,
    output logic CLK,
    output logic READY,
    output real  swing_v,
    output real  idd_ua
);

  localparam real PI = 3.14159265358979;

  // loaded crystal
  localparam real C_LOAD_F = C1_F * C2_F / (C1_F + C2_F);
  localparam real C_SERIES_F = CM_F * (C0_F + C_LOAD_F) / (CM_F + C0_F + C_LOAD_F);
  localparam real FREQUENCY_HZ = 1.0 / (2.0 * PI * $sqrt(LM_H * C_SERIES_F));
  localparam real OMEGA = 2.0 * PI * FREQUENCY_HZ;
  localparam real HALF_PERIOD_S = 0.5 / FREQUENCY_HZ;

  function automatic real gm_small(input real bias_a);
    return 2.0 * bias_a / (NUT_V * (1.0 + $sqrt(1.0 + 4.0 * bias_a / I_SPEC_A)));
  endfunction

  // fundamental current over amplitude
  function automatic real gm_large(input real amplitude_v, input real bias_a);
    real gm_zero, overdrive;
    if (bias_a <= 0.0) return 0.0;
    gm_zero = gm_small(bias_a);
    overdrive = gm_zero * amplitude_v / (2.0 * bias_a);
    return gm_zero / ((1.0 + overdrive ** GM_KNEE) ** (1.0 / GM_KNEE));
  endfunction

  // Pierce negative resistance seen by the motional arm, with a loss conductance on each pin
  // (XO's grows with the bias): -Re(Z) of C1 || G_XI, C2 || G_XO, gm from XI to XO, and C0
  function automatic real rneg(input real gm_s, input real bias_a);
    real g_xo, g_sum, d_real, d_imag;
    g_xo = G_XO_PER_A * bias_a;
    g_sum = gm_s + G_XI_S + g_xo;
    d_real = G_XI_S * g_xo - OMEGA ** 2 * (C1_F * C2_F + C0_F * (C1_F + C2_F));
    d_imag = C1_F * g_xo + C2_F * G_XI_S + C0_F * g_sum;
    return -(g_sum * d_real + OMEGA ** 2 * (C1_F + C2_F) * d_imag) / (d_real ** 2 + OMEGA ** 2 * d_imag ** 2);
  endfunction

  // 1 - (A / REG_ZERO_V) ^ REG_EXPONENT, with a soft floor instead of a corner at zero
  function automatic real bias_target(input real amplitude_v);
    real share;
    share = 1.0 - (amplitude_v / REG_ZERO_V) ** REG_EXPONENT;
    if (share / REG_SOFTNESS < -40.0) return 0.0;
    return I_START_A * $ln(1.0 + $exp(share / REG_SOFTNESS)) / $ln(1.0 + $exp(1.0 / REG_SOFTNESS));
  endfunction

  function automatic real excess_ohm(input real amplitude_v);
    real bias_a;
    bias_a = bias_target(amplitude_v);
    return rneg(gm_large(amplitude_v, bias_a), bias_a) - RM_OHM;
  endfunction

  // own equilibrium, by bisection
  function automatic real equilibrium_v();
    real low, high, middle;
    low = 0.0;
    high = 2.0 * REG_ZERO_V;
    if (excess_ohm(1.0e-9) <= 0.0) return 0.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (excess_ohm(middle) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  real swing_final_v;
  real bias_a;
  realtime enable_time;

  // A 1 ps high pulse on the qualifier's reset at time zero gives its flip-flops a negedge
  // to clear on, because BGOOD starts low and would otherwise leave them unknown.
  logic power_on = 1'b1;
  initial #0.001 power_on = 1'b0;

  initial begin
    swing_final_v = equilibrium_v();
    swing_v = SWING_START_V;
    bias_a = 0.0;
    idd_ua = 0.0;
    BGOOD = 1'b0;
    AGOOD = 1'b0;
    CLKSQ = 1'b0;
    enable_time = 0.0;
  end

  always @(posedge EN) enable_time = $realtime;

  always @(negedge EN) begin
    BGOOD = 1'b0;
    AGOOD = 1'b0;
    CLKSQ = 1'b0;
  end

  // envelope, bias and flags, one step each half cycle
  always begin
    real growth;
    #(HALF_PERIOD_S * 1.0e9);

    if (EN === 1'b1 && !BGOOD && $realtime - enable_time >= BIAS_DELAY_S * 1.0e9) BGOOD = 1'b1;

    // without bias the crystal rings down on Rm, to no less than the start-up swing
    if (BGOOD) begin
      bias_a = bias_a + (bias_target(swing_v) - bias_a) * (1.0 - $exp(-HALF_PERIOD_S / REG_TAU_S));
      growth = (rneg(gm_large(swing_v, bias_a), bias_a) - RM_OHM) / (2.0 * LM_H);
      swing_v = swing_v * $exp(growth * HALF_PERIOD_S);
    end else begin
      bias_a = 0.0;
      if (swing_v > SWING_START_V) swing_v = swing_v * $exp(-RM_OHM / (2.0 * LM_H) * HALF_PERIOD_S);
    end

    if (!BGOOD || swing_final_v <= 0.0) AGOOD = 1'b0;
    else if (swing_v >= AGOOD_SET_FRACTION * swing_final_v) AGOOD = 1'b1;
    else if (swing_v < AGOOD_RELEASE_FRACTION * swing_final_v) AGOOD = 1'b0;

    if (BGOOD && swing_v >= SQUARER_THRESHOLD_V) CLKSQ = !CLKSQ;
    else CLKSQ = 1'b0;

    if (EN === 1'b1)
      idd_ua = 1.0e6 * (bias_a + I_REGULATOR_A + I_BIAS_A + (BGOOD ? I_SQUARER_A : 0.0));
    else idd_ua = 0.0;
  end

  clkready qualifier (
      .clk_sq   (CLKSQ),
      .bias_good(power_on | BGOOD),
      .amp_good (AGOOD),
      .clk_out  (CLK),
      .ready    (READY)
  );

endmodule
