// CTLE code search
module ctle_search
  import lane_pkg::*;
(
  input  logic                                        clk,
  input  logic                                        rst_n,
  input  logic                                        run,
  input  logic [TRIM_WIDTH-1:0]                       cal_even,
  input  logic [TRIM_WIDTH-1:0]                       cal_odd,
  input  logic                                        locked,
  input  logic                                        checked,
  input  logic [3:0]                                  word_errors_even,
  input  logic [3:0]                                  word_errors_odd,
  input  logic                                        zero_seen_even,
  input  logic                                        zero_seen_odd,
  input  logic                                        one_seen_even,
  input  logic                                        one_seen_odd,
  output logic [CODE_WIDTH-1:0]                       ctle_code,
  output logic [TRIM_WIDTH-1:0]                       trim_even,
  output logic [TRIM_WIDTH-1:0]                       trim_odd,
  output logic                                        checker_restart,
  output logic                                        done,
  output logic                                        all_closed,
  output logic [CODE_WIDTH-1:0]                       best_code,
  output logic                                        best_clipped,
  output logic [EDGES_WIDTH-1:0]                      best_edges_even,
  output logic [EDGES_WIDTH-1:0]                      best_edges_odd,
  input  logic [CODE_WIDTH-1:0]                       table_code,
  output logic [OPENING_ENTRY_WIDTH-1:0]              table_opening,
  output logic [SPAN_ENTRY_WIDTH-1:0]                 table_span
);

  localparam int CODE_WAIT = 32;
  localparam int LOCK_WORDS = 64;
  localparam int PROBES = 7;
  localparam int PROBE_WAIT = 4;
  localparam int PROBE_WORDS = 16;
  localparam int CYCLE_WIDTH = $clog2(LOCK_WORDS);
  localparam int STEP_WIDTH = $clog2(PROBES);
  localparam int EDGE_WIDTH = TRIM_WIDTH + 1;
  localparam int SUM_WIDTH = OPENING_WIDTH + 1;
  localparam int HALF_WIDTH = SUM_WIDTH / 2;
  localparam int PART_WIDTH = SUM_WIDTH + HALF_WIDTH;
  localparam int CROSS_WIDTH = 2 * SUM_WIDTH;

  localparam logic [CYCLE_WIDTH-1:0] CODE_WAIT_LAST = CYCLE_WIDTH'(CODE_WAIT - 1);
  localparam logic [CYCLE_WIDTH-1:0] LOCK_LAST = CYCLE_WIDTH'(LOCK_WORDS - 1);
  localparam logic [CYCLE_WIDTH-1:0] PROBE_WAIT_LAST = CYCLE_WIDTH'(PROBE_WAIT - 1);
  localparam logic [CYCLE_WIDTH-1:0] PROBE_WORDS_LAST = CYCLE_WIDTH'(PROBE_WORDS - 1);
  localparam logic [STEP_WIDTH-1:0] STEP_LAST = STEP_WIDTH'(PROBES - 1);
  localparam logic [CODE_WIDTH-1:0] CODE_LAST = '1;

  // Start each bracket's failing end just beyond its rail, so that an edge found at a rail is
  // one that never failed.
  localparam logic signed [EDGE_WIDTH-1:0] TOP_RAIL = EDGE_WIDTH'(TRIM_HIGH);
  localparam logic signed [EDGE_WIDTH-1:0] BOTTOM_RAIL = EDGE_WIDTH'(TRIM_LOW);
  localparam logic signed [EDGE_WIDTH-1:0] ABOVE_RAIL = EDGE_WIDTH'(TRIM_HIGH + 1);
  localparam logic signed [EDGE_WIDTH-1:0] BELOW_RAIL = EDGE_WIDTH'(TRIM_LOW - 1);

  // Brackets in the order they are bisected. The outer ones start from the inner edges.
  localparam logic [1:0] INNER_UP = 2'd0;
  localparam logic [1:0] INNER_DOWN = 2'd1;
  localparam logic [1:0] OUTER_UP = 2'd2;
  localparam logic [1:0] OUTER_DOWN = 2'd3;

  localparam logic [3:0] PHASE_IDLE = 4'd0;
  localparam logic [3:0] PHASE_WAIT = 4'd1;
  localparam logic [3:0] PHASE_LOCK = 4'd2;
  localparam logic [3:0] PHASE_SETTLE = 4'd3;
  localparam logic [3:0] PHASE_COUNT = 4'd4;
  localparam logic [3:0] PHASE_SUM = 4'd5;
  localparam logic [3:0] PHASE_CROSS = 4'd6;
  localparam logic [3:0] PHASE_STORE = 4'd7;
  localparam logic [3:0] PHASE_DONE = 4'd8;

  logic [3:0]                    phase;
  logic [CYCLE_WIDTH-1:0]        cycle;
  logic [1:0]                    bracket;
  logic [STEP_WIDTH-1:0]         step;
  logic                          code_locked;
  logic                          inner;
  logic                          going_up;

  logic signed [EDGE_WIDTH-1:0]  centre_even;
  logic signed [EDGE_WIDTH-1:0]  centre_odd;
  logic signed [EDGE_WIDTH-1:0]  good_even [4];
  logic signed [EDGE_WIDTH-1:0]  bad_even [4];
  logic signed [EDGE_WIDTH-1:0]  good_odd [4];
  logic signed [EDGE_WIDTH-1:0]  bad_odd [4];
  logic signed [EDGE_WIDTH-1:0]  probe_even;
  logic signed [EDGE_WIDTH-1:0]  probe_odd;
  logic signed [EDGE_WIDTH-1:0]  after_pass_even;
  logic signed [EDGE_WIDTH-1:0]  after_pass_odd;
  logic signed [EDGE_WIDTH-1:0]  after_fail_even;
  logic signed [EDGE_WIDTH-1:0]  after_fail_odd;
  logic signed [EDGE_WIDTH-1:0]  following_even;
  logic signed [EDGE_WIDTH-1:0]  following_odd;
  logic signed [EDGE_WIDTH-1:0]  good_here_even;
  logic signed [EDGE_WIDTH-1:0]  good_here_odd;
  logic signed [EDGE_WIDTH-1:0]  bad_here_even;
  logic signed [EDGE_WIDTH-1:0]  bad_here_odd;
  logic signed [EDGE_WIDTH-1:0]  good_next_even;
  logic signed [EDGE_WIDTH-1:0]  good_next_odd;
  logic signed [EDGE_WIDTH-1:0]  bad_next_even;
  logic signed [EDGE_WIDTH-1:0]  bad_next_odd;
  logic                          step_last;
  logic                          step_last_held;
  logic                          passing_even;
  logic                          passing_odd;
  logic                          pass_even;
  logic                          pass_odd;
  logic                          word_even;
  logic                          word_odd;

  logic [CODE_COUNT-1:0][TRIM_WIDTH-1:0] lowers_even;
  logic [CODE_COUNT-1:0][TRIM_WIDTH-1:0] lowers_odd;
  logic [CODE_COUNT-1:0][OPENING_WIDTH-1:0] openings_even;
  logic [CODE_COUNT-1:0][OPENING_WIDTH-1:0] openings_odd;
  logic [CODE_COUNT-1:0][SPAN_ENTRY_WIDTH-1:0] spans;
  logic [CODE_COUNT-1:0]         code_locked_flags;
  logic [CODE_COUNT-1:0]         code_clipped_flags;
  logic [OPENING_WIDTH-1:0]      opening_even;
  logic [OPENING_WIDTH-1:0]      opening_odd;
  logic [OPENING_WIDTH-1:0]      span_even;
  logic [OPENING_WIDTH-1:0]      span_odd;
  logic                          clipped;

  logic [SUM_WIDTH-1:0]          opening_sum;
  logic [SUM_WIDTH-1:0]          span_sum;
  logic                          sum_clipped;
  logic [CROSS_WIDTH-1:0]        cross_code;
  logic [CROSS_WIDTH-1:0]        cross_best;
  logic [PART_WIDTH-1:0]         cross_code_high;
  logic [PART_WIDTH-1:0]         cross_best_high;
  logic                          ranking;
  logic [CODE_WIDTH-1:0]         scored_code;
  logic                          scored;
  logic                          better;
  logic                          equal;

  logic [SUM_WIDTH-1:0]          best_opening_sum;
  logic [SUM_WIDTH-1:0]          best_span_sum;
  logic                          best_sum_clipped;
  logic                          probing;
  logic [TRIM_WIDTH-1:0]         best_lower_even;
  logic [TRIM_WIDTH-1:0]         best_lower_odd;
  logic [OPENING_WIDTH-1:0]      best_opening_even;
  logic [OPENING_WIDTH-1:0]      best_opening_odd;
  logic [CODE_WIDTH-1:0]         best_extra;
  logic [CODE_WIDTH-1:0]         run_start;
  logic [CODE_WIDTH-1:0]         run_extra;
  logic                          run_open;
  logic [CODE_WIDTH-1:0]         next_run_start;
  logic [CODE_WIDTH-1:0]         next_run_extra;

  // Convert a fine calibration code to the coarse range, rounding half up.
  function automatic logic signed [EDGE_WIDTH-1:0] to_coarse(input logic [TRIM_WIDTH-1:0] fine);
    logic signed [EDGE_WIDTH:0] sum;
    sum = (EDGE_WIDTH + 1)'(signed'(fine)) + 1;
    return EDGE_WIDTH'(sum >>> 1);
  endfunction

  // Take the middle of a bracket, or its good end once the bracket is closed.
  function automatic logic signed [EDGE_WIDTH-1:0] middle(input logic signed [EDGE_WIDTH-1:0] good,
                                                         input logic signed [EDGE_WIDTH-1:0] bad);
    logic signed [EDGE_WIDTH:0] sum;
    logic signed [EDGE_WIDTH:0] gap;
    sum = (EDGE_WIDTH + 1)'(good) + (EDGE_WIDTH + 1)'(bad);
    gap = (EDGE_WIDTH + 1)'(bad) - (EDGE_WIDTH + 1)'(good);
    if (gap == 1 || gap == -1 || gap == 0) return good;
    return EDGE_WIDTH'(sum >>> 1);
  endfunction

  // Give the width between two edges in trim codes.
  function automatic logic [OPENING_WIDTH-1:0] width(input logic signed [EDGE_WIDTH-1:0] upper,
                                                    input logic signed [EDGE_WIDTH-1:0] lower);
    return OPENING_WIDTH'(upper - lower);
  endfunction

  // Multiply a sum by one half of another.
  function automatic logic [PART_WIDTH-1:0] part_product(input logic [SUM_WIDTH-1:0] sum,
                                                          input logic [HALF_WIDTH-1:0] half);
    return PART_WIDTH'(sum) * PART_WIDTH'(half);
  endfunction

  // Format one slicer's lower edge and opening as the EDGES register: lower, upper, lower and
  // upper clipped.
  function automatic logic [EDGES_WIDTH-1:0] edge_fields(input logic [TRIM_WIDTH-1:0] lower,
                                                         input logic [OPENING_WIDTH-1:0] opening);
    logic [TRIM_WIDTH-1:0] upper;
    upper = lower + TRIM_WIDTH'(opening);
    return {upper == TRIM_MAX, lower == TRIM_MIN, upper, lower};
  endfunction

  assign centre_even = to_coarse(cal_even);
  assign centre_odd = to_coarse(cal_odd);
  assign inner = bracket == INNER_UP || bracket == INNER_DOWN;
  assign going_up = bracket == INNER_UP || bracket == OUTER_UP;

  // Prepare the next probe while the current one is counted, from the ends of this bracket
  // and the next, held a cycle before. After a bracket's last probe the next bracket starts,
  // whose ends the last result does not move. A probe lasts 20 cycles, so the two cycles of
  // preparation are never seen.
  assign step_last = step == STEP_LAST;
  assign following_even = middle(good_next_even, bad_next_even);
  assign following_odd = middle(good_next_odd, bad_next_odd);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_here_even <= '0;
      good_here_odd <= '0;
      bad_here_even <= '0;
      bad_here_odd <= '0;
      good_next_even <= '0;
      good_next_odd <= '0;
      bad_next_even <= '0;
      bad_next_odd <= '0;
      step_last_held <= 1'b0;
      after_pass_even <= '0;
      after_pass_odd <= '0;
      after_fail_even <= '0;
      after_fail_odd <= '0;
    end else begin
      good_here_even <= good_even[bracket];
      good_here_odd <= good_odd[bracket];
      bad_here_even <= bad_even[bracket];
      bad_here_odd <= bad_odd[bracket];
      good_next_even <= good_even[bracket + 1'b1];
      good_next_odd <= good_odd[bracket + 1'b1];
      bad_next_even <= bad_even[bracket + 1'b1];
      bad_next_odd <= bad_odd[bracket + 1'b1];
      step_last_held <= step_last;
      after_pass_even <= step_last_held ? following_even : middle(probe_even, bad_here_even);
      after_pass_odd <= step_last_held ? following_odd : middle(probe_odd, bad_here_odd);
      after_fail_even <= step_last_held ? following_even : middle(good_here_even, probe_even);
      after_fail_odd <= step_last_held ? following_odd : middle(good_here_odd, probe_odd);
    end
  end

  // drive the probe while it settles and counts
  assign probing = phase == PHASE_SETTLE || phase == PHASE_COUNT;
  assign trim_even = probing ? probe_even[TRIM_WIDTH-1:0] : centre_even[TRIM_WIDTH-1:0];
  assign trim_odd = probing ? probe_odd[TRIM_WIDTH-1:0] : centre_odd[TRIM_WIDTH-1:0];

  assign checker_restart = phase != PHASE_LOCK && !probing;

  // An inner probe passes when every counted word of its slicer is error-free. An outer probe
  // passes when some word has a sent zero decided zero (upper) or a sent one decided one (lower).
  always_comb begin
    if (inner) begin
      word_even = checked && word_errors_even == '0;
      word_odd = checked && word_errors_odd == '0;
      pass_even = passing_even && word_even;
      pass_odd = passing_odd && word_odd;
    end else begin
      word_even = checked && (going_up ? zero_seen_even : one_seen_even);
      word_odd = checked && (going_up ? zero_seen_odd : one_seen_odd);
      pass_even = passing_even || word_even;
      pass_odd = passing_odd || word_odd;
    end
  end

  // measure the code
  assign opening_even = width(good_even[INNER_UP], good_even[INNER_DOWN]);
  assign opening_odd = width(good_odd[INNER_UP], good_odd[INNER_DOWN]);
  assign span_even = width(good_even[OUTER_UP], good_even[OUTER_DOWN]);
  assign span_odd = width(good_odd[OUTER_UP], good_odd[OUTER_DOWN]);
  assign clipped = code_locked && (good_even[OUTER_UP] == TOP_RAIL || good_odd[OUTER_UP] == TOP_RAIL
                   || good_even[OUTER_DOWN] == BOTTOM_RAIL || good_odd[OUTER_DOWN] == BOTTOM_RAIL);

  // Rank the code against the best so far: any opening beats none, an unclipped code beats a
  // clipped one, and otherwise the ratio of opening to span, compared by cross-multiplication.
  assign scored = opening_sum != '0;
  assign better = scored && (best_opening_sum == '0 || (best_sum_clipped && !sum_clipped)
                  || (best_sum_clipped == sum_clipped && cross_code > cross_best));
  assign equal = scored && best_opening_sum != '0 && best_sum_clipped == sum_clipped && cross_code == cross_best;

  // Track the longest run of codes at the best score so far, as its start and its length
  // less one. A better score starts a new run.
  assign next_run_start = run_open ? run_start : scored_code;
  assign next_run_extra = run_open ? run_extra + 1'b1 : '0;

  // sequence the codes, the lock attempt and the probes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      cycle <= '0;
      bracket <= INNER_UP;
      step <= '0;
      ctle_code <= '0;
      code_locked <= 1'b0;
      passing_even <= 1'b0;
      passing_odd <= 1'b0;
      probe_even <= '0;
      probe_odd <= '0;
      for (int index = 0; index < 4; index++) begin
        good_even[index] <= '0;
        bad_even[index] <= '0;
        good_odd[index] <= '0;
        bad_odd[index] <= '0;
      end
      opening_sum <= '0;
      span_sum <= '0;
      sum_clipped <= 1'b0;
      cross_code <= '0;
      cross_best <= '0;
      cross_code_high <= '0;
      cross_best_high <= '0;
      lowers_even <= '0;
      lowers_odd <= '0;
      openings_even <= '0;
      openings_odd <= '0;
      code_locked_flags <= '0;
      code_clipped_flags <= '0;
      spans <= '0;
      best_opening_sum <= '0;
      best_span_sum <= '0;
      best_sum_clipped <= 1'b0;
      best_extra <= '0;
      best_code <= '0;
      run_start <= '0;
      run_extra <= '0;
      run_open <= 1'b0;
      ranking <= 1'b0;
      scored_code <= '0;
      done <= 1'b0;
    end else if (!run) begin
      phase <= PHASE_IDLE;
      ranking <= 1'b0;
      done <= 1'b0;
    end else begin
      // Rank each code in the cycle after its store, the first of the next code's wait or of
      // DONE, so that the products are added in a cycle of their own.
      ranking <= 1'b0;
      if (ranking) begin
        if (better) begin
          best_opening_sum <= opening_sum;
          best_span_sum <= span_sum;
          best_sum_clipped <= sum_clipped;
          best_extra <= '0;
          best_code <= scored_code;
          run_start <= scored_code;
          run_extra <= '0;
          run_open <= 1'b1;
        end else if (equal) begin
          run_start <= next_run_start;
          run_extra <= next_run_extra;
          run_open <= 1'b1;
          if (next_run_extra > best_extra) begin
            best_extra <= next_run_extra;
            // middle of the longest run, the lower middle for an even length
            best_code <= next_run_start + (next_run_extra >> 1);
          end
        end else begin
          run_open <= 1'b0;
        end
      end

      case (phase)
        PHASE_IDLE: begin
          phase <= PHASE_WAIT;
          cycle <= '0;
          ctle_code <= '0;
          lowers_even <= '0;
          lowers_odd <= '0;
          openings_even <= '0;
          openings_odd <= '0;
          code_locked_flags <= '0;
          code_clipped_flags <= '0;
          spans <= '0;
          best_opening_sum <= '0;
          best_span_sum <= '0;
          best_sum_clipped <= 1'b0;
          best_extra <= '0;
          best_code <= '0;
          run_start <= '0;
          run_extra <= '0;
          run_open <= 1'b0;
        end

        PHASE_WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == CODE_WAIT_LAST) begin
            phase <= PHASE_LOCK;
            cycle <= '0;
          end
        end

        PHASE_LOCK: begin
          cycle <= cycle + 1'b1;
          for (int index = 0; index < 4; index++) begin
            good_even[index] <= centre_even;
            good_odd[index] <= centre_odd;
            bad_even[index] <= index[0] ? BELOW_RAIL : ABOVE_RAIL;
            bad_odd[index] <= index[0] ? BELOW_RAIL : ABOVE_RAIL;
          end
          bracket <= INNER_UP;
          step <= '0;
          probe_even <= middle(centre_even, ABOVE_RAIL);
          probe_odd <= middle(centre_odd, ABOVE_RAIL);
          if (locked) begin
            phase <= PHASE_SETTLE;
            cycle <= '0;
            code_locked <= 1'b1;
          end else if (cycle == LOCK_LAST) begin
            phase <= PHASE_SUM;
            code_locked <= 1'b0;
          end
        end

        PHASE_SETTLE: begin
          cycle <= cycle + 1'b1;
          passing_even <= inner;
          passing_odd <= inner;
          if (cycle == PROBE_WAIT_LAST) begin
            phase <= PHASE_COUNT;
            cycle <= '0;
          end
        end

        PHASE_COUNT: begin
          cycle <= cycle + 1'b1;
          passing_even <= pass_even;
          passing_odd <= pass_odd;
          if (cycle == PROBE_WORDS_LAST) begin
            // Move the bracket to the probe's result. An error-free trim also has a zero and a
            // one decided right, so an inner pass moves the outer bracket's good end with it.
            cycle <= '0;
            if (pass_even) begin
              good_even[bracket] <= probe_even;
              if (inner) good_even[{1'b1, bracket[0]}] <= probe_even;
              probe_even <= after_pass_even;
            end else begin
              bad_even[bracket] <= probe_even;
              probe_even <= after_fail_even;
            end
            if (pass_odd) begin
              good_odd[bracket] <= probe_odd;
              if (inner) good_odd[{1'b1, bracket[0]}] <= probe_odd;
              probe_odd <= after_pass_odd;
            end else begin
              bad_odd[bracket] <= probe_odd;
              probe_odd <= after_fail_odd;
            end
            phase <= PHASE_SETTLE;
            if (step_last) begin
              step <= '0;
              bracket <= bracket + 1'b1;
              if (bracket == OUTER_DOWN) phase <= PHASE_SUM;
            end else begin
              step <= step + 1'b1;
            end
          end
        end

        // The score takes the sums, then each product as two partial products, which the store
        // adds. No path runs from the bracket registers or through a whole multiplier in one
        // cycle.
        PHASE_SUM: begin
          opening_sum <= code_locked ? SUM_WIDTH'(opening_even) + SUM_WIDTH'(opening_odd) : '0;
          span_sum <= code_locked ? SUM_WIDTH'(span_even) + SUM_WIDTH'(span_odd) : '0;
          sum_clipped <= clipped;
          phase <= PHASE_CROSS;
        end

        PHASE_CROSS: begin
          cross_code <= CROSS_WIDTH'(part_product(opening_sum, best_span_sum[HALF_WIDTH-1:0]));
          cross_best <= CROSS_WIDTH'(part_product(best_opening_sum, span_sum[HALF_WIDTH-1:0]));
          cross_code_high <= part_product(opening_sum, best_span_sum[SUM_WIDTH-1:HALF_WIDTH]);
          cross_best_high <= part_product(best_opening_sum, span_sum[SUM_WIDTH-1:HALF_WIDTH]);
          phase <= PHASE_STORE;
        end

        PHASE_STORE: begin
          code_locked_flags[ctle_code] <= code_locked;
          code_clipped_flags[ctle_code] <= clipped;
          spans[ctle_code] <= code_locked ? {span_odd, span_even} : '0;
          lowers_even[ctle_code] <= code_locked ? good_even[INNER_DOWN][TRIM_WIDTH-1:0] : '0;
          lowers_odd[ctle_code] <= code_locked ? good_odd[INNER_DOWN][TRIM_WIDTH-1:0] : '0;
          openings_even[ctle_code] <= code_locked ? opening_even : '0;
          openings_odd[ctle_code] <= code_locked ? opening_odd : '0;
          cross_code <= cross_code + (CROSS_WIDTH'(cross_code_high) << HALF_WIDTH);
          cross_best <= cross_best + (CROSS_WIDTH'(cross_best_high) << HALF_WIDTH);
          ranking <= 1'b1;
          scored_code <= ctle_code;
          cycle <= '0;
          if (ctle_code == CODE_LAST) phase <= PHASE_DONE;
          else begin
            phase <= PHASE_WAIT;
            ctle_code <= ctle_code + 1'b1;
          end
        end

        default: done <= 1'b1;
      endcase
    end
  end

  assign all_closed = best_opening_sum == '0;

  // Register the best code's lower edges and openings, so that the best code's wide fan-out
  // and the upper edge's adder fall in separate cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      best_lower_even <= '0;
      best_lower_odd <= '0;
      best_opening_even <= '0;
      best_opening_odd <= '0;
    end else begin
      best_lower_even <= lowers_even[best_code];
      best_lower_odd <= lowers_odd[best_code];
      best_opening_even <= openings_even[best_code];
      best_opening_odd <= openings_odd[best_code];
    end
  end

  assign best_edges_even = edge_fields(best_lower_even, best_opening_even);
  assign best_edges_odd = edge_fields(best_lower_odd, best_opening_odd);
  assign best_clipped = code_clipped_flags[best_code];

  // Read one code of the tables. Each code keeps its openings rather than its upper edges,
  // so that the read port, timed from paddr, takes no subtraction. A code that did not
  // lock keeps zeros.
  assign table_opening = {code_locked_flags[table_code], code_clipped_flags[table_code],
                          openings_odd[table_code], openings_even[table_code]};
  assign table_span = spans[table_code];

endmodule
