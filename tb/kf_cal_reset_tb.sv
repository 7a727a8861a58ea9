// ---------------------------------------------------------------------------
// kf_cal_reset_tb.sv  known outputs of kf_cal after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kf_cal_reset_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam real ClockPeriodNs = 1000.0;
  localparam real EnPhaseNs     = 300.0;
  localparam real CrossNs       = 9000.0;
  localparam int  LowCycles     = 3;
  localparam int  StretchCycles = 180;
  localparam int  AbortCycles   = 57;
  localparam int  Outputs       = 13;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       en  = 1'bx;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       init;
  logic       cal_en;
  logic       reg_en;
  logic       ramp_rst;
  logic       ramp_short;
  logic       ramp_settle;
  logic       done;

  kf_cal dut (
    .clk            (clk),
    .en             (en),
    .cmp            (cmp),
    .code           (code),
    .init           (init),
    .cal_en         (cal_en),
    .reg_en         (reg_en),
    .ramp_rst       (ramp_rst),
    .ramp_short     (ramp_short),
    .ramp_settle    (ramp_settle),
    .done           (done)
  );

  always #(ClockPeriodNs / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------

  // cmp rises a fixed time after each release, so the search walks through
  // every phase without a ramp model.
  real released_at = -1.0;

  always @(negedge ramp_rst) released_at = $realtime;
  always @(posedge ramp_rst) released_at = -1.0;

  always #(5.0) begin
    cmp = (en === 1'b1) && (released_at >= 0.0) && ($realtime - released_at >= CrossNs);
  end

  // ---------------------------------------------------------------------------
  // Unknown output count
  // ---------------------------------------------------------------------------

  // Every output bit is read 1 ns after every clock edge once en has first
  // been low, which covers each interval between edges.
  logic        armed = 1'b0;
  int          samples = 0;
  int          unknown = 0;
  logic [Outputs-1:0] outputs_now;

  always @(clk) begin
    #1;
    if (armed) begin
      outputs_now = {reg_en, ramp_short, ramp_settle, done, ramp_rst, cal_en, init, code};
      samples = samples + 1;
      for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
        if ($isunknown(outputs_now[bit_index])) unknown = unknown + 1;
      end
      if ($isunknown(outputs_now)) begin
        $display("  unknown output %b at %0.1f us", outputs_now, $realtime / 1000.0);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  task automatic set_en(input logic value);
    @(posedge clk);
    #(EnPhaseNs);
    en = value;
  endtask

  initial begin : sequence_run
    // power-up, then a stretch past done
    set_en(1'b0);
    armed = 1'b1;
    repeat (LowCycles) @(posedge clk);
    set_en(1'b1);
    repeat (StretchCycles) @(posedge clk);
    if (done !== 1'b1) $display("  no done within %0d cycles", StretchCycles);

    // reset during a ramp, then a fresh stretch
    set_en(1'b0);
    repeat (LowCycles) @(posedge clk);
    set_en(1'b1);
    repeat (AbortCycles) @(posedge clk);
    set_en(1'b0);
    repeat (LowCycles) @(posedge clk);
    set_en(1'b1);
    repeat (StretchCycles) @(posedge clk);
    if (done !== 1'b1) $display("  no done within %0d cycles", StretchCycles);

    $display("reset test: %0d output samples, %0d unknown bits", samples, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
