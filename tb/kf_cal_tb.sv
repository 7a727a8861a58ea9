// ---------------------------------------------------------------------------
// kf_cal_tb.sv  self-checking testbench of the calibration search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kf_cal_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam real ClockPeriodNs = 1000.0;
  localparam real EnPhaseNs     = 300.0;
  localparam real RampNs        = 16000.0;
  localparam real CmpDelayNs    = 300.0;
  localparam real ModelStepNs   = 5.0;
  localparam real SettleTauNs   = 434.3;

  localparam int FirstRelease = 20;
  localparam int InitFall     = 12;
  localparam int BitPeriod    = 20;
  localparam int SettleCycle  = 1;
  localparam int LastReset    = 3;
  localparam int DoneEdge     = 140;
  localparam int HandCycles   = 3;
  localparam int EdgeLimit    = 300;
  localparam int Ramps        = 6;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       en  = 1'b0;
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
  // Ramp and comparator model
  // ---------------------------------------------------------------------------

  // The ramp current is (63 + code) / (63.5 + centre) of nominal, so cmp
  // rises before edge 16 for every code above the centre and after it for
  // the centre itself, which the search must return. The DAC follows the
  // code with a first-order lag. A fixed crossing time, when set, replaces
  // the ramp and holds cmp high until the next release.
  real  centre   = 27.0;
  real  lag_ns   = 0.0;
  real  fixed_ns = 0.0;
  real  current  = 0.0;
  real  charge   = 0.0;
  real  release_time;
  logic released = 1'b0;
  logic crossed;

  initial begin : ramp_model
    real goal;

    #(ModelStepNs / 2.0);
    forever begin
      goal = en ? (63.0 + code) / (63.5 + centre) : 0.0;
      if (lag_ns > 0.0) begin
        current = current + (goal - current) * (1.0 - $exp(-ModelStepNs / lag_ns));
      end else begin
        current = goal;
      end

      if (!en || !cal_en || ramp_rst) begin
        charge = 0.0;
      end else begin
        charge = charge + current * ModelStepNs;
      end

      if (fixed_ns > 0.0) begin
        cmp = en && released && ($realtime - release_time >= fixed_ns);
      end else begin
        crossed = en && (charge >= RampNs - CmpDelayNs);
        cmp <= #(CmpDelayNs) crossed;
      end
      #(ModelStepNs);
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence recorder
  // ---------------------------------------------------------------------------

  int   edges;
  int   releases;
  int   ramp_ends;
  int   release_edge [0:15];
  real  release_at   [0:15];
  real  ramp_end_at  [0:15];
  int   release_code [0:15];
  int   init_fall_edge;
  int   done_edge;
  real  done_at;
  real  cal_en_fall_at;
  real  reg_en_fall_at;
  real  en_rise_at;

  always @(posedge en) begin
    en_rise_at     = $realtime;
    edges          = 0;
    releases       = 0;
    ramp_ends      = 0;
    init_fall_edge = -1;
    done_edge      = -1;
    done_at        = -1.0;
    cal_en_fall_at = -1.0;
    reg_en_fall_at = -1.0;
    released       = 1'b0;
  end

  always @(posedge clk) begin
    edges = edges + 1;
  end

  always @(negedge ramp_rst) begin
    #0;
    if (en && cal_en && releases < 16) begin
      release_edge[releases] = edges;
      release_at[releases]   = $realtime;
      release_code[releases] = code;
      release_time           = $realtime;
      released               = 1'b1;
      releases               = releases + 1;
    end
  end

  always @(posedge ramp_rst) begin
    if (en && ramp_ends < releases) begin
      ramp_end_at[ramp_ends] = $realtime;
      ramp_ends              = ramp_ends + 1;
    end
  end

  always @(negedge init) begin
    if (en) init_fall_edge = edges;
  end

  always @(posedge done) begin
    done_edge = edges;
    done_at   = $realtime;
  end

  always @(negedge cal_en) begin
    if (en) cal_en_fall_at = $realtime;
  end

  always @(negedge reg_en) begin
    if (en) reg_en_fall_at = $realtime;
  end

  // Reset phases, checked 1 ns after each clock edge: ramp_short in the
  // first cycle of every reset, ramp_settle from the second cycle until the
  // falling edge of the last, neither while the ramp runs.
  int   reset_cycle;
  int   phase_errors;
  int   shorts;
  int   settles;
  logic reset_before;

  always @(posedge en) begin
    reset_cycle  = -1;
    phase_errors = 0;
    shorts       = 0;
    settles      = 0;
    reset_before = 1'b0;
  end

  always @(posedge clk) begin
    #1;
    if (en) begin
      if (ramp_rst === 1'b1) begin
        reset_cycle = reset_before ? reset_cycle + 1 : 0;
      end else begin
        reset_cycle = -1;
      end
      reset_before = (ramp_rst === 1'b1);
      if (ramp_short === 1'b1) shorts = shorts + 1;
      if (ramp_settle === 1'b1 && reset_cycle == SettleCycle) settles = settles + 1;
      if (ramp_short !== (reset_cycle == 0)) phase_errors = phase_errors + 1;
      if (ramp_settle !== (reset_cycle >= SettleCycle)) phase_errors = phase_errors + 1;
    end
  end

  always @(negedge clk) begin
    #1;
    if (en) begin
      if (ramp_settle !== (reset_cycle >= SettleCycle && reset_cycle < LastReset)) begin
        phase_errors = phase_errors + 1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Unknown output monitor
  // ---------------------------------------------------------------------------

  // Icarus reports a concatenation as unknown, so the outputs are copied
  // into one vector before the test.
  int          unknown_samples = 0;
  logic [12:0] outputs_now;

  always @(clk or en or code or init or cal_en or reg_en or ramp_rst or ramp_short
           or ramp_settle or done) begin
    #0;
    outputs_now = {reg_en, ramp_short, ramp_settle, done, ramp_rst, cal_en, init, code};
    if ($isunknown(outputs_now)) begin
      unknown_samples = unknown_samples + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int targets [0:6] = '{0, 1, 9, 27, 50, 62, 63};
  int passed = 0;
  int failed = 0;
  int misses = 0;

  function automatic void miss(input string text);
    $display("  miss: %s", text);
    misses = misses + 1;
  endfunction

  function automatic void report(input string name);
    if (misses == 0) begin
      $display("pass  %s", name);
      passed = passed + 1;
    end else begin
      $display("FAIL  %s", name);
      failed = failed + 1;
    end
    misses = 0;
  endfunction

  function automatic logic outputs_idle();
    return code === 6'b0 && init === 1'b0 && cal_en === 1'b0 && reg_en === 1'b0
        && ramp_rst === 1'b0 && ramp_short === 1'b0 && ramp_settle === 1'b0
        && done === 1'b0;
  endfunction

  // ---------------------------------------------------------------------------
  // Search runner
  // ---------------------------------------------------------------------------

  task automatic power_down(input int cycles);
    @(posedge clk);
    #(EnPhaseNs);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  task automatic start_search(input real ramp_centre, input real lag, input real fixed);
    centre   = ramp_centre;
    lag_ns   = lag;
    fixed_ns = fixed;
    @(posedge clk);
    #(EnPhaseNs);
    en = 1'b1;
    #1;
    if (!(init === 1'b1 && cal_en === 1'b1 && reg_en === 1'b1 && ramp_rst === 1'b0
          && ramp_short === 1'b0 && ramp_settle === 1'b0 && done === 1'b0
          && code === 6'b100000)) begin
      miss($sformatf("start outputs init %b cal_en %b reg_en %b ramp_rst %b phases %b%b",
                     init, cal_en, reg_en, ramp_rst, ramp_short, ramp_settle));
      miss($sformatf("start outputs done %b code %b", done, code));
    end
  endtask

  task automatic wait_done();
    int count = 0;
    while (!done && count < EdgeLimit) begin
      @(posedge clk);
      count = count + 1;
    end
    #1;
  endtask

  task automatic check_search(input int expected);
    if (done !== 1'b1) begin
      miss($sformatf("no done within %0d edges", EdgeLimit));
      return;
    end
    if (code !== 6'(expected)) miss($sformatf("code %0d, expected %0d", code, expected));
    if (done_edge != DoneEdge) miss($sformatf("done at edge %0d, expected %0d", done_edge, DoneEdge));
    if (cal_en_fall_at != done_at - HandCycles * ClockPeriodNs) begin
      miss($sformatf("cal_en fell %0.1f ns before done", done_at - cal_en_fall_at));
    end
    if (reg_en_fall_at != done_at) miss("reg_en did not fall with done");
    if (cal_en !== 1'b0 || ramp_rst !== 1'b0 || init !== 1'b0 || ramp_short !== 1'b0
        || ramp_settle !== 1'b0) begin
      miss("calibration outputs not idle at done");
    end
    if (phase_errors != 0) miss($sformatf("%0d reset phase errors", phase_errors));
    if (shorts != Ramps + 1) miss($sformatf("%0d short phases, expected %0d", shorts, Ramps + 1));
    if (settles != Ramps) miss($sformatf("%0d settle phases, expected %0d", settles, Ramps));
    if (init_fall_edge != InitFall) miss($sformatf("init fell at edge %0d", init_fall_edge));
    if (releases != Ramps) miss($sformatf("%0d ramps, expected %0d", releases, Ramps));
    for (int k = 0; k < releases && k < Ramps; k++) begin
      if (release_edge[k] != FirstRelease + BitPeriod * k) begin
        miss($sformatf("ramp %0d released at edge %0d", k, release_edge[k]));
      end
      if (k < ramp_ends && ramp_end_at[k] - release_at[k] != RampNs) begin
        miss($sformatf("ramp %0d sampled %0.1f ns after release", k, ramp_end_at[k] - release_at[k]));
      end
      if (release_code[k][5 - k] !== 1'b1 || (release_code[k] & ((1 << (5 - k)) - 1)) != 0) begin
        miss($sformatf("ramp %0d trial code %b", k, release_code[k][5:0]));
      end
    end
    if (done_at - en_rise_at < 1000.0 * (DoneEdge - 1) || done_at - en_rise_at > 1000.0 * DoneEdge) begin
      miss($sformatf("done %0.1f us after en", (done_at - en_rise_at) / 1000.0));
    end
  endtask

  task automatic search_case(input string name, input real ramp_centre, input real lag,
                             input real fixed, input int expected);
    start_search(ramp_centre, lag, fixed);
    wait_done();
    check_search(expected);
    report(name);
    power_down(3);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin : cases
    int sweep_misses;
    int gated_edges;
    logic [5:0] held_code;

    // idle while en is low
    repeat (4) @(posedge clk);
    #(EnPhaseNs);
    if (!outputs_idle()) miss("outputs not idle with en low");
    report("idle with en low");

    // targets
    foreach (targets[i]) begin
      search_case($sformatf("search target %0d", targets[i]), targets[i], 0.0, 0.0, targets[i]);
    end

    // saturation
    search_case("search below range gives 0", -2.0, 0.0, 0.0, 0);
    search_case("search above range gives 63", 66.0, 0.0, 0.0, 63);

    // crossing 10 ns either side of edge 16
    search_case("cmp 10 ns before edge 16 clears every bit", 0.0, 0.0, RampNs - 10.0, 0);
    search_case("cmp 10 ns after edge 16 keeps every bit", 0.0, 0.0, RampNs + 10.0, 63);

    // DAC lag of 0.1 % in 3 us over every target
    sweep_misses = 0;
    for (int target = 0; target < 64; target++) begin
      start_search(target, SettleTauNs, 0.0);
      wait_done();
      check_search(target);
      if (misses != 0) begin
        $display("  target %0d ended at code %0d", target, code);
        sweep_misses = sweep_misses + 1;
      end
      misses = 0;
      power_down(3);
    end
    if (sweep_misses != 0) miss($sformatf("%0d of 64 targets missed", sweep_misses));
    report("every target with 434 ns DAC lag");

    // clock stops after done
    start_search(27.0, 0.0, 0.0);
    wait_done();
    check_search(27);
    held_code   = code;
    gated_edges = 0;
    fork
      begin : count_gated
        forever @(posedge dut.clk_gated) gated_edges = gated_edges + 1;
      end
      begin
        repeat (20) @(posedge clk);
        disable count_gated;
      end
    join
    if (gated_edges != 0) miss($sformatf("%0d gated clock edges after done", gated_edges));
    if (code !== held_code || done !== 1'b1) miss("outputs moved after done");
    report("clock stopped and code held after done");

    // en low after done
    @(posedge clk);
    #(EnPhaseNs);
    en = 1'b0;
    #1;
    if (!outputs_idle()) miss("outputs not idle 1 ns after en fell");
    if (dut.stop_q !== 1'b0) miss("clock gate not cleared with en low");
    repeat (3) @(posedge clk);
    report("en low after done idles at once");

    search_case("fresh search after done, target 40", 40.0, 0.0, 0.0, 40);

    // en low during a ramp
    start_search(12.0, 0.0, 0.0);
    repeat (57) @(posedge clk);
    #(EnPhaseNs);
    en = 1'b0;
    #1;
    if (!outputs_idle()) miss("outputs not idle 1 ns after en fell");
    report("en low during a ramp idles at once");
    repeat (3) @(posedge clk);
    search_case("fresh search after abort, target 12", 12.0, 0.0, 0.0, 12);

    // en low during the start window
    start_search(50.0, 0.0, 0.0);
    repeat (4) @(posedge clk);
    #(EnPhaseNs);
    en = 1'b0;
    #1;
    if (!outputs_idle()) miss("outputs not idle 1 ns after en fell");
    report("en low during start idles at once");
    repeat (3) @(posedge clk);
    search_case("fresh search after start abort, target 50", 50.0, 0.0, 0.0, 50);

    // unknown outputs over the whole run
    $display("unknown output samples: %0d", unknown_samples);
    if (unknown_samples != 0) miss("unknown outputs seen");
    report("no unknown outputs from time 0");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
