// Slicer offset calibration
module offset_cal
  import lane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [WORD_WIDTH-1:0] word,
  output logic [TRIM_WIDTH-1:0] trim_even,
  output logic [TRIM_WIDTH-1:0] trim_odd,
  output logic                  done,
  output logic                  fail_even,
  output logic                  fail_odd,
  output logic [TRIM_WIDTH-1:0] result_even,
  output logic [TRIM_WIDTH-1:0] result_odd
);

  localparam int WAIT_CYCLES = 8;
  localparam int COUNT_WORDS = 8;
  localparam int CYCLE_WIDTH = $clog2(WAIT_CYCLES > COUNT_WORDS ? WAIT_CYCLES : COUNT_WORDS);
  localparam int ONES_WIDTH = $clog2(COUNT_WORDS * WORD_WIDTH / 2 + 1);
  localparam logic [ONES_WIDTH-1:0] MAJORITY = ONES_WIDTH'(COUNT_WORDS * WORD_WIDTH / 4);
  localparam logic [CYCLE_WIDTH-1:0] WAIT_LAST = CYCLE_WIDTH'(WAIT_CYCLES - 1);
  localparam logic [CYCLE_WIDTH-1:0] COUNT_LAST = CYCLE_WIDTH'(COUNT_WORDS - 1);
  localparam logic [TRIM_WIDTH-1:0] SIGN = TRIM_WIDTH'(1 << (TRIM_WIDTH - 1));
  localparam logic [TRIM_WIDTH-1:0] TOP = '1;

  localparam logic [1:0] PHASE_IDLE = 2'd0;
  localparam logic [1:0] PHASE_WAIT = 2'd1;
  localparam logic [1:0] PHASE_COUNT = 2'd2;
  localparam logic [1:0] PHASE_DONE = 2'd3;

  logic [1:0]             phase;
  logic [CYCLE_WIDTH-1:0] cycle;
  logic [TRIM_WIDTH-1:0]  probe_bit;
  logic                   verify;
  logic [TRIM_WIDTH-1:0]  trial_even;
  logic [TRIM_WIDTH-1:0]  trial_odd;
  logic [ONES_WIDTH-1:0]  ones_even;
  logic [ONES_WIDTH-1:0]  ones_odd;
  logic [ONES_WIDTH-1:0]  total_even;
  logic [ONES_WIDTH-1:0]  total_odd;
  logic                   high_even;
  logic                   high_odd;
  logic [TRIM_WIDTH-1:0]  kept_even;
  logic [TRIM_WIDTH-1:0]  kept_odd;
  logic [TRIM_WIDTH-1:0]  next_bit;

  // Work in offset binary (code + 32), so that the SAR runs on an unsigned value.
  assign trim_even = trial_even ^ SIGN;
  assign trim_odd = trial_odd ^ SIGN;

  // judge the majority of this step's decisions
  assign total_even = ones_even + ONES_WIDTH'(count_slicer(word, 1'b0));
  assign total_odd = ones_odd + ONES_WIDTH'(count_slicer(word, 1'b1));
  assign high_even = total_even > MAJORITY;
  assign high_odd = total_odd > MAJORITY;
  assign kept_even = high_even ? trial_even & ~probe_bit : trial_even;
  assign kept_odd = high_odd ? trial_odd & ~probe_bit : trial_odd;
  assign next_bit = probe_bit >> 1;

  // Step the SAR. A result at the bottom rail is measured once more, because the SAR never
  // tried the bottom code itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      cycle <= '0;
      probe_bit <= '0;
      verify <= 1'b0;
      trial_even <= SIGN;
      trial_odd <= SIGN;
      ones_even <= '0;
      ones_odd <= '0;
      done <= 1'b0;
      fail_even <= 1'b0;
      fail_odd <= 1'b0;
      result_even <= '0;
      result_odd <= '0;
    end else if (!run) begin
      phase <= PHASE_IDLE;
      done <= 1'b0;
    end else begin
      case (phase)
        PHASE_IDLE: begin
          phase <= PHASE_WAIT;
          cycle <= '0;
          probe_bit <= SIGN;
          verify <= 1'b0;
          trial_even <= SIGN;
          trial_odd <= SIGN;
          fail_even <= 1'b0;
          fail_odd <= 1'b0;
        end
        PHASE_WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == WAIT_LAST) begin
            phase <= PHASE_COUNT;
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
            if (verify) begin
              phase <= PHASE_DONE;
              fail_even <= trial_even == TOP || (trial_even == '0 && high_even);
              fail_odd <= trial_odd == TOP || (trial_odd == '0 && high_odd);
            end else if (next_bit != '0) begin
              phase <= PHASE_WAIT;
              probe_bit <= next_bit;
              trial_even <= kept_even | next_bit;
              trial_odd <= kept_odd | next_bit;
            end else begin
              trial_even <= kept_even;
              trial_odd <= kept_odd;
              result_even <= kept_even ^ SIGN;
              result_odd <= kept_odd ^ SIGN;
              if (kept_even == '0 || kept_odd == '0) begin
                phase <= PHASE_WAIT;
                verify <= 1'b1;
              end else begin
                phase <= PHASE_DONE;
                fail_even <= kept_even == TOP;
                fail_odd <= kept_odd == TOP;
              end
            end
          end
        end
        default: done <= 1'b1;
      endcase
    end
  end

endmodule
