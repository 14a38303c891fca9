`timescale 1ns / 1ps

// Self-checking bench of cal_sar around the behavioural trap, clocked through the gate of its own enable
module cal_sar_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real LOCK_LIMIT_NS  = 600.0;
  localparam int  END_CYCLES     = 100;
  localparam int  HOLD_CYCLES    = 200;
  localparam int  CASES          = 49;

  // The back-off as designed, kept here rather than read from the design: the pedestal is qcell's six
  // always-on units, and 1 - k = 92/256 (k = 0.64) comes from the model's deepest-notch code.
  localparam int  PEDESTAL_UNITS = 6;
  localparam int  KEEP_Q8        = 92;
  localparam int  SAFE_CODE      = 0;
  localparam int  ANY_TIME       = -1;

  // Trap 2's offsets of the two extra instances, large enough to saturate at both ends over c_cal's range of
  // 0 to 7. They differ in sign, so a swapped mode select is seen too.
  localparam int  TEST_DEEP      = -3;
  localparam int  TEST_WIDE      = 27;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide  = 1'b0;
  logic       grows;
  logic       logic_clk;
  logic [4:0] code;
  logic [4:0] code_b;
  logic [4:0] code_b_deep;
  logic [4:0] code_b_wide;
  logic       kick;
  logic       track;
  logic       cal_done;
  logic       cal_err;
  logic       clk_cmp_en;
  logic       detector_en;
  logic       logic_clk_en;

  always #(HALF_PERIOD_NS) clk = ~clk;

  clock_gate gate (.clk(clk), .enable(logic_clk_en), .gated(logic_clk));

  cal_sar dut (
    .clk(logic_clk), .rst_n(rst_n), .grows(grows), .wide(wide), .code(code), .code_b(code_b), .kick(kick),
    .track(track), .cal_done(cal_done), .cal_err(cal_err), .clk_cmp_en(clk_cmp_en), .detector_en(detector_en),
    .logic_clk_en(logic_clk_en)
  );

  // the same search with test offsets, one instance in each mode; only trap 2's code is read
  cal_sar #(.OFFSET_DEEP(TEST_DEEP), .OFFSET_WIDE(TEST_WIDE)) deep_dut (
    .clk(logic_clk), .rst_n(rst_n), .grows(grows), .wide(1'b0), .code(), .code_b(code_b_deep), .kick(),
    .track(), .cal_done(), .cal_err(), .clk_cmp_en(), .detector_en(), .logic_clk_en()
  );

  cal_sar #(.OFFSET_DEEP(TEST_DEEP), .OFFSET_WIDE(TEST_WIDE)) wide_dut (
    .clk(logic_clk), .rst_n(rst_n), .grows(grows), .wide(1'b1), .code(), .code_b(code_b_wide), .kick(),
    .track(), .cal_done(), .cal_err(), .clk_cmp_en(), .detector_en(), .logic_clk_en()
  );

  trap_model trap (.clk(clk), .code(code), .kick(kick), .track(track), .clk_en(clk_cmp_en), .grows(grows));

  int         failures = 0;
  int         cases_run = 0;
  real        busy_after_valid_ns;
  logic [4:0] seen_code;
  logic [4:0] seen_code_b;
  logic [4:0] seen_code_b_deep;
  logic [4:0] seen_code_b_wide;
  logic       seen_done;
  logic       seen_err;
  real        seen_end_ns;
  real        quiet_end_ns = -1.0;
  bit         ended;
  bit         steady;
  bit         quiet;
  bit         early_code_b;
  int         late_edges;

  // the mode pin toggling every 3.3 ns, off the clock's grid, while wide_toggles is set
  bit         wide_toggles;
  always #3.3 if (wide_toggles) wide = ~wide;

  // the logic's clock edges once it has ended, none expected
  always @(posedge logic_clk)
    if (cal_done === 1'b1 || cal_err === 1'b1) late_edges++;

  // c_cal = round((c_osc + p)(1 - k)) - p, saturating at 0 and 31
  function automatic int backed_off(input int c_osc);
    real level;
    int  rounded;
    level   = real'(c_osc + PEDESTAL_UNITS) * real'(KEEP_Q8) / 256.0;
    rounded = int'($floor(level + 0.5)) - PEDESTAL_UNITS;
    if (rounded < 0)  return 0;
    if (rounded > 31) return 31;
    return rounded;
  endfunction

  function automatic int shifted(input int locked, input int offset);
    if (locked + offset < 0)  return 0;
    if (locked + offset > 31) return 31;
    return locked + offset;
  endfunction

  // reset held, trap set to its threshold with no fault; delay_ns places the assertion against the clock
  task automatic prepare(input int threshold, input real delay_ns = 0.0);
    #(delay_ns);
    rst_n = 1'b0;
    busy_after_valid_ns = 0.0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    trap.start(threshold);
  endtask

  // supply-valid half a cycle after a rising edge, as in the transient benches
  task automatic calibrate();
    real valid_ns;
    int  cycle;
    @(posedge clk);
    #(HALF_PERIOD_NS);
    rst_n    = 1'b1;
    valid_ns = $realtime;
    if (busy_after_valid_ns > 0.0) trap.busy_until_ns = valid_ns + busy_after_valid_ns;

    // trap 2 holds code 0 until the end
    ended        = 1'b0;
    early_code_b = 1'b0;
    late_edges   = 0;
    for (cycle = 0; cycle < END_CYCLES && !ended; cycle++) begin
      @(posedge clk);
      #1;
      if (cal_done === 1'b1 || cal_err === 1'b1) begin
        ended       = 1'b1;
        seen_end_ns = $realtime - 1.0 - valid_ns;
      end else begin
        early_code_b |= code_b !== 5'd0 || code_b_deep !== 5'd0 || code_b_wide !== 5'd0;
      end
    end
    seen_code        = code;
    seen_code_b      = code_b;
    seen_code_b_deep = code_b_deep;
    seen_code_b_wide = code_b_wide;
    seen_done        = cal_done;
    seen_err         = cal_err;

    // Once ended, the outputs hold through a long idle with the logic's clock stopped, the hold switch
    // closed, the kick off and the comparator's clock and detector off.
    steady = 1'b1;
    quiet  = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      steady &= code === seen_code && code_b === seen_code_b && code_b_deep === seen_code_b_deep &&
                code_b_wide === seen_code_b_wide && cal_done === seen_done && cal_err === seen_err;
      quiet  &= track === 1'b1 && kick === 1'b0 && clk_cmp_en === 1'b0 && detector_en === 1'b0 &&
                logic_clk_en === 1'b0;
    end
  endtask

  function automatic string seen();
    string text;
    text = $sformatf("code %0d, code_b %0d (deep %0d, wide %0d), cal_done %b, cal_err %b, ", seen_code,
                     seen_code_b, seen_code_b_deep, seen_code_b_wide, seen_done, seen_err);
    if (ended) text = {text, $sformatf("ended %0.1f ns after supply-valid", seen_end_ns)};
    else       text = {text, $sformatf("no end in %0d cycles", END_CYCLES)};
    if (early_code_b)   text = {text, ", code_b moved before the end"};
    if (!steady)        text = {text, ", outputs moved after the end"};
    if (!quiet)         text = {text, ", not idle after the end"};
    if (late_edges > 0) text = {text, $sformatf(", %0d logic clock edges after the end", late_edges)};
    return text;
  endfunction

  function automatic bit in_time();
    return ended && steady && quiet && !early_code_b && late_edges == 0 && seen_end_ns <= LOCK_LIMIT_NS;
  endfunction

  // trap 2 at trap 1's code plus each instance's offset, or every instance at the safe code
  function automatic bit trap_2_right(input int locked, input bit error);
    int offset;
    offset = wide ? dut.OFFSET_WIDE : dut.OFFSET_DEEP;
    if (error)
      return seen_code_b === 5'(SAFE_CODE) && seen_code_b_deep === 5'(SAFE_CODE) &&
             seen_code_b_wide === 5'(SAFE_CODE);
    return seen_code_b === 5'(shifted(locked, offset)) && seen_code_b_deep === 5'(shifted(locked, TEST_DEEP)) &&
           seen_code_b_wide === 5'(shifted(locked, TEST_WIDE));
  endfunction

  task automatic report(input string name, input bit passed, input string expected);
    string verdict;
    cases_run++;
    if (passed) verdict = "PASS";
    else begin
      verdict = "FAIL";
      failures++;
    end
    $display("%s %s: %s; expected %s", verdict, name, seen(), expected);
  endtask

  // extra: cycles after the quiet lock at the same threshold, or ANY_TIME
  task automatic expect_lock(input string name, input int locked, input int extra);
    bit    on_time;
    string expected;
    real   late_ns;
    late_ns  = seen_end_ns - quiet_end_ns - 2.0 * HALF_PERIOD_NS * extra;
    on_time  = extra == ANY_TIME || (quiet_end_ns >= 0.0 && late_ns > -0.5 && late_ns < 0.5);
    expected = $sformatf("lock at %0d with cal_err low within %0.0f ns", locked, LOCK_LIMIT_NS);
    if (extra != ANY_TIME) expected = {expected, $sformatf(", %0d cycles after the quiet lock", extra)};
    report(name, in_time() && on_time && seen_done === 1'b1 && seen_err === 1'b0 && seen_code === 5'(locked) &&
           trap_2_right(locked, 1'b0), expected);
  endtask

  // every error path holds the safe code on both traps
  task automatic expect_error(input string name);
    report(name, in_time() && seen_err === 1'b1 && seen_done === 1'b1 && seen_code === 5'(SAFE_CODE) &&
           trap_2_right(SAFE_CODE, 1'b1), $sformatf("cal_err with cal_done at code %0d", SAFE_CODE));
  endtask

  // never a silent wrong lock: the right code, or cal_err at the safe code
  task automatic expect_lock_or_error(input string name, input int locked);
    bit right;
    bit error;
    right = seen_done === 1'b1 && seen_err === 1'b0 && seen_code === 5'(locked) && trap_2_right(locked, 1'b0);
    error = seen_done === 1'b1 && seen_err === 1'b1 && seen_code === 5'(SAFE_CODE) &&
            trap_2_right(SAFE_CODE, 1'b1);
    report(name, in_time() && (right || error),
           $sformatf("lock at %0d with cal_err low, or cal_err at code %0d", locked, SAFE_CODE));
  endtask

  initial begin : cases
    int threshold;
    $display("cases = %0d", CASES);

    cases_run++;
    if (dut.PEDESTAL == PEDESTAL_UNITS && dut.KEEP_Q8 == KEEP_Q8 && dut.SAFE_CODE == SAFE_CODE) begin
      $display("PASS parameters: pedestal %0d, keep %0d/256, safe code %0d; expected %0d, %0d/256 and %0d",
               dut.PEDESTAL, dut.KEEP_Q8, dut.SAFE_CODE, PEDESTAL_UNITS, KEEP_Q8, SAFE_CODE);
    end else begin
      failures++;
      $display("FAIL parameters: pedestal %0d, keep %0d/256, safe code %0d; expected %0d, %0d/256 and %0d",
               dut.PEDESTAL, dut.KEEP_Q8, dut.SAFE_CODE, PEDESTAL_UNITS, KEEP_Q8, SAFE_CODE);
    end

    // Code 0 is the quench, so a threshold of 0 leaves no quiet trap and must end in cal_err.
    prepare(0);
    calibrate();
    expect_error("threshold_00");

    // both modes in turn
    for (threshold = 1; threshold <= 31; threshold++) begin
      prepare(threshold);
      wide = threshold % 2;
      calibrate();
      expect_lock($sformatf("threshold_%02d", threshold), backed_off(threshold), ANY_TIME);
      if (threshold == 20 && ended) quiet_end_ns = seen_end_ns;
    end
    wide = 1'b0;

    prepare(32);
    calibrate();
    expect_error("no_growing_code");

    // comparator faults
    prepare(20);
    trap.stuck_high = 1'b1;
    calibrate();
    expect_error("stuck_high");

    prepare(20);
    trap.stuck_low = 1'b1;
    calibrate();
    expect_error("stuck_low");

    // bursts seen by quiet readings, each costing one repeat: eight cycles for a trial (its verdict is dropped,
    // so the quench and the six cycles of the trial run again), ten for the wait
    prepare(20);
    trap.quench_bursts = 1 << 3;
    calibrate();
    expect_lock("burst_one_quench", backed_off(20), 8);

    prepare(20);
    trap.quench_bursts = 1 << 6;
    calibrate();
    expect_lock("burst_verify_quench", backed_off(20), 8);

    prepare(20);
    busy_after_valid_ns = 200.0;
    calibrate();
    expect_lock("busy_wait_once", backed_off(20), 10);

    prepare(20);
    busy_after_valid_ns = 300.0;
    calibrate();
    expect_error("busy_wait_twice");

    prepare(20);
    busy_after_valid_ns = 200.0;
    trap.quench_bursts = 1 << 2;
    calibrate();
    expect_error("busy_wait_then_quench");

    prepare(20);
    trap.quench_bursts = (1 << 2) | (1 << 5);
    calibrate();
    expect_error("burst_two_quenches");

    // The first trial (code 16) decays at threshold 20, and a burst from its kick to the next quench
    // reading turns its verdict to "grows".
    prepare(20);
    trap.trial_burst = 1;
    calibrate();
    expect_lock_or_error("burst_over_decision", backed_off(20));

    // verify kicks that grow, the sixth kick after five trials
    prepare(20);
    trap.growing_kick = 6;
    calibrate();
    expect_error("growing_verify");

    prepare(5);
    trap.growing_kick = 6;
    calibrate();
    expect_error("growing_verify_at_code0");

    prepare(31);
    trap.growing_kick = 6;
    calibrate();
    expect_error("growing_verify_top");

    // The previous case left the logic's clock stopped, and rst_n must restart it whichever phase the clock
    // is in. The assertion comes 1 ns after a rising edge, or half a period later.
    prepare(20);
    calibrate();
    expect_lock("relock_reset_clock_high", backed_off(20), 0);

    prepare(20, HALF_PERIOD_NS);
    calibrate();
    expect_lock("relock_reset_clock_low", backed_off(20), 0);

    // The pin toggles through the search and through the idle after lock, with the logic's clock stopped
    // there: no trial moves (the same lock time as the quiet lock), and no output moves once ended.
    prepare(20);
    wide_toggles = 1'b1;
    calibrate();
    wide_toggles = 1'b0;
    wide = 1'b0;
    expect_lock("wide_toggling", backed_off(20), 0);

    if (cases_run != CASES) $display("ran %0d cases of %0d", cases_run, CASES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
