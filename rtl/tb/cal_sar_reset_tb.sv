`timescale 1ns / 1ps

// Reset test of cal_sar: no output bit may be x or z from the assertion of rst_n until well after its release
module cal_sar_reset_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam int  RESET_CYCLES   = 6;
  localparam int  AFTER_CYCLES   = 10;   // the wait has not read grows yet
  localparam int  RUN_CYCLES     = 30;   // into the search before the next assertion
  localparam int  CASES          = 3;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       grows;
  logic [4:0] code;
  logic       kick;
  logic       track;
  logic       cal_done;
  logic       cal_err;

  always #(HALF_PERIOD_NS) clk = ~clk;

  cal_sar dut (
    .clk(clk), .rst_n(rst_n), .grows(grows), .code(code), .kick(kick), .track(track),
    .cal_done(cal_done), .cal_err(cal_err)
  );

  wire [8:0] outputs = {cal_err, cal_done, track, kick, code};

  int  unknowns = 0;
  bit  checking = 1'b0;
  int  samples;
  int  found;

  // outputs sampled every nanosecond, a quarter off the clock edges
  initial begin
    #0.25;
    forever begin
      if (checking) begin
        samples++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
          if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
      end
      #1;
    end
  end

  // grows driven with a fixed pattern, one step a cycle
  bit driving = 1'b0;
  int unsigned pattern = 32'h1d3a_5c97;
  always @(negedge clk)
    if (driving) begin
      grows   = pattern[0];
      pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[31:1]};
    end

  // assertion between edges with the clock running, release half a cycle after a rising edge
  task automatic reset_case(input string name, input bit drive, input logic level);
    samples  = 0;
    found    = 0;
    driving  = drive;
    if (!drive) grows = level;
    #2.5;
    rst_n    = 1'b0;
    #0.1;
    checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);
    #(HALF_PERIOD_NS);
    rst_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge clk);
    #(HALF_PERIOD_NS);
    checking = 1'b0;

    unknowns += found;
    if (found == 0) $display("PASS %s: no unknown output bit in %0d samples", name, samples);
    else            $display("FAIL %s: %0d unknown output bits in %0d samples", name, found, samples);
  endtask

  // between cases the search runs with grows driven
  task automatic run_on();
    driving = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    @(negedge clk);
  endtask

  initial begin
    $display("cases = %0d", CASES);

    // power-up: rst_n and grows unknown until the rails come up with rst_n low
    rst_n = 1'bx;
    grows = 1'bx;
    reset_case("power_up_grows_unknown", 1'b0, 1'bx);

    run_on();
    reset_case("search_grows_driven", 1'b1, 1'b0);

    run_on();
    reset_case("search_grows_floating", 1'b0, 1'bz);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
