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
  output logic       reg_en,
  output logic       ramp_rst,
  output logic       ramp_short,
  output logic       ramp_settle,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Sequence constants
  // ---------------------------------------------------------------------------

  localparam int unsigned StartCycles = 20;
  localparam int unsigned InitCycles  = 12;
  localparam int unsigned SyncCycles  = 2;
  localparam int unsigned RampCycles  = 16;
  localparam int unsigned ResetCycles = 4;
  localparam int unsigned SettleFrom  = 1;
  localparam int unsigned HandCycles  = 3;
  localparam int unsigned CodeBits    = 6;
  localparam int unsigned LastStep    = CodeBits - 1;

  localparam logic [CodeBits-1:0] CodeStart = 6'b100000;

  // The state bits are flags that drive the outputs directly (start over,
  // ramp running, search finished), so no output decode can glitch.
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
  logic                init_end_q, init_end_d;
  logic                short_q, short_d;
  logic                settle_q, settle_d;
  logic                settle_end_q;
  logic                done_q, done_d;
  logic [2:0]          step_q, step_d;
  logic [CodeBits-1:0] code_q, code_d;

  // synchronisers and clock gate
  logic [1:0] rst_sync_q;
  logic       rst_n;
  logic       stop_q;
  logic       clk_gated;
  logic       cmp_meta_q;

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
      stop_q <= done_q;
    end
  end

  assign clk_gated = clk & ~stop_q;

  // ---------------------------------------------------------------------------
  // Comparator synchroniser
  // ---------------------------------------------------------------------------

  // The bit is decided by cmp as this flop samples it at the 16th rising
  // edge after the release edge. The code register takes the decision on the
  // next falling edge, which leaves the flop half a period to resolve and the
  // DAC three and a half periods to settle before the next release.
  always_ff @(posedge clk_gated or negedge rst_n) begin : cmp_sample
    if (!rst_n) begin
      cmp_meta_q <= 1'b0;
    end else begin
      cmp_meta_q <= cmp;
    end
  end

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------

  // keep bit 5 - step unless the ramp had crossed
  always_comb begin : code_next
    logic [CodeBits-1:0] code_now;
    logic [CodeBits-1:0] trial;

    code_now = code_q ^ CodeStart;
    trial    = CodeStart >> step_q;
    code_now = (code_now & ~trial) | (cmp_meta_q ? '0 : trial) | (trial >> 1);
    code_d   = code_now ^ CodeStart;
  end

  always_comb begin : sequence_next
    state_d     = state_q;
    count_d     = count_q + 5'd1;
    arm_d       = arm_q;
    init_end_d  = init_end_q;
    short_d     = 1'b0;
    settle_d    = settle_q;
    done_d      = done_q;
    step_d      = step_q;

    unique case (state_q)
      StStart: begin
        // The replica idles with its ramp free while the bias lines settle,
        // then gets one whole reset before the first release.
        if (count_q == 5'(InitCycles - SyncCycles - 1)) begin
          init_end_d = 1'b1;
        end
        if (count_q == 5'(StartCycles - SyncCycles - ResetCycles - 1)) begin
          arm_d   = 1'b1;
          short_d = 1'b1;
        end
        if (count_q == 5'(StartCycles - SyncCycles - ResetCycles + SettleFrom - 1)) begin
          settle_d = 1'b1;
        end
        // the reset synchroniser takes two of the start cycles
        if (count_q == 5'(StartCycles - SyncCycles - 1)) begin
          state_d  = StRamp;
          count_d  = '0;
          settle_d = 1'b0;
        end
      end

      StRamp: begin
        if (count_q == 5'(RampCycles - 1)) begin
          state_d = StRampReset;
          count_d = '0;
          short_d = 1'b1;
        end
      end

      StRampReset: begin
        if (count_q == '0) begin
          if (step_q == 3'(LastStep)) begin
            state_d = StDone;
            count_d = '0;
          end else begin
            step_d = step_q + 3'd1;
          end
        end else if (count_q == 5'(ResetCycles - 1)) begin
          state_d  = StRamp;
          count_d  = '0;
          settle_d = 1'b0;
        end
        if (count_q == 5'(SettleFrom - 1) && state_d == StRampReset) begin
          settle_d = 1'b1;
        end
      end

      // The replica is off from here on, while pb stays regulated for the
      // hand-over cycles and absorbs the charge its units kick onto the line.
      StDone: begin
        settle_d = 1'b0;
        if (done_q) begin
          count_d = count_q;
        end
        if (count_q == 5'(HandCycles - 1)) begin
          done_d = 1'b1;
        end
      end

      default: begin
        state_d  = StStart;
        count_d  = '0;
        settle_d = 1'b0;
      end
    endcase
  end

  always_ff @(posedge clk_gated or negedge rst_n) begin : sequence_regs
    if (!rst_n) begin
      state_q     <= StStart;
      count_q     <= '0;
      arm_q       <= 1'b0;
      init_end_q  <= 1'b0;
      short_q     <= 1'b0;
      settle_q    <= 1'b0;
      done_q      <= 1'b0;
      step_q      <= '0;
    end else begin
      state_q     <= state_d;
      count_q     <= count_d;
      arm_q       <= arm_d;
      init_end_q  <= init_end_d;
      short_q     <= short_d;
      settle_q    <= settle_d;
      done_q      <= done_d;
      step_q      <= step_d;
    end
  end

  // Bit 5 of the code is stored inverted, so that the all-zero state is the
  // reset state (a two-state simulator starts there without a reset edge).
  always_ff @(negedge clk_gated or negedge rst_n) begin : code_update
    if (!rst_n) begin
      code_q <= '0;
    end else if (state_q == StRampReset && count_q == '0) begin
      code_q <= code_d;
    end
  end

  // The settle phase ends on the falling edge before release, so the hold
  // switch is open before the release edge moves the shared follower.
  always_ff @(negedge clk_gated or negedge rst_n) begin : settle_end
    if (!rst_n) begin
      settle_end_q <= 1'b0;
    end else begin
      settle_end_q <= (state_q == StRampReset && count_q == 5'(ResetCycles - 1))
                   || (state_q == StStart && count_q == 5'(StartCycles - SyncCycles - 1));
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // init lasts 12 cycles, so that the lines it speeds up have settled again
  // well before the first release. Each reset shorts the ramp capacitor in
  // its first cycle and holds the ramp on the shared follower from the
  // second until half a cycle before release. en gates every output, so that
  // the pins idle at once when en falls and show the start values at once
  // when it rises. reg_en keeps pb regulated until done, three cycles after
  // the replica and comparator are switched off.
  assign init           = en & ~state_q[0] & ~init_end_q;
  assign ramp_rst       = en & ~state_q[1] & ~state_q[2] & (state_q[0] | arm_q);
  assign ramp_short     = en & short_q;
  assign ramp_settle    = en & settle_q & ~settle_end_q;
  assign cal_en         = en & ~state_q[2];
  assign reg_en         = en & ~done_q;
  assign done           = en &  done_q;
  assign code           = {CodeBits{en}} & (code_q ^ CodeStart);

endmodule
