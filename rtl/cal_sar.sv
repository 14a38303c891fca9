// Start-up calibration of the two notches' Q-enhancement DACs. A successive-approximation search kicks trap 1
// at each trial code, MSB first, and reads the comparator's verdict on growth to find c_osc, its lowest
// growing code. The back-off c_cal = round((c_osc + p)(1 - k)) - p is verified with one more kick and held on
// trap 1, while trap 2 takes c_cal plus the offset of the mode that the wide pin selects, or both take
// SAFE_CODE with cal_err when the search fails. Once locked, the detector is off and the comparator's clock
// and the logic's own clock stop, so nothing clocks until rst_n is asserted again.
module cal_sar #(
  parameter int unsigned WAIT_CYCLES = 10,
  // p counts the DAC's always-on units; k = 0.64 puts c_cal about half a unit below the deepest notch
  parameter int unsigned PEDESTAL    = 6,
  parameter int unsigned KEEP_Q8     = 92,   // round(256 (1 - k))
  // trap 2's code against trap 1's, by mode
  parameter int          OFFSET_DEEP = 0,
  parameter int          OFFSET_WIDE = 0,
  // held on every error path, where code 0 leaves only the pedestal on, far below every threshold
  parameter int unsigned SAFE_CODE   = 0
) (
  input  logic       clk,
  input  logic       rst_n,    // asynchronous, low until both rails are valid
  input  logic       grows,    // comparator, latched on the previous rising edge
  input  logic       wide,     // static mode pin: high for the wide band, low for the deep notch
  output logic [4:0] code,
  output logic [4:0] code_b,   // trap 2
  output logic       kick,     // sink on; its falling edge kicks the trap
  output logic       track,    // hold switch closed
  output logic       cal_done,
  output logic       cal_err,
  output logic       clk_cmp_en,   // comparator clock gate
  output logic       detector_en,  // detector's last stage and followers on
  output logic       logic_clk_en  // this module's own clock gate
);

  typedef enum logic [3:0] {
    WAIT, QUENCH, KICK, ARM, RELEASE, GROW1, GROW2, READ, LOCKED
  } phase_t;

  phase_t     phase;
  logic [1:0] reset_sync;
  logic [3:0] count;
  logic [2:0] bit_index;    // bit under trial; 0 to 4, 5 before the first trial
  logic [4:0] found;        // largest code seen to decay so far
  logic [4:0] cal_code;
  logic       verify;       // the trial in flight is the verify kick
  logic       decision_due; // the comparator's next reading is a trial's verdict
  logic       verdict_due;  // a verdict is held until the quench reading after it
  logic       verdict;      // that verdict: the trial grew
  logic       busy_seen;    // one busy reading seen, and a second ends the search with cal_err

  // synchronous release of the asynchronous reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  wire run = reset_sync[1];

  // back-off with saturation at both ends
  function automatic logic [4:0] back_off(input logic [4:0] decays_at);
    logic [15:0] scaled;
    logic [15:0] level;
    scaled = (16'(decays_at) + 16'd1 + 16'(PEDESTAL)) * 16'(KEEP_Q8) + 16'd128;
    level  = scaled >> 8;
    if (level <= 16'(PEDESTAL))          return 5'd0;
    else if (level - 16'(PEDESTAL) > 31) return 5'd31;
    else                                 return 5'(level - 16'(PEDESTAL));
  endfunction

  // trap 2's code, saturating at both ends
  function automatic logic [4:0] offset_code(input logic [4:0] locked, input logic wide_band);
    int level;
    level = int'(locked) + (wide_band ? OFFSET_WIDE : OFFSET_DEEP);
    if (level < 0)       return 5'd0;
    else if (level > 31) return 5'd31;
    else                 return 5'(level);
  endfunction

  wire [4:0] trial_code  = verify ? cal_code : (found | (5'd1 << bit_index));
  wire [4:0] found_next  = verdict ? found : trial_code;
  wire       search_done = verdict_due && !verify && bit_index == 3'd0;
  wire [4:0] next_trial  = found_next | (5'd1 << (bit_index - 3'd1));

  phase_t     phase_d;
  logic [3:0] count_d;
  logic [2:0] bit_index_d;
  logic [4:0] found_d, cal_code_d, code_d, code_b_d;
  logic       verify_d, decision_due_d, verdict_due_d, verdict_d, busy_seen_d, cal_done_d, cal_err_d;

  always_comb begin
    phase_d        = phase;
    count_d        = count;
    bit_index_d    = bit_index;
    found_d        = found;
    cal_code_d     = cal_code;
    verify_d       = verify;
    decision_due_d = decision_due;
    verdict_due_d  = verdict_due;
    verdict_d      = verdict;
    busy_seen_d    = busy_seen;
    cal_done_d     = cal_done;
    cal_err_d      = cal_err;
    code_d         = code;
    code_b_d       = code_b;

    // The trap is quiet at the end of the wait and at every quench, so "grows" there means a busy input.
    unique case (phase)
      WAIT: begin
        count_d = count + 4'd1;
        if (count == 4'(WAIT_CYCLES - 1)) begin
          count_d = '0;
          if (grows && busy_seen) begin
            phase_d   = LOCKED;
            cal_err_d = 1'b1;
            code_d    = 5'(SAFE_CODE);
          end else if (grows) begin
            busy_seen_d = 1'b1;
          end else begin
            phase_d = QUENCH;
          end
        end
      end

      // the previous trial's verdict is taken here, one edge after the comparator latched it
      QUENCH: begin
        phase_d        = KICK;
        decision_due_d = 1'b0;
        if (decision_due) begin
          verdict_due_d = 1'b1;
          verdict_d     = grows;
        end
      end

      // the reading of the quench cycle: the trap must have been quiet, else the held verdict is dropped and
      // the same trial runs again
      KICK: begin
        phase_d       = ARM;
        verdict_due_d = 1'b0;
        code_d        = trial_code;
        if (grows) begin
          code_d = '0;
          if (busy_seen) begin
            phase_d   = LOCKED;
            cal_err_d = 1'b1;
            code_d    = 5'(SAFE_CODE);
          end else begin
            phase_d     = QUENCH;
            busy_seen_d = 1'b1;
          end
        end else if (verdict_due) begin
          found_d = found_next;
          if (search_done) begin
            if (found_next == 5'd31) begin
              phase_d   = LOCKED;
              code_d    = 5'(SAFE_CODE);
              cal_err_d = 1'b1;
            end else begin
              cal_code_d = back_off(found_next);
              verify_d   = 1'b1;
              code_d     = cal_code_d;
            end
          end else begin
            bit_index_d = bit_index - 3'd1;
            code_d      = next_trial;
          end
        end
      end

      // The trial code reaches the DAC a cycle before the release, with the kick still on, because the tail
      // current lags its code by about 2 ns and a ring released at the old current dies before the trap grows.
      ARM:     phase_d = RELEASE;
      RELEASE: phase_d = GROW1;
      GROW1:   phase_d = GROW2;

      GROW2: begin
        decision_due_d = 1'b1;
        if (verify) begin
          phase_d = READ;
        end else begin
          phase_d = QUENCH;
          code_d  = '0;
        end
      end

      // the verify kick rings down at c_cal, which stays unless it grew
      READ: begin
        phase_d = LOCKED;
        if (grows) begin
          cal_err_d = 1'b1;
          code_d    = 5'(SAFE_CODE);
        end
      end

      LOCKED: cal_done_d = 1'b1;

      default: phase_d = LOCKED;
    endcase

    if (phase_d == LOCKED) cal_done_d = 1'b1;

    // trap 2 waits for the lock
    if (phase_d == LOCKED && phase != LOCKED)
      code_b_d = cal_err_d ? 5'(SAFE_CODE) : offset_code(code_d, wide);
  end

  // registered strobes, so that no decoding glitch reaches the hold switch or the kick
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= WAIT;
      count        <= '0;
      bit_index    <= 3'd4;
      found        <= '0;
      cal_code     <= '0;
      verify       <= 1'b0;
      decision_due <= 1'b0;
      verdict_due  <= 1'b0;
      verdict      <= 1'b0;
      busy_seen    <= 1'b0;
      cal_done     <= 1'b0;
      cal_err      <= 1'b0;
      code         <= '0;
      code_b       <= '0;
      kick         <= 1'b0;
      track        <= 1'b1;
      clk_cmp_en   <= 1'b1;
      detector_en  <= 1'b1;
      logic_clk_en <= 1'b1;
    end else if (run) begin
      phase        <= phase_d;
      count        <= count_d;
      bit_index    <= bit_index_d;
      found        <= found_d;
      cal_code     <= cal_code_d;
      verify       <= verify_d;
      decision_due <= decision_due_d;
      verdict_due  <= verdict_due_d;
      verdict      <= verdict_d;
      busy_seen    <= busy_seen_d;
      cal_done     <= cal_done_d;
      cal_err      <= cal_err_d;
      code         <= code_d;
      code_b       <= code_b_d;
      kick         <= (phase_d == KICK) || (phase_d == ARM);
      track        <= (phase_d == WAIT) || (phase_d == KICK) || (phase_d == ARM) || (phase_d == LOCKED);

      // The verify verdict is latched on the edge that enters READ, so the gate closes from there. The
      // detector stays on one cycle longer to avoid disturbing the held sample while the comparator regenerates.
      clk_cmp_en   <= (phase_d != READ) && (phase_d != LOCKED);
      detector_en  <= phase_d != LOCKED;

      // The lock edge sets every output to its final value, so it is the last edge that the gate passes.
      logic_clk_en <= phase_d != LOCKED;
    end
  end

endmodule
