// Slicer and path offset calibration
module offset_cal
  import lane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [REG_WIDTH-1:0]  check_distance,
  input  logic [REG_WIDTH-1:0]  path_check_distance,
  input  logic [WORD_WIDTH-1:0] word,
  output logic [TRIM_WIDTH-1:0] trim_even,
  output logic [TRIM_WIDTH-1:0] trim_odd,
  output logic [PATH_WIDTH-1:0] path_code,
  output logic                  zero,
  output logic                  mute,
  output logic                  done,
  output logic                  fail_even,
  output logic                  fail_odd,
  output logic                  fail_quiet,
  output logic                  fail_path,
  output logic                  fail_path_quiet,
  output logic [TRIM_WIDTH-1:0] result_even,
  output logic [TRIM_WIDTH-1:0] result_odd,
  output logic [PATH_WIDTH-1:0] result_path
);

  localparam int WAIT_CYCLES = 8;
  localparam int COUNT_WORDS = 8;
  localparam int DECISIONS = COUNT_WORDS * WORD_WIDTH / 2;
  localparam int QUIET_DECISIONS = 56;
  localparam int CYCLE_WIDTH = $clog2(WAIT_CYCLES > COUNT_WORDS ? WAIT_CYCLES : COUNT_WORDS);
  localparam int ONES_WIDTH = $clog2(DECISIONS + 1);
  localparam logic [ONES_WIDTH-1:0] MAJORITY = ONES_WIDTH'(DECISIONS / 2);
  localparam logic [ONES_WIDTH:0] BOTH_MAJORITY = (ONES_WIDTH + 1)'(DECISIONS);
  localparam logic [ONES_WIDTH-1:0] QUIET_HIGH = ONES_WIDTH'(QUIET_DECISIONS);
  localparam logic [ONES_WIDTH-1:0] QUIET_LOW = ONES_WIDTH'(DECISIONS - QUIET_DECISIONS);
  localparam logic [CYCLE_WIDTH-1:0] WAIT_LAST = CYCLE_WIDTH'(WAIT_CYCLES - 1);
  localparam logic [CYCLE_WIDTH-1:0] COUNT_LAST = CYCLE_WIDTH'(COUNT_WORDS - 1);
  localparam logic [TRIM_WIDTH-1:0] SIGN = TRIM_WIDTH'(1 << (TRIM_WIDTH - 1));
  localparam logic [TRIM_WIDTH-1:0] TOP = '1;
  localparam logic [PATH_WIDTH-1:0] PATH_SIGN = PATH_WIDTH'(1 << (PATH_WIDTH - 1));
  localparam logic [PATH_WIDTH-1:0] PATH_TOP = '1;

  // The decisions are judged a cycle after the last counted word, from the registered counts,
  // so that no path runs from the word through both counts into the SAR in one word period.
  localparam logic [2:0] PHASE_IDLE = 3'd0;
  localparam logic [2:0] PHASE_WAIT = 3'd1;
  localparam logic [2:0] PHASE_COUNT = 3'd2;
  localparam logic [2:0] PHASE_JUDGE = 3'd3;
  localparam logic [2:0] PHASE_DONE = 3'd4;

  // The first four steps trim the slicers with zero high, the next four set the path code
  // with the input quiet.
  localparam logic [3:0] STEP_SAR = 4'd0;
  localparam logic [3:0] STEP_VERIFY = 4'd1;
  localparam logic [3:0] STEP_ABOVE = 4'd2;
  localparam logic [3:0] STEP_BELOW = 4'd3;
  localparam logic [3:0] STEP_PATH_SAR = 4'd4;
  localparam logic [3:0] STEP_PATH_VERIFY = 4'd5;
  localparam logic [3:0] STEP_PATH_ABOVE = 4'd6;
  localparam logic [3:0] STEP_PATH_BELOW = 4'd7;
  localparam logic [3:0] STEP_RELEASE = 4'd8;

  logic [2:0]             phase;
  logic [3:0]             step;
  logic                   slicer_step;
  logic [CYCLE_WIDTH-1:0] cycle;
  logic [TRIM_WIDTH-1:0]  probe_bit;
  logic [TRIM_WIDTH-1:0]  trial_even;
  logic [TRIM_WIDTH-1:0]  trial_odd;
  logic [PATH_WIDTH-1:0]  path_probe;
  logic [PATH_WIDTH-1:0]  path_trial;
  logic [ONES_WIDTH-1:0]  ones_even;
  logic [ONES_WIDTH-1:0]  ones_odd;
  logic [ONES_WIDTH-1:0]  total_even;
  logic [ONES_WIDTH-1:0]  total_odd;
  logic [ONES_WIDTH:0]    total_both;
  logic                   high_even;
  logic                   high_odd;
  logic                   high_both;
  logic [TRIM_WIDTH-1:0]  kept_even;
  logic [TRIM_WIDTH-1:0]  kept_odd;
  logic [TRIM_WIDTH-1:0]  next_bit;
  logic [PATH_WIDTH-1:0]  path_kept;
  logic [PATH_WIDTH-1:0]  path_next;
  logic                   rail_even;
  logic                   rail_odd;
  logic                   quiet_above;
  logic                   quiet_below;
  logic [TRIM_WIDTH-1:0]  above_even;
  logic [TRIM_WIDTH-1:0]  above_odd;
  logic [TRIM_WIDTH-1:0]  below_even;
  logic [TRIM_WIDTH-1:0]  below_odd;
  logic [PATH_WIDTH-1:0]  path_above;
  logic [PATH_WIDTH-1:0]  path_below;

  // Move a trim by the check distance, saturated at the rails. A distance of the full trim
  // range or more saturates any code, so the adder is cut to the trim's width.
  function automatic logic [TRIM_WIDTH-1:0] shifted(input logic [TRIM_WIDTH-1:0] code,
                                                    input logic [REG_WIDTH-1:0] distance,
                                                    input logic up);
    logic signed [TRIM_WIDTH+1:0] sum;
    logic signed [TRIM_WIDTH+1:0] step_size;
    if (distance[REG_WIDTH-1:TRIM_WIDTH] != '0) step_size = (TRIM_WIDTH + 2)'(1 << TRIM_WIDTH);
    else step_size = signed'({2'b00, distance[TRIM_WIDTH-1:0]});
    sum = (TRIM_WIDTH + 2)'(signed'(code));
    sum = up ? sum + step_size : sum - step_size;
    if (sum > (TRIM_WIDTH + 2)'(TRIM_HIGH)) return TRIM_MAX;
    if (sum < (TRIM_WIDTH + 2)'(TRIM_LOW)) return TRIM_MIN;
    return sum[TRIM_WIDTH-1:0];
  endfunction

  // Move a path code by the path check distance, saturated at the rails and cut to the path
  // code's width in the same way.
  function automatic logic [PATH_WIDTH-1:0] path_shifted(input logic [PATH_WIDTH-1:0] code,
                                                         input logic [REG_WIDTH-1:0] distance,
                                                         input logic up);
    logic signed [PATH_WIDTH+1:0] sum;
    logic signed [PATH_WIDTH+1:0] step_size;
    if (distance[REG_WIDTH-1:PATH_WIDTH] != '0) step_size = (PATH_WIDTH + 2)'(1 << PATH_WIDTH);
    else step_size = signed'({2'b00, distance[PATH_WIDTH-1:0]});
    sum = (PATH_WIDTH + 2)'(signed'(code));
    sum = up ? sum + step_size : sum - step_size;
    if (sum > (PATH_WIDTH + 2)'(PATH_HIGH)) return PATH_MAX;
    if (sum < (PATH_WIDTH + 2)'(PATH_LOW)) return PATH_MIN;
    return sum[PATH_WIDTH-1:0];
  endfunction

  // Icarus takes a function's part select inside always_comb only partly, so the check's
  // codes are continuous assignments.
  assign above_even = shifted(result_even, check_distance, 1'b1);
  assign above_odd = shifted(result_odd, check_distance, 1'b1);
  assign below_even = shifted(result_even, check_distance, 1'b0);
  assign below_odd = shifted(result_odd, check_distance, 1'b0);
  assign path_above = path_shifted(result_path, path_check_distance, 1'b1);
  assign path_below = path_shifted(result_path, path_check_distance, 1'b0);

  assign slicer_step = step <= STEP_BELOW;

  // Drive each SAR's trial in offset binary (code + 64 or code + 128), so that it runs on an
  // unsigned value, and the results themselves during the checks and the release.
  always_comb begin
    trim_even = result_even;
    trim_odd = result_odd;
    path_code = result_path;
    case (step)
      STEP_SAR, STEP_VERIFY: begin
        trim_even = trial_even ^ SIGN;
        trim_odd = trial_odd ^ SIGN;
        path_code = '0;
      end
      STEP_ABOVE: begin
        trim_even = above_even;
        trim_odd = above_odd;
        path_code = '0;
      end
      STEP_BELOW: begin
        trim_even = below_even;
        trim_odd = below_odd;
        path_code = '0;
      end
      STEP_PATH_SAR, STEP_PATH_VERIFY: path_code = path_trial ^ PATH_SIGN;
      STEP_PATH_ABOVE: path_code = path_above;
      STEP_PATH_BELOW: path_code = path_below;
      default: ;
    endcase
  end

  // Hold the slicer inputs at zero and stage 1 muted while the slicers are trimmed and
  // checked. The path step runs with both released, on the quiet input.
  assign zero = (phase == PHASE_WAIT || phase == PHASE_COUNT || phase == PHASE_JUDGE) && slicer_step;
  assign mute = slicer_step;

  // count this step's decisions, and judge them from the registered counts
  assign total_even = ones_even + ONES_WIDTH'(count_slicer(word, 1'b0));
  assign total_odd = ones_odd + ONES_WIDTH'(count_slicer(word, 1'b1));
  assign total_both = {1'b0, ones_even} + {1'b0, ones_odd};
  assign high_even = ones_even > MAJORITY;
  assign high_odd = ones_odd > MAJORITY;
  assign high_both = total_both > BOTH_MAJORITY;
  assign kept_even = high_even ? trial_even & ~probe_bit : trial_even;
  assign kept_odd = high_odd ? trial_odd & ~probe_bit : trial_odd;
  assign next_bit = probe_bit >> 1;
  assign path_kept = high_both ? path_trial & ~path_probe : path_trial;
  assign path_next = path_probe >> 1;
  assign rail_even = trial_even == TOP || (trial_even == '0 && high_even);
  assign rail_odd = trial_odd == TOP || (trial_odd == '0 && high_odd);
  assign quiet_above = ones_even >= QUIET_HIGH && ones_odd >= QUIET_HIGH;
  assign quiet_below = ones_even <= QUIET_LOW && ones_odd <= QUIET_LOW;

  // Step both SARs, the checks at both sides of their results and the release. A result at
  // the bottom rail is measured once more, because the SAR never tried the bottom code itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      step <= STEP_SAR;
      cycle <= '0;
      probe_bit <= '0;
      trial_even <= SIGN;
      trial_odd <= SIGN;
      path_probe <= '0;
      path_trial <= PATH_SIGN;
      ones_even <= '0;
      ones_odd <= '0;
      done <= 1'b0;
      fail_even <= 1'b0;
      fail_odd <= 1'b0;
      fail_quiet <= 1'b0;
      fail_path <= 1'b0;
      fail_path_quiet <= 1'b0;
      result_even <= '0;
      result_odd <= '0;
      result_path <= '0;
    end else if (!run) begin
      phase <= PHASE_IDLE;
      done <= 1'b0;
    end else begin
      case (phase)
        PHASE_IDLE: begin
          phase <= PHASE_WAIT;
          step <= STEP_SAR;
          cycle <= '0;
          probe_bit <= SIGN;
          trial_even <= SIGN;
          trial_odd <= SIGN;
          path_probe <= PATH_SIGN;
          path_trial <= PATH_SIGN;
          fail_even <= 1'b0;
          fail_odd <= 1'b0;
          fail_quiet <= 1'b0;
          fail_path <= 1'b0;
          fail_path_quiet <= 1'b0;
          result_path <= '0;
        end

        PHASE_WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == WAIT_LAST) begin
            phase <= step == STEP_RELEASE ? PHASE_DONE : PHASE_COUNT;
            cycle <= '0;
            ones_even <= '0;
            ones_odd <= '0;
          end
        end

        PHASE_COUNT: begin
          cycle <= cycle + 1'b1;
          ones_even <= total_even;
          ones_odd <= total_odd;
          if (cycle == COUNT_LAST) begin
            cycle <= '0;
            phase <= PHASE_JUDGE;
          end
        end

        PHASE_JUDGE: begin
          phase <= PHASE_WAIT;
          case (step)
            STEP_SAR: begin
              if (next_bit != '0) begin
                probe_bit <= next_bit;
                trial_even <= kept_even | next_bit;
                trial_odd <= kept_odd | next_bit;
              end else begin
                trial_even <= kept_even;
                trial_odd <= kept_odd;
                result_even <= kept_even ^ SIGN;
                result_odd <= kept_odd ^ SIGN;
                if (kept_even == '0 || kept_odd == '0) begin
                  step <= STEP_VERIFY;
                end else if (kept_even == TOP || kept_odd == TOP) begin
                  phase <= PHASE_DONE;
                  fail_even <= kept_even == TOP;
                  fail_odd <= kept_odd == TOP;
                end else begin
                  step <= STEP_ABOVE;
                end
              end
            end
            STEP_VERIFY: begin
              fail_even <= rail_even;
              fail_odd <= rail_odd;
              if (rail_even || rail_odd) phase <= PHASE_DONE;
              else step <= STEP_ABOVE;
            end
            STEP_ABOVE: begin
              fail_quiet <= !quiet_above;
              step <= STEP_BELOW;
            end
            STEP_BELOW: begin
              fail_quiet <= fail_quiet || !quiet_below;
              if (fail_quiet || !quiet_below) phase <= PHASE_DONE;
              else step <= STEP_PATH_SAR;
            end
            STEP_PATH_SAR: begin
              if (path_next != '0) begin
                path_probe <= path_next;
                path_trial <= path_kept | path_next;
              end else begin
                path_trial <= path_kept;
                result_path <= path_kept ^ PATH_SIGN;
                if (path_kept == '0) begin
                  step <= STEP_PATH_VERIFY;
                end else if (path_kept == PATH_TOP) begin
                  phase <= PHASE_DONE;
                  fail_path <= 1'b1;
                end else begin
                  step <= STEP_PATH_ABOVE;
                end
              end
            end
            STEP_PATH_VERIFY: begin
              fail_path <= high_both;
              if (high_both) phase <= PHASE_DONE;
              else step <= STEP_PATH_ABOVE;
            end
            STEP_PATH_ABOVE: begin
              fail_path_quiet <= !quiet_above;
              step <= STEP_PATH_BELOW;
            end
            default: begin
              fail_path_quiet <= fail_path_quiet || !quiet_below;
              if (fail_path_quiet || !quiet_below) phase <= PHASE_DONE;
              else step <= STEP_RELEASE;
            end
          endcase
        end

        default: done <= 1'b1;
      endcase
    end
  end

endmodule
