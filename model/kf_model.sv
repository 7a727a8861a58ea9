// ---------------------------------------------------------------------------
// kf_model.sv  real-number model of the filter and its replica
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kf_model #(
  // integration
  parameter real STEP_NS           = 20.0,
  parameter real TEMP_C            = 27.0,

  // DAC law, I_f = DAC_GAIN (DAC_FIXED + code) iptat / DAC_DIVIDER
  parameter real IPTAT             = 100.0e-9,
  parameter real DAC_GAIN          = 1.0,
  parameter real DAC_FIXED         = 63.0,
  parameter real DAC_DIVIDER       = 96.0,
  parameter real DAC_TAU_NS        = 300.0,
  parameter real UNIT_SHIFT_RUN    = 0.0,

  // core halves
  parameter real UNIT_RATIO_L      = 1.0,
  parameter real UNIT_RATIO_R      = 1.0,
  parameter real C_STATE_L         = 10.22e-12,
  parameter real C_STATE_R         = 10.22e-12,
  parameter real N_CORE_L          = 2.2,
  parameter real N_CORE_R          = 2.2,
  parameter real N_CORE_SLOPE      = 0.0,
  parameter real UNIT_REFERENCE    = 100.0e-9,
  parameter real B1                = 1.41421356,
  parameter real SPLIT_RATIO       = 2.0,
  parameter real OUTPUT_GAIN       = 1.0,

  // replica ramp and threshold
  parameter real K_RAMP            = 34.0 / 21.0,
  parameter real C_RAMP            = 10.22e-12,
  parameter real N_THRESHOLD       = 2.2,
  parameter real N_THRESHOLD_SLOPE = 0.0,
  parameter real THRESHOLD_RATIO   = 64.0,
  parameter real RESET_LEVEL_V     = 0.0,
  parameter real HOLD_TAU_NS       = 100.0,

  // comparator
  parameter real CMP_OFFSET_V      = 0.0,
  parameter real CMP_DELAY_NS      = 270.0,

  // supply and noise, referred to the input
  parameter real SUPPLY_RIPPLE_V   = 0.0,
  parameter real SUPPLY_RIPPLE_HZ  = 100.0e3,
  parameter real SUPPLY_A_PER_V    = 0.0,
  parameter real NOISE_DENSITY     = 0.0,
  parameter int  NOISE_SEED        = 1
) (
  input  logic       en, init, cal_en, reg_en,
  input  logic       ramp_rst, ramp_short, ramp_settle,
  input  logic [5:0] code,
  input  real        iin,
  output logic       cmp,
  output real        iout
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge    = 1.602176634e-19;
  localparam real Pi        = 3.14159265358979;
  localparam real Vt        = Boltzmann * (TEMP_C + 273.15) / Charge;
  localparam real Step      = STEP_NS * 1.0e-9;

  // The states are currents, and a log-domain node can never carry less
  // than a small fraction of I_f, so every state is held above this floor.
  localparam real StateFloor = 1.0e-6;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  real  unit_current;
  real  x1l, x1r, x2l, x2r;
  real  ramp;
  real  threshold;
  logic decision;
  int   seed;

  // ---------------------------------------------------------------------------
  // DAC law
  // ---------------------------------------------------------------------------

  function automatic real unit_target(input logic [5:0] value, input logic regulated);
    real nominal;
    nominal = DAC_GAIN * (DAC_FIXED + real'(value)) * IPTAT / DAC_DIVIDER;
    return regulated ? nominal : nominal * (1.0 + UNIT_SHIFT_RUN);
  endfunction

  // ---------------------------------------------------------------------------
  // Log slope against density, n = n0 + dn ln(I_f / I_ref)
  // ---------------------------------------------------------------------------

  function automatic real log_slope(input real base, input real slope, input real unit);
    return base + slope * $ln(unit / UNIT_REFERENCE);
  endfunction

  // ---------------------------------------------------------------------------
  // Core equations of one half
  // ---------------------------------------------------------------------------
  //   x1' = w0 (x2 - x1 x1o / I_f)
  //   x2' = w0 (x1o - b1 x2 + u - x2 x2o / I_f)
  // x1o and x2o are the other half's states. The crossed x1o stands for -x1
  // and the product terms are the class-AB coupling, which is the same in
  // both halves and cancels in x = xL - xR.

  function automatic real w0(input real unit, input real capacitance, input real slope);
    return unit / (capacitance * slope * Vt);
  endfunction

  function automatic real x1_rate(input real omega, input real unit,
                                  input real x1, input real x2, input real x1_other);
    return omega * (x2 - x1 * x1_other / unit);
  endfunction

  function automatic real x2_rate(input real omega, input real unit, input real x2,
                                  input real x1_other, input real x2_other, input real u);
    return omega * (x1_other - B1 * x2 + u - x2 * x2_other / unit);
  endfunction

  // ---------------------------------------------------------------------------
  // Input splitter, iin = uL - uR and uL uR = I_Q^2
  // ---------------------------------------------------------------------------

  function automatic real split_left(input real current, input real quiescent);
    return 0.5 * (current + $sqrt(current * current + 4.0 * quiescent * quiescent));
  endfunction

  // ---------------------------------------------------------------------------
  // Time step
  // ---------------------------------------------------------------------------

  task automatic core_step(input real input_current);
    real unit_l, unit_r, w0l, w0r, ul, ur;
    real k1l, k1r, k2l, k2r;
    real m1l, m1r, m2l, m2r;
    real h1l, h1r, h2l, h2r;

    unit_l = unit_current * UNIT_RATIO_L;
    unit_r = unit_current * UNIT_RATIO_R;
    w0l    = w0(unit_l, C_STATE_L, log_slope(N_CORE_L, N_CORE_SLOPE, unit_l));
    w0r    = w0(unit_r, C_STATE_R, log_slope(N_CORE_R, N_CORE_SLOPE, unit_r));
    ul     = split_left(input_current, SPLIT_RATIO * unit_current);
    ur     = ul - input_current;

    // midpoint rule
    k1l = x1_rate(w0l, unit_l, x1l, x2l, x1r);
    k1r = x1_rate(w0r, unit_r, x1r, x2r, x1l);
    k2l = x2_rate(w0l, unit_l, x2l, x1r, x2r, ul);
    k2r = x2_rate(w0r, unit_r, x2r, x1l, x2l, ur);

    h1l = x1l + 0.5 * Step * k1l;
    h1r = x1r + 0.5 * Step * k1r;
    h2l = x2l + 0.5 * Step * k2l;
    h2r = x2r + 0.5 * Step * k2r;

    m1l = x1_rate(w0l, unit_l, h1l, h2l, h1r);
    m1r = x1_rate(w0r, unit_r, h1r, h2r, h1l);
    m2l = x2_rate(w0l, unit_l, h2l, h1r, h2r, ul);
    m2r = x2_rate(w0r, unit_r, h2r, h1l, h2l, ur);

    x1l = floor_state(x1l + Step * m1l);
    x1r = floor_state(x1r + Step * m1r);
    x2l = floor_state(x2l + Step * m2l);
    x2r = floor_state(x2r + Step * m2r);
  endtask

  function automatic real floor_state(input real value);
    return (value > StateFloor * unit_current) ? value : StateFloor * unit_current;
  endfunction

  // init shorts the halves
  task automatic short_halves();
    x1l = 0.5 * (x1l + x1r);
    x1r = x1l;
    x2l = 0.5 * (x2l + x2r);
    x2r = x2l;
  endtask

  // ---------------------------------------------------------------------------
  // Replica ramp and comparator
  // ---------------------------------------------------------------------------
  //   ramp' = k I_f / C_ramp from the reset level
  // In reset the short puts the ramp on the floor, then the hold switch
  // lets it settle towards the low node's image, which it leaves at release
  // with the residue RESET_LEVEL_V.
  //   cmp rises t_d after ramp > n V_T ln 64 + offset, n at the pair's I_f
  // The crossing is placed within the step by linear interpolation, so the
  // step size does not quantise the search.

  task automatic ramp_step();
    real previous, trip, crossing_ns;
    logic above;

    previous  = ramp;
    threshold = log_slope(N_THRESHOLD, N_THRESHOLD_SLOPE, unit_current) * Vt * $ln(THRESHOLD_RATIO);
    trip      = threshold + CMP_OFFSET_V;
    if (!cal_en) begin
      ramp = RESET_LEVEL_V;
    end else if (ramp_rst) begin
      if (ramp_short) begin
        ramp = 0.0;
      end else if (ramp_settle) begin
        ramp = ramp + (RESET_LEVEL_V - ramp) * STEP_NS / (HOLD_TAU_NS + STEP_NS);
      end
    end else begin
      ramp = ramp + K_RAMP * unit_current * Step / C_RAMP;
    end

    above = cal_en && (ramp > trip);
    if (above != decision) begin
      if (above && ramp != previous && previous <= trip) begin
        crossing_ns = STEP_NS * (ramp - trip) / (ramp - previous);
      end else begin
        crossing_ns = 0.0;
      end
      decision = above;
      cmp <= #(CMP_DELAY_NS - crossing_ns) above;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Supply ripple and noise, added to the input
  // ---------------------------------------------------------------------------

  function automatic real input_disturbance();
    real ripple, noise;
    ripple = SUPPLY_A_PER_V * SUPPLY_RIPPLE_V * $sin(2.0 * Pi * SUPPLY_RIPPLE_HZ * $realtime * 1.0e-9);
    noise  = 0.0;
    if (NOISE_DENSITY > 0.0) begin
      noise = NOISE_DENSITY * $sqrt(0.5 / Step) * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    end
    return ripple + noise;
  endfunction

  // ---------------------------------------------------------------------------
  // Main loop
  // ---------------------------------------------------------------------------

  initial begin : run
    seed         = NOISE_SEED;
    unit_current = unit_target('0, 1'b1);
    x1l          = unit_current;
    x1r          = unit_current;
    x2l          = unit_current;
    x2r          = unit_current;
    ramp         = RESET_LEVEL_V;
    decision     = 1'b0;
    cmp          = 1'b0;
    iout         = 0.0;

    forever begin
      #(STEP_NS);
      if (en) begin
        unit_current = unit_current
                     + (unit_target(code, reg_en) - unit_current) * STEP_NS / (DAC_TAU_NS + STEP_NS);
        core_step(iin + input_disturbance());
        if (init) begin
          short_halves();
        end
        ramp_step();
        iout = OUTPUT_GAIN * (x1l - x1r);
      end else begin
        unit_current = unit_target(code, 1'b1);
        x1l          = unit_current;
        x1r          = unit_current;
        x2l          = unit_current;
        x2r          = unit_current;
        ramp         = RESET_LEVEL_V;
        iout         = 0.0;
        if (decision) begin
          decision = 1'b0;
          cmp <= #(CMP_DELAY_NS) 1'b0;
        end
      end
    end
  end

endmodule
