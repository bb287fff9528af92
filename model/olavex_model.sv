// =============================================================================
// olavex_model.sv : real-number model of the two-path modulator
// =============================================================================
`timescale 1ps / 1fs

module olavex_model #(
  // The defaults are the fit at tt with the extracted opamp (model bench at
  // tt, model/characterise.py), rounded, with both delays moved so that the
  // earlier path samples at its edge. The model bench overrides them with
  // each corner's and sample's own fit.
  // ---------------------------------------------------------------- path A
  parameter real IN_A          = -0.35762,   // x into HPF1
  parameter real DAC1_A        = -0.37514,   // y into HPF1
  parameter real POLE1_A       =  0.99337,   // HPF1 state kept a period
  parameter real OFFSET1_A     =  86.6e-6,   // V a period, HPF1 opamp
  parameter real SETTLE1_A     =  28.6e-6,   // 1/V, HPF1 error per step squared
  parameter real V1_A          =  0.53197,   // v1 into HPF2
  parameter real DAC2_A        =  0.39985,   // y into HPF2
  parameter real POLE2_A       =  0.99164,
  parameter real OFFSET2_A     = -304.0e-6,
  parameter real SETTLE2_A     = -24.0e-6,
  parameter real COMP_OFFSET_A =  7.8e-3,    // V, referred to v2
  parameter real DELAY_A       =  65.0e-12,  // s, sampling instant after the edge
  // ---------------------------------------------------------------- path B
  parameter real IN_B          = -0.35762,
  parameter real DAC1_B        = -0.37521,
  parameter real POLE1_B       =  0.99379,
  parameter real OFFSET1_B     =  89.1e-6,
  parameter real SETTLE1_B     =  28.6e-6,
  parameter real V1_B          =  0.53199,
  parameter real DAC2_B        =  0.39984,
  parameter real POLE2_B       =  0.99171,
  parameter real OFFSET2_B     = -335.0e-6,
  parameter real SETTLE2_B     = -24.0e-6,
  parameter real COMP_OFFSET_B =  12.2e-3,
  parameter real DELAY_B       =  0.0,
  // ---------------------------------------------------------------- opamp
  // The pole's loss scales with 1/gain: the gain holds GAIN_MID_DB up to
  // GAIN_KNEE_V of differential swing and moves linearly in dB to GAIN_END_DB
  // at GAIN_END_V.
  parameter real GAIN1_MID_DB  =  57.03,
  parameter real GAIN1_END_DB  =  56.37,
  parameter real GAIN2_MID_DB  =  56.60,
  parameter real GAIN2_END_DB  =  56.18,
  parameter real GAIN_KNEE_V   =  0.25,
  parameter real GAIN_END_V    =  0.5,
  parameter real SWING1_V      =  0.986,     // clip of |v1|, differential
  parameter real SWING2_V      =  0.986,     // clip of |v2|
  // ---------------------------------------------------------------- noise
  // Input-referred noise a sample, an estimate from .noise and kT/C: kT/C of
  // Cin and Cdac1, and HPF1's integrating phase at its DC operating point
  parameter real NOISE_V       =  646.0e-6,
  parameter integer SEED       = 1
) (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic dout
);

  localparam real DAC_LEVEL_V = 0.4;

  // states, index 0 is path A
  real    v1 [0:1];
  real    v2 [0:1];
  real    y  [0:1];
  logic   path;
  integer seed;

  // per-path views for testbenches
  real v1_a, v2_a, v1_b, v2_b;
  always @* begin
    v1_a = v1[0];
    v2_a = v2[0];
    v1_b = v1[1];
    v2_b = v2[1];
  end

  function automatic real gain_db(input real swing, input real mid_db, input real end_db);
    real magnitude;
    magnitude = (swing < 0.0) ? -swing : swing;
    if (magnitude <= GAIN_KNEE_V)
      return mid_db;
    return mid_db + (end_db - mid_db) * (magnitude - GAIN_KNEE_V) / (GAIN_END_V - GAIN_KNEE_V);
  endfunction

  // pole at the swing of the state it keeps
  function automatic real pole(input real state, input real pole_fit, input real mid_db, input real end_db);
    return 1.0 - (1.0 - pole_fit) * 10.0 ** ((mid_db - gain_db(state, mid_db, end_db)) / 20.0);
  endfunction

  function automatic real settle(input real target, input real previous, input real error_per_v);
    real step;
    step = target - previous;
    return target - error_per_v * step * ((step < 0.0) ? -step : step);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  function automatic real pick(input logic which, input real a, input real b);
    return which ? b : a;
  endfunction

  task automatic clear;
    v1[0] = 0.0;  v1[1] = 0.0;
    v2[0] = 0.0;  v2[1] = 0.0;
    y[0]  = -DAC_LEVEL_V;
    y[1]  = -DAC_LEVEL_V;
    path  = 1'b0;
  endtask

  // power-up state is the reset state
  initial begin
    clear();
    dout = 1'b0;
    seed = SEED;
    if (DELAY_A < 0.0 || DELAY_B < 0.0 || DELAY_A >= 190.0e-9 || DELAY_B >= 190.0e-9)
      $fatal(1, "olavex_model: sampling delay %g s / %g s outside 0 to 190 ns", DELAY_A, DELAY_B);
  end

  always @(posedge clk or posedge rst) begin : loop
    real    v1_old, y_old, target, x;
    logic   active;

    if (rst) begin
      clear();
      dout <= 1'b0;
    end else begin
      active = path;
      path   = ~path;
      v1_old = v1[active];
      y_old  = y[active];

      // HPF2 and the decision
      target = -pole(v2[active], pick(active, POLE2_A, POLE2_B), GAIN2_MID_DB, GAIN2_END_DB) * v2[active]
               + pick(active, V1_A, V1_B) * v1_old + pick(active, DAC2_A, DAC2_B) * y_old
               + pick(active, OFFSET2_A, OFFSET2_B);
      v2[active] = clip(settle(target, v2[active], pick(active, SETTLE2_A, SETTLE2_B)), SWING2_V);
      y[active]  = (v2[active] > pick(active, COMP_OFFSET_A, COMP_OFFSET_B)) ? DAC_LEVEL_V : -DAC_LEVEL_V;
      dout      <= #1 (y[active] > 0.0);

      // HPF1 at the path's sampling instant
      #(pick(active, DELAY_A, DELAY_B) * 1.0e12);
      x = vin + NOISE_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
      target = -pole(v1_old, pick(active, POLE1_A, POLE1_B), GAIN1_MID_DB, GAIN1_END_DB) * v1_old
               + pick(active, IN_A, IN_B) * x + pick(active, DAC1_A, DAC1_B) * y_old
               + pick(active, OFFSET1_A, OFFSET1_B);
      v1[active] = clip(settle(target, v1_old, pick(active, SETTLE1_A, SETTLE1_B)), SWING1_V);
    end
  end

endmodule
