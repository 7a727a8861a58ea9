// ---------------------------------------------------------------------------
// kf_cal_model_tb.sv  self-checking bench of kf_cal around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kf_cal_model_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam real ClockPeriodNs = 1000.0;
  localparam real EnPhaseNs     = 300.0;
  localparam real SampleNs      = 16.0 * ClockPeriodNs;
  localparam real EdgeNs        = 10.0;
  localparam real StepNs        = 20.0;
  localparam real EdgeStepNs    = 2.0;
  localparam int  DoneEdge      = 140;
  localparam int  DoneLimit     = 200;
  localparam int  HoldCycles    = 20;
  localparam int  LowCycles     = 3;
  localparam int  Targets       = 64;
  localparam int  EdgeCases     = 8;
  localparam int  AbortTarget   = 40;
  localparam int  WatchdogCycles = 1000;

  // ---------------------------------------------------------------------------
  // Clock and bookkeeping
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  always #(ClockPeriodNs / 2.0) clk = ~clk;

  int checks   = 0;
  int failures = 0;
  int finished = 0;

  function automatic void expect_true(input logic condition, input string text);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("  FAIL %s", text);
    end
  endfunction

  // en changes away from the clock edges, as an asynchronous input does
  task automatic en_phase();
    @(posedge clk);
    #(EnPhaseNs);
  endtask

  // ---------------------------------------------------------------------------
  // Every target code
  // ---------------------------------------------------------------------------

  // The target's ramp crosses half a code after the sample, so the search
  // must keep the target and clear every code above it.
  logic       sweep_en = 1'b0;
  logic [5:0] sweep_code [Targets];
  logic       sweep_done [Targets];

  for (genvar target = 0; target < Targets; target++) begin : g_target
    kf_cal_model_pair #(
      .CrossCode (target + 0.5),
      .CrossNs   (SampleNs),
      .StepNs    (StepNs)
    ) pair (
      .clk (clk), .en (sweep_en), .code (sweep_code[target]), .done (sweep_done[target]),
      .cmp (), .init (), .cal_en (), .reg_en (), .ramp_rst (), .ramp_short (), .ramp_settle ()
    );
  end

  // ---------------------------------------------------------------------------
  // Crossings near the sampling edge
  // ---------------------------------------------------------------------------

  // The trial code's ramp crosses 10 ns before or after the 16th edge after
  // release. Before clears that code, after keeps it.
  function automatic int edge_trial(input int index);
    case (index / 2)
      0:       return 1;
      1:       return 27;
      2:       return 32;
      default: return 63;
    endcase
  endfunction

  function automatic int edge_after(input int index);
    return index % 2;
  endfunction

  logic       edge_en = 1'b0;
  logic [5:0] edge_code [EdgeCases];
  logic       edge_done [EdgeCases];

  for (genvar index = 0; index < EdgeCases; index++) begin : g_edge
    kf_cal_model_pair #(
      .CrossCode (edge_trial(index)),
      .CrossNs   (SampleNs + (edge_after(index) ? EdgeNs : -EdgeNs)),
      .StepNs    (EdgeStepNs)
    ) pair (
      .clk (clk), .en (edge_en), .code (edge_code[index]), .done (edge_done[index]),
      .cmp (), .init (), .cal_en (), .reg_en (), .ramp_rst (), .ramp_short (), .ramp_settle ()
    );
  end

  // ---------------------------------------------------------------------------
  // en dropped in the start window, in a ramp and after done
  // ---------------------------------------------------------------------------

  localparam int Aborts = 3;

  logic       abort_en [Aborts] = '{1'b0, 1'b0, 1'b0};
  logic [5:0] abort_code [Aborts];
  logic       abort_init [Aborts];
  logic       abort_cal_en [Aborts];
  logic       abort_reg_en [Aborts];
  logic       abort_rst [Aborts];
  logic       abort_short [Aborts];
  logic       abort_settle [Aborts];
  logic       abort_done [Aborts];
  logic       abort_stop [Aborts];

  for (genvar index = 0; index < Aborts; index++) begin : g_abort
    kf_cal_model_pair #(
      .CrossCode (AbortTarget + 0.5),
      .CrossNs   (SampleNs),
      .StepNs    (StepNs)
    ) pair (
      .clk (clk), .en (abort_en[index]), .cmp (), .code (abort_code[index]),
      .init (abort_init[index]), .cal_en (abort_cal_en[index]), .reg_en (abort_reg_en[index]),
      .ramp_rst (abort_rst[index]), .ramp_short (abort_short[index]),
      .ramp_settle (abort_settle[index]), .done (abort_done[index])
    );
    assign abort_stop[index] = pair.cal.stop_q;
  end

  function automatic logic abort_idle(input int index);
    return abort_code[index] === 6'b0 && abort_init[index] === 1'b0
        && abort_cal_en[index] === 1'b0 && abort_reg_en[index] === 1'b0
        && abort_rst[index] === 1'b0 && abort_short[index] === 1'b0
        && abort_settle[index] === 1'b0 && abort_done[index] === 1'b0;
  endfunction

  // Edges are counted from the one after en rises, each read 1 ns late so
  // that done has taken the value of that edge.
  task automatic abort_search(input int index, input string when);
    int edges;
    edges = 0;
    while (abort_done[index] !== 1'b1 && edges < DoneLimit) begin
      @(posedge clk);
      #1;
      edges = edges + 1;
    end
    expect_true(abort_done[index] === 1'b1, $sformatf("%s: no done within %0d edges", when, DoneLimit));
    expect_true(edges == DoneEdge, $sformatf("%s: done at edge %0d, expected %0d", when, edges, DoneEdge));
    expect_true(abort_code[index] === 6'(AbortTarget),
                $sformatf("%s: code %0d, expected %0d", when, abort_code[index], AbortTarget));
  endtask

  // phase is {init, cal_en, ramp_rst, done} just before en falls
  task automatic abort_case(input int index, input int cycles_high, input logic [3:0] phase,
                            input string when);
    en_phase();
    abort_en[index] = 1'b1;
    if (cycles_high > 0) begin
      repeat (cycles_high) @(posedge clk);
    end else begin
      abort_search(index, {"first search ", when});
      repeat (HoldCycles) @(posedge clk);
    end
    en_phase();
    expect_true({abort_init[index], abort_cal_en[index], abort_rst[index], abort_done[index]} === phase,
                $sformatf("not in the intended phase before en fell %s", when));
    abort_en[index] = 1'b0;
    #1;
    expect_true(abort_idle(index), $sformatf("outputs not idle 1 ns after en fell %s", when));
    expect_true(abort_stop[index] === 1'b0, $sformatf("clock gate not open with en low %s", when));
    repeat (LowCycles) @(posedge clk);
    en_phase();
    abort_en[index] = 1'b1;
    abort_search(index, {"search after en fell ", when});
    finished = finished + 1;
  endtask

  // The third ramp runs from edge 64 to 80 after en.
  initial abort_case(0, 4, 4'b1100, "in the start window");
  initial abort_case(1, 66, 4'b0100, "in the third ramp");
  initial abort_case(2, 0, 4'b0001, "after done");

  // ---------------------------------------------------------------------------
  // Targets and edges
  // ---------------------------------------------------------------------------

  function automatic logic sweep_finished();
    for (int target = 0; target < Targets; target++) begin
      if (sweep_done[target] !== 1'b1) return 1'b0;
    end
    return 1'b1;
  endfunction

  initial begin : sweep_run
    int         edges;
    int         missed;
    int         expected;
    logic [5:0] held [Targets];

    en_phase();
    sweep_en = 1'b1;
    edge_en  = 1'b1;
    edges    = 0;
    while (!sweep_finished() && edges < DoneLimit) begin
      @(posedge clk);
      #1;
      edges = edges + 1;
    end

    // every target
    missed = 0;
    for (int target = 0; target < Targets; target++) begin
      if (sweep_done[target] !== 1'b1 || sweep_code[target] !== 6'(target)) begin
        $display("  target %0d: done %b, code %0d", target, sweep_done[target], sweep_code[target]);
        missed = missed + 1;
      end
      held[target] = sweep_code[target];
    end
    expect_true(missed == 0, $sformatf("%0d of %0d targets missed", missed, Targets));
    expect_true(edges == DoneEdge, $sformatf("targets done at edge %0d, expected %0d", edges, DoneEdge));

    // near the sampling edge
    for (int index = 0; index < EdgeCases; index++) begin
      expected = edge_after(index) ? edge_trial(index) : edge_trial(index) - 1;
      expect_true(edge_done[index] === 1'b1 && edge_code[index] === 6'(expected),
                  $sformatf("code %0d crossing %0.0f ns %s edge 16: done %b, code %0d, expected %0d",
                            edge_trial(index), EdgeNs, edge_after(index) ? "after" : "before",
                            edge_done[index], edge_code[index], expected));
    end

    // code held and clock stopped after done
    repeat (HoldCycles) @(posedge clk);
    missed = 0;
    for (int target = 0; target < Targets; target++) begin
      if (sweep_done[target] !== 1'b1 || sweep_code[target] !== held[target]) missed = missed + 1;
    end
    expect_true(missed == 0, $sformatf("%0d codes moved after done", missed));
    expect_true(g_target[0].pair.cal.stop_q === 1'b1 && g_target[Targets - 1].pair.cal.stop_q === 1'b1,
                "clock gate not closed after done");

    // The idle models still step, so they are switched off.
    sweep_en = 1'b0;
    edge_en  = 1'b0;
    finished = finished + 1;
  end

  // ---------------------------------------------------------------------------
  // End
  // ---------------------------------------------------------------------------

  initial begin : summary
    wait (finished == Aborts + 1);
    $display("logic bench: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A search that never ends must not hang the bench.
  initial begin : watchdog
    repeat (WatchdogCycles) @(posedge clk);
    $fatal(1, "logic bench: not finished after %0d cycles, %0d checks run", WatchdogCycles, checks);
  end

endmodule
