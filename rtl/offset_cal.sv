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
  input  logic [WORD_WIDTH-1:0] edge_word,
  output logic [TRIM_WIDTH-1:0] trim_even,
  output logic [TRIM_WIDTH-1:0] trim_odd,
  output logic [TRIM_WIDTH-1:0] trim_edge_even,
  output logic [TRIM_WIDTH-1:0] trim_edge_odd,
  output logic [PATH_WIDTH-1:0] path_code,
  output logic                  zero,
  output logic                  mute,
  output logic                  done,
  output logic                  fail_even,
  output logic                  fail_odd,
  output logic                  fail_edge_even,
  output logic                  fail_edge_odd,
  output logic                  fail_quiet,
  output logic                  fail_edge_quiet,
  output logic                  fail_path,
  output logic                  fail_path_quiet,
  output logic [TRIM_WIDTH-1:0] result_even,
  output logic [TRIM_WIDTH-1:0] result_odd,
  output logic [TRIM_WIDTH-1:0] result_edge_even,
  output logic [TRIM_WIDTH-1:0] result_edge_odd,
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

  // Slicers in the order of the arrays below: the two data slicers, then the two edge slicers.
  // The data slicers count from the word and the edge slicers from the edge word.
  localparam int SLICERS = 4;
  localparam int EVEN = 0;
  localparam int ODD = 1;
  localparam int EDGE_EVEN = 2;
  localparam int EDGE_ODD = 3;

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

  logic [2:0]                              phase;
  logic [3:0]                              step;
  logic                                    slicer_step;
  logic [CYCLE_WIDTH-1:0]                  cycle;
  logic [TRIM_WIDTH-1:0]                   probe_bit;
  logic [TRIM_WIDTH-1:0]                   next_bit;
  logic [PATH_WIDTH-1:0]                   path_probe;
  logic [PATH_WIDTH-1:0]                   path_trial;
  logic [PATH_WIDTH-1:0]                   path_kept;
  logic [PATH_WIDTH-1:0]                   path_next;
  logic [ONES_WIDTH:0]                     total_both;
  logic                                    high_both;
  logic [PATH_WIDTH-1:0]                   path_above;
  logic [PATH_WIDTH-1:0]                   path_below;

  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      trial;
  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      kept;
  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      result;
  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      above;
  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      below;
  logic [SLICERS-1:0][TRIM_WIDTH-1:0]      driven;
  logic [SLICERS-1:0][ONES_WIDTH-1:0]      ones;
  logic [SLICERS-1:0][ONES_WIDTH-1:0]      total;
  logic [SLICERS-1:0]                      high;
  logic [SLICERS-1:0]                      rail;
  logic [SLICERS-1:0]                      at_bottom;
  logic [SLICERS-1:0]                      at_top;
  logic [SLICERS-1:0]                      quiet_above;
  logic [SLICERS-1:0]                      quiet_below;
  logic [SLICERS-1:0]                      fail;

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
  // codes and the counts are continuous assignments.
  for (genvar index = 0; index < SLICERS; index++) begin : per_slicer
    assign above[index] = shifted(result[index], check_distance, 1'b1);
    assign below[index] = shifted(result[index], check_distance, 1'b0);
    assign total[index] = ones[index]
                          + ONES_WIDTH'(count_slicer(index < EDGE_EVEN ? word : edge_word, 1'(index % 2)));
    assign high[index] = ones[index] > MAJORITY;
    assign kept[index] = high[index] ? trial[index] & ~probe_bit : trial[index];
    assign at_bottom[index] = kept[index] == '0;
    assign at_top[index] = kept[index] == TOP;
    assign rail[index] = trial[index] == TOP || (trial[index] == '0 && high[index]);
    assign quiet_above[index] = ones[index] >= QUIET_HIGH;
    assign quiet_below[index] = ones[index] <= QUIET_LOW;
  end
  assign path_above = path_shifted(result_path, path_check_distance, 1'b1);
  assign path_below = path_shifted(result_path, path_check_distance, 1'b0);

  assign slicer_step = step <= STEP_BELOW;

  // Drive each SAR's trial in offset binary (code + 64 or code + 128), so that it runs on an
  // unsigned value, and the results themselves during the checks and the release.
  always_comb begin
    driven = result;
    path_code = result_path;
    case (step)
      STEP_SAR, STEP_VERIFY: begin
        for (int index = 0; index < SLICERS; index++) driven[index] = trial[index] ^ SIGN;
        path_code = '0;
      end
      STEP_ABOVE: begin
        driven = above;
        path_code = '0;
      end
      STEP_BELOW: begin
        driven = below;
        path_code = '0;
      end
      STEP_PATH_SAR, STEP_PATH_VERIFY: path_code = path_trial ^ PATH_SIGN;
      STEP_PATH_ABOVE: path_code = path_above;
      STEP_PATH_BELOW: path_code = path_below;
      default: ;
    endcase
  end

  assign trim_even = driven[EVEN];
  assign trim_odd = driven[ODD];
  assign trim_edge_even = driven[EDGE_EVEN];
  assign trim_edge_odd = driven[EDGE_ODD];
  assign result_even = result[EVEN];
  assign result_odd = result[ODD];
  assign result_edge_even = result[EDGE_EVEN];
  assign result_edge_odd = result[EDGE_ODD];
  assign fail_even = fail[EVEN];
  assign fail_odd = fail[ODD];
  assign fail_edge_even = fail[EDGE_EVEN];
  assign fail_edge_odd = fail[EDGE_ODD];

  // Hold the slicer inputs at zero and stage 1 muted while the slicers are trimmed and
  // checked. The path step runs with both released, on the quiet input.
  assign zero = (phase == PHASE_WAIT || phase == PHASE_COUNT || phase == PHASE_JUDGE) && slicer_step;
  assign mute = slicer_step;

  // The path step decides on the data slicers alone, because data is decided there.
  assign total_both = {1'b0, ones[EVEN]} + {1'b0, ones[ODD]};
  assign high_both = total_both > BOTH_MAJORITY;
  assign next_bit = probe_bit >> 1;
  assign path_kept = high_both ? path_trial & ~path_probe : path_trial;
  assign path_next = path_probe >> 1;

  // Step the SARs, the checks at both sides of their results and the release. A result at
  // the bottom rail is measured once more, because the SAR never tried the bottom code itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      step <= STEP_SAR;
      cycle <= '0;
      probe_bit <= '0;
      trial <= {SLICERS{SIGN}};
      path_probe <= '0;
      path_trial <= PATH_SIGN;
      ones <= '0;
      done <= 1'b0;
      fail <= '0;
      fail_quiet <= 1'b0;
      fail_edge_quiet <= 1'b0;
      fail_path <= 1'b0;
      fail_path_quiet <= 1'b0;
      result <= '0;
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
          trial <= {SLICERS{SIGN}};
          path_probe <= PATH_SIGN;
          path_trial <= PATH_SIGN;
          fail <= '0;
          fail_quiet <= 1'b0;
          fail_edge_quiet <= 1'b0;
          fail_path <= 1'b0;
          fail_path_quiet <= 1'b0;
          result_path <= '0;
        end

        PHASE_WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == WAIT_LAST) begin
            phase <= step == STEP_RELEASE ? PHASE_DONE : PHASE_COUNT;
            cycle <= '0;
            ones <= '0;
          end
        end

        PHASE_COUNT: begin
          cycle <= cycle + 1'b1;
          ones <= total;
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
                for (int index = 0; index < SLICERS; index++) trial[index] <= kept[index] | next_bit;
              end else begin
                trial <= kept;
                for (int index = 0; index < SLICERS; index++) result[index] <= kept[index] ^ SIGN;
                if (at_bottom != '0) begin
                  step <= STEP_VERIFY;
                end else if (at_top != '0) begin
                  phase <= PHASE_DONE;
                  fail <= at_top;
                end else begin
                  step <= STEP_ABOVE;
                end
              end
            end
            STEP_VERIFY: begin
              fail <= rail;
              if (rail != '0) phase <= PHASE_DONE;
              else step <= STEP_ABOVE;
            end
            STEP_ABOVE: begin
              fail_quiet <= !(quiet_above[EVEN] && quiet_above[ODD]);
              fail_edge_quiet <= !(quiet_above[EDGE_EVEN] && quiet_above[EDGE_ODD]);
              step <= STEP_BELOW;
            end
            STEP_BELOW: begin
              fail_quiet <= fail_quiet || !(quiet_below[EVEN] && quiet_below[ODD]);
              fail_edge_quiet <= fail_edge_quiet || !(quiet_below[EDGE_EVEN] && quiet_below[EDGE_ODD]);
              if (fail_quiet || fail_edge_quiet || quiet_below != '1) phase <= PHASE_DONE;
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
              fail_path_quiet <= !(quiet_above[EVEN] && quiet_above[ODD]);
              step <= STEP_PATH_BELOW;
            end
            default: begin
              fail_path_quiet <= fail_path_quiet || !(quiet_below[EVEN] && quiet_below[ODD]);
              if (fail_path_quiet || !(quiet_below[EVEN] && quiet_below[ODD])) phase <= PHASE_DONE;
              else step <= STEP_RELEASE;
            end
          endcase
        end

        default: done <= 1'b1;
      endcase
    end
  end

endmodule
