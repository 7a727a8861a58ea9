// ---------------------------------------------------------------------------
// kf_model_bench.sv  model calibration and response testbench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The parameters of a run come in as one macro of overrides, which the
// model bench writes into kf_model_params.svh. Without it the model keeps
// its typical defaults.
`ifdef KF_MODEL_PARAMS
`include "kf_model_params.svh"
`endif
`ifndef KF_MODEL_OVERRIDES
`define KF_MODEL_OVERRIDES
`endif

module kf_model_bench;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam real ClockPeriodNs = 1000.0;
  localparam real EnDelayNs     = 300.0;
  localparam real DoneLimitNs   = 200000.0;
  localparam real ToneStepNs    = 20.0;
  localparam real SettleNs      = 200000.0;
  localparam real WindowNs      = 160000.0;
  localparam real PassbandHz    = 1000.0;
  localparam real Pi            = 3.14159265358979;
  localparam real ThreeDb       = 3.0103;
  localparam int  SecantLimit   = 12;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [5:0] cal_code;
  logic [5:0] code;
  logic       init, cal_en, reg_en;
  logic       ramp_rst, ramp_short, ramp_settle, done;
  real        iin  = 0.0;
  real        iout;

  logic       forced = 1'b0;
  logic [5:0] forced_code = '0;

  assign code = forced ? forced_code : cal_code;

  kf_cal cal (
    .clk         (clk),
    .en          (en),
    .cmp         (cmp),
    .code        (cal_code),
    .init        (init),
    .cal_en      (cal_en),
    .reg_en      (reg_en),
    .ramp_rst    (ramp_rst),
    .ramp_short  (ramp_short),
    .ramp_settle (ramp_settle),
    .done        (done)
  );

  kf_model #(`KF_MODEL_OVERRIDES) model (
    .en          (en),
    .init        (init),
    .cal_en      (cal_en),
    .reg_en      (reg_en),
    .ramp_rst    (ramp_rst),
    .ramp_short  (ramp_short),
    .ramp_settle (ramp_settle),
    .code        (code),
    .iin         (iin),
    .cmp         (cmp),
    .iout        (iout)
  );

  always #(ClockPeriodNs / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Tone gain by correlation over whole periods
  // ---------------------------------------------------------------------------

  task automatic tone_gain_db(input real frequency, input real amplitude, output real gain);
    real phase, in_phase, quadrature;
    int  settle_steps, window_steps;

    settle_steps = int'(SettleNs / ToneStepNs);
    window_steps = int'($ceil(WindowNs * 1.0e-9 * frequency) / frequency * 1.0e9 / ToneStepNs);
    in_phase     = 0.0;
    quadrature   = 0.0;

    for (int step = 0; step < settle_steps + window_steps; step++) begin
      phase = 2.0 * Pi * frequency * real'(step) * ToneStepNs * 1.0e-9;
      iin   = amplitude * $sin(phase);
      #(ToneStepNs);
      if (step >= settle_steps) begin
        in_phase   = in_phase + iout * $sin(phase);
        quadrature = quadrature + iout * $cos(phase);
      end
    end
    iin  = 0.0;
    gain = 20.0 * $log10(2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature)
                         / (real'(window_steps) * amplitude));
  endtask

  // ---------------------------------------------------------------------------
  // Distortion of a tone, harmonics 2 to 5
  // ---------------------------------------------------------------------------

  task automatic tone_thd_dbc(input real frequency, input real amplitude, output real thd);
    real phase, power;
    real in_phase[1:5];
    real quadrature[1:5];
    int  settle_steps, window_steps;

    settle_steps = int'(SettleNs / ToneStepNs);
    window_steps = int'($ceil(WindowNs * 1.0e-9 * frequency) / frequency * 1.0e9 / ToneStepNs);
    for (int harmonic = 1; harmonic <= 5; harmonic++) begin
      in_phase[harmonic]   = 0.0;
      quadrature[harmonic] = 0.0;
    end

    for (int step = 0; step < settle_steps + window_steps; step++) begin
      phase = 2.0 * Pi * frequency * real'(step) * ToneStepNs * 1.0e-9;
      iin   = amplitude * $sin(phase);
      #(ToneStepNs);
      if (step >= settle_steps) begin
        for (int harmonic = 1; harmonic <= 5; harmonic++) begin
          in_phase[harmonic]   = in_phase[harmonic] + iout * $sin(harmonic * phase);
          quadrature[harmonic] = quadrature[harmonic] + iout * $cos(harmonic * phase);
        end
      end
    end
    iin = 0.0;

    power = 0.0;
    for (int harmonic = 2; harmonic <= 5; harmonic++) begin
      power = power + in_phase[harmonic] ** 2 + quadrature[harmonic] ** 2;
    end
    thd = 10.0 * $log10((power + 1.0e-60) / (in_phase[1] ** 2 + quadrature[1] ** 2));
  endtask

  // ---------------------------------------------------------------------------
  // Records: linearity over amplitude, and a long output record
  // ---------------------------------------------------------------------------
  // A full-scale tone is 4 I_Q = 8 I_f peak. The long record is sampled every
  // RecordStepNs for RecordSamples samples into the file named by +record.

  localparam real RecordStepNs  = 1000.0;
  localparam int  RecordSamples = 65536;
  localparam real RecordToneHz  = 1007.080078125;

  task automatic linearity_record();
    real full_scale, thd;
    real scales[6] = '{0.0625, 0.125, 0.25, 0.5, 1.0, 2.0};

    full_scale = 8.0 * model.unit_current;
    foreach (scales[index]) begin
      tone_thd_dbc(PassbandHz, scales[index] * full_scale, thd);
      $display("model_thd_dbc_fs%0d = %0.2f", int'(1000.0 * scales[index]), thd);
    end
  endtask

  task automatic long_record(input string path);
    int  file;
    real full_scale, start;

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("Error: cannot write %s", path);
      $finish(1);
    end
    full_scale = 8.0 * model.unit_current;
    start      = $realtime;
    for (int sample = -RecordSamples / 8; sample < RecordSamples; sample++) begin
      repeat (int'(RecordStepNs / ToneStepNs)) begin
        iin = full_scale * $sin(2.0 * Pi * RecordToneHz * ($realtime - start) * 1.0e-9);
        #(ToneStepNs);
      end
      if (sample >= 0) begin
        $fwrite(file, "%0.9e %0.9e\n", ($realtime - start) * 1.0e-9, iout);
      end
    end
    $fclose(file);
    iin = 0.0;
    $display("model_record_samples = %0d", RecordSamples);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin : sequence_run
    int   value;
    real  amplitude, gain_1k, f_a, f_b, g_a, g_b, f_next;
    int   step;
    logic found;
    string record;

    if ($value$plusargs("code=%d", value)) begin
      forced      = 1'b1;
      forced_code = 6'(value);
    end

    // calibration, from an en falling edge that resets kf_cal
    en = 1'b0;
    #(EnDelayNs);
    en = 1'b1;
    while (done !== 1'b1 && $realtime < DoneLimitNs) begin
      #(ClockPeriodNs);
    end
    if (done !== 1'b1) begin
      $display("Error: the model's calibration did not finish within %0.0f us", DoneLimitNs / 1000.0);
      $finish(1);
    end
    $display("model_done_us = %0.3f", ($realtime - EnDelayNs) / 1000.0);
    $display("model_code = %0d", code);
    #(20000.0);

    if ($value$plusargs("record=%s", record)) begin
      if (record == "linearity") begin
        linearity_record();
      end else begin
        long_record(record);
      end
    end

    // passband and cutoff, small signal
    amplitude = 0.05 * model.unit_current;
    tone_gain_db(PassbandHz, amplitude, gain_1k);
    $display("model_gain_1k_db = %0.4f", gain_1k);

    // secant search on the gain 3 dB below the passband
    f_a = 22000.0;
    f_b = 28000.0;
    tone_gain_db(f_a, amplitude, g_a);
    g_a = g_a - gain_1k + ThreeDb;
    tone_gain_db(f_b, amplitude, g_b);
    g_b = g_b - gain_1k + ThreeDb;
    found = 1'b0;
    for (step = 0; step < SecantLimit && !found; step++) begin
      if (g_b == g_a) break;
      f_next = f_b - g_b * (f_b - f_a) / (g_b - g_a);
      if (f_next < 1000.0 || f_next > 200000.0) break;
      f_a = f_b;
      g_a = g_b;
      f_b = f_next;
      tone_gain_db(f_b, amplitude, g_b);
      g_b = g_b - gain_1k + ThreeDb;
      found = (f_b - f_a < 1.0) && (f_a - f_b < 1.0);
    end
    if (!found) begin
      $display("Error: the model's -3 dB search did not converge");
      $finish(1);
    end
    $display("model_f3db_khz = %0.4f", f_b / 1000.0);
    $finish(0);
  end

endmodule
