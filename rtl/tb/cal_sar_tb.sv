`timescale 1ns / 1ps

// Self-checking bench of cal_sar around the behavioural trap
module cal_sar_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real LOCK_LIMIT_NS  = 600.0;
  localparam int  END_CYCLES     = 100;
  localparam int  HOLD_CYCLES    = 10;
  localparam int  CASES          = 44;

  // The back-off as designed, kept here rather than read from the design: the pedestal is qcell's six
  // always-on units, and 1 - k = 92/256 (k = 0.64) comes from the model's deepest-notch code.
  localparam int  PEDESTAL_UNITS = 6;
  localparam int  KEEP_Q8        = 92;
  localparam int  NO_CODE        = -1;
  localparam int  ANY_TIME       = -1;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       grows;
  logic [4:0] code;
  logic       kick;
  logic       track;
  logic       cal_done;
  logic       cal_err;
  logic       clk_cmp_en;
  logic       detector_en;

  always #(HALF_PERIOD_NS) clk = ~clk;

  cal_sar dut (
    .clk(clk), .rst_n(rst_n), .grows(grows), .code(code), .kick(kick), .track(track),
    .cal_done(cal_done), .cal_err(cal_err), .clk_cmp_en(clk_cmp_en), .detector_en(detector_en)
  );

  trap_model trap (.clk(clk), .code(code), .kick(kick), .track(track), .clk_en(clk_cmp_en), .grows(grows));

  int         failures = 0;
  int         cases_run = 0;
  real        busy_after_valid_ns;
  logic [4:0] seen_code;
  logic       seen_done;
  logic       seen_err;
  real        seen_end_ns;
  real        quiet_end_ns = -1.0;
  bit         ended;
  bit         steady;
  bit         quiet;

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

  // reset held, trap set to its threshold with no fault
  task automatic prepare(input int threshold);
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

    ended = 1'b0;
    for (cycle = 0; cycle < END_CYCLES && !ended; cycle++) begin
      @(posedge clk);
      #1;
      if (cal_done === 1'b1 || cal_err === 1'b1) begin
        ended       = 1'b1;
        seen_end_ns = $realtime - 1.0 - valid_ns;
      end
    end
    seen_code = code;
    seen_done = cal_done;
    seen_err  = cal_err;

    // once ended, the hold switch stays closed, the kick off and the comparator's clock and detector off
    steady = 1'b1;
    quiet  = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      steady &= code === seen_code && cal_done === seen_done && cal_err === seen_err;
      quiet  &= track === 1'b1 && kick === 1'b0 && clk_cmp_en === 1'b0 && detector_en === 1'b0;
    end
  endtask

  function automatic string seen();
    string text;
    text = $sformatf("code %0d, cal_done %b, cal_err %b, ", seen_code, seen_done, seen_err);
    if (ended) text = {text, $sformatf("ended %0.1f ns after supply-valid", seen_end_ns)};
    else       text = {text, $sformatf("no end in %0d cycles", END_CYCLES)};
    if (!steady) text = {text, ", outputs moved after the end"};
    if (!quiet)  text = {text, ", not idle after the end"};
    return text;
  endfunction

  function automatic bit in_time();
    return ended && steady && quiet && seen_end_ns <= LOCK_LIMIT_NS;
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
    report(name, in_time() && on_time && seen_done === 1'b1 && seen_err === 1'b0 && seen_code === 5'(locked),
           expected);
  endtask

  // code NO_CODE where the design leaves the code open
  task automatic expect_error(input string name, input int locked);
    bit    code_right;
    string expected;
    code_right = locked == NO_CODE || seen_code === 5'(locked);
    if (locked == NO_CODE) expected = "cal_err with cal_done";
    else                   expected = $sformatf("cal_err with cal_done at code %0d", locked);
    report(name, in_time() && seen_err === 1'b1 && seen_done === 1'b1 && code_right, expected);
  endtask

  // never a silent wrong lock: the right code, or cal_err
  task automatic expect_lock_or_error(input string name, input int locked);
    bit right;
    right = seen_done === 1'b1 && seen_err === 1'b0 && seen_code === 5'(locked);
    report(name, in_time() && seen_done === 1'b1 && (right || seen_err === 1'b1),
           $sformatf("lock at %0d with cal_err low, or cal_err", locked));
  endtask

  initial begin : cases
    int threshold;
    $display("cases = %0d", CASES);

    cases_run++;
    if (dut.PEDESTAL == PEDESTAL_UNITS && dut.KEEP_Q8 == KEEP_Q8) begin
      $display("PASS parameters: pedestal %0d, keep %0d/256; expected %0d and %0d/256", dut.PEDESTAL, dut.KEEP_Q8,
               PEDESTAL_UNITS, KEEP_Q8);
    end else begin
      failures++;
      $display("FAIL parameters: pedestal %0d, keep %0d/256; expected %0d and %0d/256", dut.PEDESTAL, dut.KEEP_Q8,
               PEDESTAL_UNITS, KEEP_Q8);
    end

    // Code 0 is the quench, so a threshold of 0 leaves no quiet trap and must end in cal_err.
    prepare(0);
    calibrate();
    expect_error("threshold_00", NO_CODE);

    for (threshold = 1; threshold <= 31; threshold++) begin
      prepare(threshold);
      calibrate();
      expect_lock($sformatf("threshold_%02d", threshold), backed_off(threshold), ANY_TIME);
      if (threshold == 20 && ended) quiet_end_ns = seen_end_ns;
    end

    prepare(32);
    calibrate();
    expect_error("no_growing_code", 0);

    // comparator faults
    prepare(20);
    trap.stuck_high = 1'b1;
    calibrate();
    expect_error("stuck_high", NO_CODE);

    prepare(20);
    trap.stuck_low = 1'b1;
    calibrate();
    expect_error("stuck_low", 0);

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
    trap.quench_bursts = (1 << 2) | (1 << 5);
    calibrate();
    expect_error("burst_two_quenches", NO_CODE);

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
    expect_error("growing_verify", 0);

    prepare(5);
    trap.growing_kick = 6;
    calibrate();
    expect_error("growing_verify_at_code0", 0);

    prepare(31);
    trap.growing_kick = 6;
    calibrate();
    expect_error("growing_verify_top", 0);

    if (cases_run != CASES) $display("ran %0d cases of %0d", cases_run, CASES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
