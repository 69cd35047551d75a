// PRBS7 word checker
module prbs7_check
  import lane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [WORD_WIDTH-1:0] word,
  input  logic                  restart,
  input  logic                  clear_counts,
  output logic                  locked,
  output logic                  checked,
  output logic [3:0]            word_errors_even,
  output logic [3:0]            word_errors_odd,
  output logic                  zero_seen_even,
  output logic                  zero_seen_odd,
  output logic                  one_seen_even,
  output logic                  one_seen_odd,
  output logic [REG_WIDTH-1:0]  errors_even,
  output logic [REG_WIDTH-1:0]  errors_odd
);

  localparam int LOCK_WORDS = 16;
  localparam int CLEAN_WIDTH = $clog2(LOCK_WORDS);
  localparam logic [CLEAN_WIDTH-1:0] CLEAN_LAST = CLEAN_WIDTH'(LOCK_WORDS - 1);

  logic                            seeded;
  logic [6:0]                      history;
  logic [CLEAN_WIDTH-1:0]          clean_words;
  logic [WORD_WIDTH-1:0]           expected;
  logic [WORD_WIDTH-1:0]           mismatch;
  logic [3:0]                      mismatch_even;
  logic [3:0]                      mismatch_odd;
  logic [WORD_WIDTH-1:0]           zero_right;
  logic [WORD_WIDTH-1:0]           one_right;
  logic                            clean;
  logic                            lock_now;
  logic                            active;
  logic                            cleared;

  // compare with the prediction from the last seven bits
  assign expected = prbs7_next(history);
  assign mismatch = word ^ expected;
  assign mismatch_even = count_slicer(mismatch, 1'b0);
  assign mismatch_odd = count_slicer(mismatch, 1'b1);
  assign zero_right = ~expected & ~word;
  assign one_right = expected & word;

  // An all-zero stream obeys the recurrence too, so a zero history never counts as clean.
  assign clean = mismatch == '0 && history != '0;
  assign lock_now = !restart && seeded && !locked && clean && clean_words == CLEAN_LAST;
  assign active = locked && !restart;

  // Seed from a received word and reseed on any mismatch until 16 words in a row agree. Once
  // locked, run on the prediction alone, so that a wrong bit is counted once and never
  // enters the history.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seeded <= 1'b0;
      locked <= 1'b0;
      history <= '0;
      clean_words <= '0;
    end else if (restart) begin
      seeded <= 1'b0;
      locked <= 1'b0;
      clean_words <= '0;
    end else if (!seeded) begin
      seeded <= 1'b1;
      history <= word[WORD_WIDTH-1:WORD_WIDTH-7];
      clean_words <= '0;
    end else if (locked) begin
      history <= expected[WORD_WIDTH-1:WORD_WIDTH-7];
    end else begin
      history <= word[WORD_WIDTH-1:WORD_WIDTH-7];
      if (!clean) clean_words <= '0;
      else clean_words <= clean_words + 1'b1;
      if (lock_now) locked <= 1'b1;
    end
  end

  // Report each checked word: the wrong bits of each slicer, and whether it decided some sent
  // zero as zero and some sent one as one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checked <= 1'b0;
      word_errors_even <= '0;
      word_errors_odd <= '0;
      zero_seen_even <= 1'b0;
      zero_seen_odd <= 1'b0;
      one_seen_even <= 1'b0;
      one_seen_odd <= 1'b0;
    end else begin
      checked <= active;
      word_errors_even <= active ? mismatch_even : '0;
      word_errors_odd <= active ? mismatch_odd : '0;
      zero_seen_even <= active && |(zero_right & EVEN_BITS);
      zero_seen_odd <= active && |(zero_right & ODD_BITS);
      one_seen_even <= active && |(one_right & EVEN_BITS);
      one_seen_odd <= active && |(one_right & ODD_BITS);
    end
  end

  // Count errors since lock, saturating, from the registered word counts. The adder behind
  // the prediction and the bit count missed setup at the slow corner, so the counts follow the
  // words by one cycle, and the word of the clearing cycle is dropped one cycle later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors_even <= '0;
      errors_odd <= '0;
      cleared <= 1'b0;
    end else begin
      cleared <= clear_counts || lock_now;
      if (clear_counts || lock_now) begin
        errors_even <= '0;
        errors_odd <= '0;
      end else if (!cleared) begin
        errors_even <= add_saturating(errors_even, word_errors_even);
        errors_odd <= add_saturating(errors_odd, word_errors_odd);
      end
    end
  end

endmodule
