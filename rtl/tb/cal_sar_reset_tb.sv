`timescale 1ns / 1ps

// Reset test of cal_sar behind the gate of its own clock: no register or output bit may be x or z from the
// assertion of rst_n until the search after its release has locked, and that search must lock at the code of
// an undisturbed one.
module cal_sar_reset_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam int  RESET_CYCLES   = 6;
  localparam int  END_CYCLES     = 100;
  localparam int  HOLD_CYCLES    = 10;
  localparam int  CASES          = 6;

  // c_cal for c_osc 20, with the pedestal of 6 units and 1 - k = 92/256
  localparam int  THRESHOLD      = 20;
  localparam int  LOCKED_CODE    = 3;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       grows;
  logic       grows_trap;
  logic       from_trap = 1'b0;
  logic       grows_forced;
  logic       logic_clk;
  logic [4:0] code;
  logic [4:0] code_b;
  logic       kick;
  logic       track;
  logic       cal_done;
  logic       cal_err;
  logic       clk_cmp_en;
  logic       detector_en;
  logic       logic_clk_en;

  always #(HALF_PERIOD_NS) clk = ~clk;

  assign grows = from_trap ? grows_trap : grows_forced;

  clock_gate gate (.clk(clk), .enable(logic_clk_en), .gated(logic_clk));

  cal_sar dut (
    .clk(logic_clk), .rst_n(rst_n), .grows(grows), .wide(1'b0), .code(code), .code_b(code_b), .kick(kick),
    .track(track), .cal_done(cal_done), .cal_err(cal_err), .clk_cmp_en(clk_cmp_en), .detector_en(detector_en),
    .logic_clk_en(logic_clk_en)
  );

  trap_model trap (.clk(clk), .code(code), .kick(kick), .track(track), .clk_en(clk_cmp_en), .grows(grows_trap));

  // Icarus takes an unknown condition as false, so an unreset control register can pass through the
  // outputs unseen. Every register of the design is therefore checked along with the outputs.
  wire [44:0] watched = {
    dut.phase, dut.reset_sync, dut.count, dut.bit_index, dut.found, dut.cal_code, dut.verify,
    dut.decision_due, dut.verdict_due, dut.verdict, dut.busy_seen,
    cal_err, cal_done, track, kick, code, code_b, clk_cmp_en, detector_en, logic_clk_en
  };

  int  unknowns = 0;
  int  wrong_locks = 0;
  bit  checking = 1'b0;
  int  samples;
  int  found;

  // sampled every nanosecond, a quarter off the clock edges
  initial begin
    #0.25;
    forever begin
      if (checking) begin
        samples++;
        for (int bit_index = 0; bit_index < $bits(watched); bit_index++)
          if (watched[bit_index] !== 1'b0 && watched[bit_index] !== 1'b1) found++;
      end
      #1;
    end
  end

  // grows from a fixed pattern, one step a cycle
  bit driving = 1'b0;
  int unsigned pattern = 32'h1d3a_5c97;
  always @(negedge clk)
    if (driving) begin
      grows_forced = pattern[0];
      pattern      = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[31:1]};
    end

  // Assertion `delay_ns` after a falling edge, release half a cycle after a rising edge; grows holds `level`
  // through the reset unless the pattern drives it, then comes from a fresh trap.
  task automatic reset_case(input string name, input bit drive, input logic level, input real delay_ns = 2.5);
    bit    locked;
    int    cycle;
    string seen;
    samples = 0;
    found   = 0;
    driving = drive;
    if (!drive) begin
      from_trap    = 1'b0;
      grows_forced = level;
    end
    #(delay_ns);
    rst_n    = 1'b0;
    #0.1;
    checking  = 1'b1;
    from_trap = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    driving = 1'b0;
    trap.start(THRESHOLD);
    from_trap = 1'b1;
    @(posedge clk);
    #(HALF_PERIOD_NS);
    rst_n = 1'b1;

    locked = 1'b0;
    for (cycle = 0; cycle < END_CYCLES && !locked; cycle++) begin
      @(posedge clk);
      #1;
      locked = cal_done === 1'b1;
    end
    repeat (HOLD_CYCLES) @(posedge clk);
    #(HALF_PERIOD_NS);
    checking = 1'b0;

    unknowns += found;
    if (locked) seen = $sformatf("code %0d, cal_err %b", code, cal_err);
    else        seen = $sformatf("no lock in %0d cycles", END_CYCLES);
    if (!locked || code !== 5'(LOCKED_CODE) || cal_err !== 1'b0) wrong_locks++;
    if (found == 0 && locked && code === 5'(LOCKED_CODE) && cal_err === 1'b0)
      $display("PASS %s: no unknown bit in %0d samples, %s; expected code %0d", name, samples, seen, LOCKED_CODE);
    else
      $display("FAIL %s: %0d unknown bits in %0d samples, %s; expected code %0d", name, found, samples, seen,
               LOCKED_CODE);
  endtask

  // A fresh search, unchecked, runs against the trap until the next assertion. It starts from a short reset
  // because the previous case left the logic locked with its clock stopped.
  task automatic search_for(input int cycles);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    trap.start(THRESHOLD);
    from_trap = 1'b1;
    rst_n     = 1'b1;
    repeat (cycles) @(posedge clk);
    @(negedge clk);
  endtask

  initial begin
    $display("cases = %0d", CASES);

    // power-up: rst_n and grows unknown until the rails come up with rst_n low
    rst_n        = 1'bx;
    grows_forced = 1'bx;
    reset_case("power_up_grows_unknown", 1'b0, 1'bx);

    // into the first trials, with grows from the pattern and then floating
    search_for(25);
    reset_case("search_grows_driven", 1'b1, 1'b0);

    search_for(30);
    reset_case("search_grows_floating", 1'b0, 1'bz);

    // in the verify kick, where cal_code and verify are set, or at most END_CYCLES on
    search_for(0);
    for (int cycle = 0; cycle < END_CYCLES && dut.verify !== 1'b1; cycle++) @(posedge clk);
    @(negedge clk);
    reset_case("verify_grows_driven", 1'b1, 1'b0);

    // locked with the logic's clock stopped, asserted in the clock's low and high phases
    reset_case("locked_clock_low", 1'b1, 1'b0);
    reset_case("locked_clock_high", 1'b0, 1'b0, 2.5 + HALF_PERIOD_NS);

    $display("wrong_locks = %0d", wrong_locks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
