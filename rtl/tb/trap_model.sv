`timescale 1ns / 1ps

// Behavioural trap, detector and comparator of the calibration loop, as cal_sar sees them.
// The envelope (mV above the quiet level) gets a small rise at each kick's release, then grows every cycle
// whose held code is at least the threshold and decays otherwise. The held sample follows it while track is
// high, and the comparator decides on each rising edge for the logic to read on the next one.
module trap_model #(
  parameter real KICK_MV    = 2.0,
  parameter real GROWTH     = 4.0,
  parameter real DECAY      = 0.05,
  parameter real OFFSET_MV  = 15.0,
  parameter real LATENCY_NS = 0.3
) (
  input  logic       clk,
  input  logic [4:0] code,
  input  logic       kick,
  input  logic       track,
  output logic       grows
);

  // case settings, written by the bench after start
  int  threshold;
  bit  stuck_high;
  bit  stuck_low;
  int  quench_bursts;   // bit n: a burst that only the quench reading before kick n sees
  int  trial_burst;     // a burst from this kick's release through the next quench reading
  int  growing_kick;    // after this kick's release the trap grows at any code
  real busy_until_ns;   // the input is busy until then

  real envelope;
  real held;
  bit  kick_before;
  bit  forced_growth;
  bit  bursting;
  int  kicks;

  task automatic start(input int threshold_code);
    threshold     = threshold_code;
    stuck_high    = 1'b0;
    stuck_low     = 1'b0;
    quench_bursts = 0;
    trial_burst   = 0;
    growing_kick  = 0;
    busy_until_ns = 0.0;
    envelope      = 0.0;
    held          = 0.0;
    kick_before   = 1'b0;
    forced_growth = 1'b0;
    bursting      = 1'b0;
    kicks         = 0;
    grows         = 1'b0;
  endtask

  initial start(32);

  always @(posedge clk) begin : decide
    bit decision;
    bit busy;
    bit kick_rose;

    // the cycle that just ended, at the code and strobes the logic held through it
    if (kick_before && kick === 1'b0) begin
      envelope      = envelope + KICK_MV;
      forced_growth = kicks == growing_kick;
      if (kicks == trial_burst) bursting = 1'b1;
    end
    if (forced_growth || (!$isunknown(code) && int'(code) >= threshold)) envelope = envelope * GROWTH;
    else                                                               envelope = envelope * DECAY;
    if (track === 1'b1) held = envelope;
    decision    = envelope - held > OFFSET_MV;
    kick_before = kick === 1'b1;

    // The verdict is placed after the logic's own edge, so that the strobes that edge sets tell which
    // reading this is (the quench reading is the one taken as kick rises).
    #(LATENCY_NS);
    kick_rose = kick === 1'b1 && !kick_before;
    if (kick_rose) begin
      kicks         = kicks + 1;
      forced_growth = 1'b0;
    end
    busy = bursting || $realtime < busy_until_ns || (kick_rose && kicks < 32 && quench_bursts[kicks]);
    if (bursting && kick_rose) bursting = 1'b0;

    if (stuck_high)     grows = 1'b1;
    else if (stuck_low) grows = 1'b0;
    else                grows = decision || busy;
  end

endmodule
