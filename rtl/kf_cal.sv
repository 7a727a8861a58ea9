// ---------------------------------------------------------------------------
// kf_cal.sv  successive-approximation trim of the bias DAC
// ---------------------------------------------------------------------------

module kf_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       init,
  output logic       cal_en,
  output logic       ramp_rst,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Sequence constants
  // ---------------------------------------------------------------------------

  localparam int unsigned StartCycles = 24;
  localparam int unsigned SyncCycles  = 2;
  localparam int unsigned RampCycles  = 16;
  localparam int unsigned ResetCycles = 4;
  localparam int unsigned CodeBits    = 6;
  localparam int unsigned LastStep    = CodeBits - 1;

  localparam logic [CodeBits-1:0] CodeStart = 6'b100000;

  // The state bits are flags that drive the outputs directly (start over,
  // ramp running, done), so no output decode can glitch.
  typedef enum logic [2:0] {
    StStart     = 3'b000,
    StRampReset = 3'b001,
    StRamp      = 3'b011,
    StDone      = 3'b101
  } state_e;

  // search registers
  state_e              state_q, state_d;
  logic [4:0]          count_q, count_d;
  logic                arm_q, arm_d;
  logic [2:0]          step_q, step_d;
  logic [CodeBits-1:0] code_q, code_d;

  // synchronisers and clock gate
  logic [1:0] rst_sync_q;
  logic       rst_n;
  logic       stop_q;
  logic       clk_gated;
  logic       cmp_meta_q;
  logic       cmp_sync_q;

  // ---------------------------------------------------------------------------
  // Reset and clock gate
  // ---------------------------------------------------------------------------

  // reset synchroniser
  always_ff @(posedge clk or negedge en) begin : reset_sync
    if (!en) begin
      rst_sync_q <= '0;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  // The stop flag changes on the falling edge only, while clk is low, so
  // the AND gate never clips a clock pulse. en low clears it at once.
  always_ff @(negedge clk or negedge rst_n) begin : clock_stop
    if (!rst_n) begin
      stop_q <= 1'b0;
    end else begin
      stop_q <= (state_q == StDone);
    end
  end

  assign clk_gated = clk & ~stop_q;

  // ---------------------------------------------------------------------------
  // Comparator synchroniser
  // ---------------------------------------------------------------------------

  // The bit is decided by cmp as the first flop samples it at the 16th rising
  // edge after the release edge. The second flop runs on the falling edge, so
  // the decision reaches the code at edge 17, three periods before the next
  // release, and still has half a period to resolve.
  always_ff @(posedge clk_gated or negedge rst_n) begin : cmp_sample
    if (!rst_n) begin
      cmp_meta_q <= 1'b0;
    end else begin
      cmp_meta_q <= cmp;
    end
  end

  always_ff @(negedge clk_gated or negedge rst_n) begin : cmp_resolve
    if (!rst_n) begin
      cmp_sync_q <= 1'b0;
    end else begin
      cmp_sync_q <= cmp_meta_q;
    end
  end

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------

  always_comb begin : sequence_next
    logic [CodeBits-1:0] code_now;
    logic [CodeBits-1:0] trial;

    state_d  = state_q;
    count_d  = count_q + 5'd1;
    arm_d    = arm_q;
    step_d   = step_q;
    code_d   = code_q;
    code_now = code_q ^ CodeStart;
    trial    = CodeStart >> step_q;

    unique case (state_q)
      StStart: begin
        // The replica idles with its ramp free while the bias lines settle,
        // and gets one whole reset before the first release, because its
        // reset level is only set up by a rising edge of ramp_rst.
        if (count_q == 5'(StartCycles - SyncCycles - ResetCycles - 1)) begin
          arm_d = 1'b1;
        end
        // the reset synchroniser takes two of the start cycles
        if (count_q == 5'(StartCycles - SyncCycles - 1)) begin
          state_d = StRamp;
          count_d = '0;
        end
      end

      StRamp: begin
        if (count_q == 5'(RampCycles - 1)) begin
          state_d = StRampReset;
          count_d = '0;
        end
      end

      StRampReset: begin
        // keep bit 5 - step unless the ramp had crossed
        if (count_q == '0) begin
          code_now = (code_now & ~trial) | (cmp_sync_q ? '0 : trial) | (trial >> 1);
          code_d   = code_now ^ CodeStart;
          if (step_q == 3'(LastStep)) begin
            state_d = StDone;
          end else begin
            step_d = step_q + 3'd1;
          end
        end else if (count_q == 5'(ResetCycles - 1)) begin
          state_d = StRamp;
          count_d = '0;
        end
      end

      StDone: begin
        count_d = count_q;
      end

      default: begin
        state_d = StStart;
        count_d = '0;
      end
    endcase
  end

  // Bit 5 of the code is stored inverted, so that the all-zero state is the
  // reset state (a two-state simulator starts there without a reset edge).
  always_ff @(posedge clk_gated or negedge rst_n) begin : sequence_regs
    if (!rst_n) begin
      state_q <= StStart;
      count_q <= '0;
      arm_q   <= 1'b0;
      step_q  <= '0;
      code_q  <= '0;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
      arm_q   <= arm_d;
      step_q  <= step_d;
      code_q  <= code_d;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // en gates every output, so that the pins idle at once when en falls and
  // show the start values at once when it rises.
  assign init     = en & ~state_q[0];
  assign ramp_rst = en & ~state_q[1] & ~state_q[2] & (state_q[0] | arm_q);
  assign cal_en   = en & ~state_q[2];
  assign done     = en &  state_q[2];
  assign code     = {CodeBits{en}} & (code_q ^ CodeStart);

endmodule
