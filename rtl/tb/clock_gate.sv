`timescale 1ns / 1ps

// Behavioural sg13g2_lgcp_1: the enable is latched while clk is low, so it can only change between pulses
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
