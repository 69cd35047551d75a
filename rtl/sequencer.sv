// Training sequencer
module sequencer
  import lane_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   restart,
  input  logic                   hold,
  input  logic [REG_WIDTH-1:0]   settle,
  input  logic [REG_WIDTH-1:0]   timeout_cal,
  input  logic [REG_WIDTH-1:0]   timeout_search,
  input  logic [REG_WIDTH-1:0]   timeout_apply,

  output logic                   cal_run,
  input  logic                   cal_done,
  input  logic                   cal_fail_even,
  input  logic                   cal_fail_odd,
  input  logic                   cal_fail_quiet,
  input  logic                   cal_fail_path,
  input  logic                   cal_fail_path_quiet,
  input  logic                   cal_zero,
  input  logic                   cal_mute,
  input  logic [TRIM_WIDTH-1:0]  cal_trim_even,
  input  logic [TRIM_WIDTH-1:0]  cal_trim_odd,
  input  logic [PATH_WIDTH-1:0]  cal_path_code,
  input  logic [TRIM_WIDTH-1:0]  cal_result_even,
  input  logic [TRIM_WIDTH-1:0]  cal_result_odd,
  input  logic [PATH_WIDTH-1:0]  cal_result_path,

  output logic                   search_run,
  input  logic                   search_done,
  input  logic                   search_all_closed,
  input  logic [CODE_WIDTH-1:0]  search_code,
  input  logic [TRIM_WIDTH-1:0]  search_trim_even,
  input  logic [TRIM_WIDTH-1:0]  search_trim_odd,
  input  logic                   search_checker_restart,
  input  logic [CODE_WIDTH-1:0]  best_code,
  input  logic [2*TRIM_WIDTH-1:0] best_edges_even,
  input  logic [2*TRIM_WIDTH-1:0] best_edges_odd,

  output logic                   checker_restart,
  input  logic                   locked,
  input  logic                   checked,
  input  logic [3:0]             word_errors_even,
  input  logic [3:0]             word_errors_odd,

  output logic [2:0]             state,
  output logic [CAUSE_WIDTH-1:0] cause,
  output logic [REG_WIDTH-1:0]   train_cycles,
  output logic [CODE_WIDTH-1:0]  ctle_code,
  output logic [TRIM_WIDTH-1:0]  trim_even,
  output logic [TRIM_WIDTH-1:0]  trim_odd,
  output logic                   trim_range,
  output logic [PATH_WIDTH-1:0]  path_code,
  output logic                   mute,
  output logic                   zero,
  output logic                   idle_req,
  output logic [TRIM_WIDTH-1:0]  midpoint_even,
  output logic [TRIM_WIDTH-1:0]  midpoint_odd
);

  localparam int APPLY_WAIT = 32;
  localparam int APPLY_WORDS = 64;
  localparam int APPLY_WIDTH = $clog2(APPLY_WORDS);
  localparam logic [APPLY_WIDTH-1:0] APPLY_WAIT_LAST = APPLY_WIDTH'(APPLY_WAIT - 1);
  localparam logic [APPLY_WIDTH-1:0] APPLY_WORDS_LAST = APPLY_WIDTH'(APPLY_WORDS - 1);

  localparam logic [1:0] APPLY_SETTLE = 2'd0;
  localparam logic [1:0] APPLY_LOCK = 2'd1;
  localparam logic [1:0] APPLY_CHECK = 2'd2;

  logic [2:0]             next_state;
  logic [CAUSE_WIDTH-1:0] next_cause;
  logic [REG_WIDTH:0]     elapsed;
  logic [1:0]             apply_phase;
  logic [APPLY_WIDTH-1:0] apply_count;
  logic                   apply_clean;
  logic                   apply_passed;

  // Give the midpoint of a slicer's coarse edges in fine codes, upper + lower, saturated.
  function automatic logic [TRIM_WIDTH-1:0] midpoint(input logic [2*TRIM_WIDTH-1:0] edges);
    logic signed [TRIM_WIDTH+2:0] sum;
    sum = (TRIM_WIDTH + 3)'(signed'(edges[TRIM_WIDTH-1:0]))
          + (TRIM_WIDTH + 3)'(signed'(edges[2*TRIM_WIDTH-1:TRIM_WIDTH]));
    if (sum > (TRIM_WIDTH + 3)'(TRIM_HIGH)) return TRIM_MAX;
    if (sum < (TRIM_WIDTH + 3)'(TRIM_LOW)) return TRIM_MIN;
    return sum[TRIM_WIDTH-1:0];
  endfunction

  // Report the midpoints only. APPLY keeps CAL's trims, which were set at small signal where
  // each offset arises, and the edges lie where both StrongARM pairs are switched.
  assign midpoint_even = midpoint(best_edges_even);
  assign midpoint_odd = midpoint(best_edges_odd);
  assign apply_clean = checked && word_errors_even == '0 && word_errors_odd == '0;
  assign apply_passed = apply_phase == APPLY_CHECK && apply_clean && apply_count == APPLY_WORDS_LAST;

  // choose the next state and cause
  always_comb begin
    next_state = state;
    next_cause = cause;
    case (state)
      STATE_RESET: begin
        next_cause = CAUSE_NONE;
        if (!hold) next_state = STATE_SETTLE;
      end
      STATE_SETTLE: begin
        if (elapsed >= {1'b0, settle}) next_state = STATE_CAL;
      end
      STATE_CAL: begin
        if (cal_done) begin
          if (cal_fail_even || cal_fail_odd) begin
            next_state = STATE_FAIL;
            next_cause = !cal_fail_odd ? CAUSE_CAL_EVEN : !cal_fail_even ? CAUSE_CAL_ODD : CAUSE_CAL_BOTH;
          end else if (cal_fail_quiet) begin
            next_state = STATE_FAIL;
            next_cause = CAUSE_NOT_QUIET;
          end else if (cal_fail_path) begin
            next_state = STATE_FAIL;
            next_cause = CAUSE_PATH_RANGE;
          end else if (cal_fail_path_quiet) begin
            next_state = STATE_FAIL;
            next_cause = CAUSE_PATH_NOT_QUIET;
          end else begin
            next_state = STATE_SEARCH;
          end
        end else if (elapsed >= {1'b0, timeout_cal}) begin
          next_state = STATE_FAIL;
          next_cause = CAUSE_CAL_TIMEOUT;
        end
      end
      STATE_SEARCH: begin
        if (search_done) begin
          if (search_all_closed) begin
            next_state = STATE_FAIL;
            next_cause = CAUSE_ALL_CLOSED;
          end else begin
            next_state = STATE_APPLY;
          end
        end else if (elapsed >= {1'b0, timeout_search}) begin
          next_state = STATE_FAIL;
          next_cause = CAUSE_SEARCH_TIMEOUT;
        end
      end
      STATE_APPLY: begin
        if (apply_passed) begin
          next_state = STATE_READY;
        end else if (elapsed >= {1'b0, timeout_apply}) begin
          next_state = STATE_FAIL;
          next_cause = CAUSE_APPLY_TIMEOUT;
        end
      end
      default: ;
    endcase
  end

  // Step the state, the cycles in it and the training time. The cycles in a state are counted
  // from one and saturate at 65,536, so that the limits compare with a register and no adder.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      cause <= CAUSE_NONE;
      elapsed <= (REG_WIDTH + 1)'(1);
      train_cycles <= '0;
    end else if (restart) begin
      state <= STATE_RESET;
      cause <= CAUSE_NONE;
      elapsed <= (REG_WIDTH + 1)'(1);
      train_cycles <= '0;
    end else begin
      state <= next_state;
      cause <= next_cause;
      if (next_state != state) elapsed <= (REG_WIDTH + 1)'(1);
      else if (!elapsed[REG_WIDTH]) elapsed <= elapsed + 1'b1;
      if (state == STATE_RESET) train_cycles <= hold ? '0 : REG_WIDTH'(1);
      else if (state != STATE_READY && state != STATE_FAIL && train_cycles != '1)
        train_cycles <= train_cycles + 1'b1;
    end
  end

  // Settle on the chosen code, relock, then ask for 64 clean words in a row.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      apply_phase <= APPLY_SETTLE;
      apply_count <= '0;
    end else if (state != STATE_APPLY || restart) begin
      apply_phase <= APPLY_SETTLE;
      apply_count <= '0;
    end else begin
      case (apply_phase)
        APPLY_SETTLE: begin
          apply_count <= apply_count + 1'b1;
          if (apply_count == APPLY_WAIT_LAST) begin
            apply_phase <= APPLY_LOCK;
            apply_count <= '0;
          end
        end
        APPLY_LOCK: begin
          if (locked) apply_phase <= APPLY_CHECK;
        end
        default: begin
          if (!apply_clean) apply_count <= '0;
          else if (apply_count != APPLY_WORDS_LAST) apply_count <= apply_count + 1'b1;
        end
      endcase
    end
  end

  assign cal_run = state == STATE_CAL;
  assign search_run = state == STATE_SEARCH;
  assign idle_req = state == STATE_RESET || state == STATE_SETTLE || state == STATE_CAL;

  // drive the checker and the analog controls for each state
  always_comb begin
    checker_restart = 1'b1;
    ctle_code = '0;
    trim_even = '0;
    trim_odd = '0;
    trim_range = 1'b0;
    path_code = '0;
    mute = 1'b1;
    zero = 1'b0;
    case (state)
      STATE_CAL: begin
        zero = cal_zero;
        mute = cal_mute;
        trim_even = cal_trim_even;
        trim_odd = cal_trim_odd;
        path_code = cal_path_code;
      end
      STATE_SEARCH: begin
        checker_restart = search_checker_restart;
        ctle_code = search_code;
        trim_even = search_trim_even;
        trim_odd = search_trim_odd;
        trim_range = 1'b1;
        path_code = cal_result_path;
        mute = 1'b0;
      end
      STATE_APPLY, STATE_READY: begin
        checker_restart = state == STATE_APPLY && apply_phase == APPLY_SETTLE;
        ctle_code = best_code;
        trim_even = cal_result_even;
        trim_odd = cal_result_odd;
        path_code = cal_result_path;
        mute = 1'b0;
      end
      default: ;
    endcase
  end

endmodule
