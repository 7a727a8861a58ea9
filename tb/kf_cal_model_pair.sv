// ---------------------------------------------------------------------------
// kf_cal_model_pair.sv  kf_cal driving one model instance
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kf_cal_model_pair #(
  parameter real CrossCode = 32.0,
  parameter real CrossNs   = 16000.0,
  parameter real StepNs    = 20.0
) (
  input  logic       clk,
  input  logic       en,
  output logic       cmp,
  output logic [5:0] code,
  output logic       init,
  output logic       cal_en,
  output logic       reg_en,
  output logic       ramp_rst,
  output logic       ramp_short,
  output logic       ramp_settle,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Ramp
  // ---------------------------------------------------------------------------

  localparam real TempC          = 27.0;
  localparam real IptatA         = 100.0e-9;
  localparam real DacFixed       = 63.0;
  localparam real DacDivider     = 96.0;
  localparam real RampK          = 34.0 / 21.0;
  localparam real RampF          = 10.22e-12;
  localparam real ThresholdN     = 2.2;
  localparam real ThresholdRatio = 64.0;
  localparam real CmpDelayNs     = 270.0;
  localparam real Boltzmann      = 1.380649e-23;
  localparam real Charge         = 1.602176634e-19;

  // The DAC gain makes cmp rise exactly CrossNs after release at code
  // CrossCode, which may lie between codes.
  localparam real TripV   = ThresholdN * Boltzmann * (TempC + 273.15) / Charge * $ln(ThresholdRatio);
  localparam real DacGain = RampF * TripV * DacDivider
                          / (RampK * (DacFixed + CrossCode) * IptatA * (CrossNs - CmpDelayNs) * 1.0e-9);

  // ---------------------------------------------------------------------------
  // Logic and model
  // ---------------------------------------------------------------------------

  real iout;

  kf_cal cal (
    .clk         (clk),
    .en          (en),
    .cmp         (cmp),
    .code        (code),
    .init        (init),
    .cal_en      (cal_en),
    .reg_en      (reg_en),
    .ramp_rst    (ramp_rst),
    .ramp_short  (ramp_short),
    .ramp_settle (ramp_settle),
    .done        (done)
  );

  // The ramp is set here in full, so that the crossings stay where they are
  // placed whatever the model's own defaults are.
  kf_model #(
    .STEP_NS         (StepNs),
    .TEMP_C          (TempC),
    .IPTAT           (IptatA),
    .DAC_GAIN        (DacGain),
    .DAC_FIXED       (DacFixed),
    .DAC_DIVIDER     (DacDivider),
    .K_RAMP          (RampK),
    .C_RAMP          (RampF),
    .N_THRESHOLD     (ThresholdN),
    .THRESHOLD_RATIO (ThresholdRatio),
    .RESET_LEVEL_V   (0.0),
    .CMP_OFFSET_V    (0.0),
    .CMP_DELAY_NS    (CmpDelayNs)
  ) model (
    .en          (en),
    .init        (init),
    .cal_en      (cal_en),
    .reg_en      (reg_en),
    .ramp_rst    (ramp_rst),
    .ramp_short  (ramp_short),
    .ramp_settle (ramp_settle),
    .code        (code),
    .iin         (0.0),
    .cmp         (cmp),
    .iout        (iout)
  );

endmodule
