// PRBS7 generator and checker test
`timescale 1ps / 1ps

module prbs7_tb;

  localparam int HALF_PERIOD_PS = 500;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        restart = 1'b0;
  logic        clear_counts = 1'b0;
  logic [2:0]  source = 3'd0;
  logic [15:0] flip = '0;
  logic [15:0] stream;
  int          index = 0;

  wire  [15:0] prbs_word;
  wire         locked;
  wire         checked;
  wire  [3:0]  word_errors_even;
  wire  [3:0]  word_errors_odd;
  wire         zero_seen_even;
  wire         zero_seen_odd;
  wire         one_seen_even;
  wire         one_seen_odd;
  wire  [15:0] errors_even;
  wire  [15:0] errors_odd;

  prbs7_gen generator (
    .clk       (clk),
    .rst_n     (rst_n),
    .prbs_word (prbs_word)
  );

  prbs7_check check (
    .clk              (clk),
    .rst_n            (rst_n),
    .word             (stream),
    .restart          (restart),
    .clear_counts     (clear_counts),
    .locked           (locked),
    .checked          (checked),
    .word_errors_even (word_errors_even),
    .word_errors_odd  (word_errors_odd),
    .zero_seen_even   (zero_seen_even),
    .zero_seen_odd    (zero_seen_odd),
    .one_seen_even    (one_seen_even),
    .one_seen_odd     (one_seen_odd),
    .errors_even      (errors_even),
    .errors_odd       (errors_odd)
  );

  // Feed the checker from the generator, all zeros, all ones, the generator with every even bit
  // one or with every odd bit zero, with chosen bits flipped.
  always_comb begin
    case (source)
      3'd1: stream = 16'h0000;
      3'd2: stream = 16'hFFFF;
      3'd3: stream = prbs_word | 16'h5555;
      3'd4: stream = prbs_word & 16'h5555;
      default: stream = prbs_word;
    endcase
    stream = stream ^ flip;
  end

  always #HALF_PERIOD_PS clk = ~clk;

  // Report one word, set up between edges.
  task automatic step(input logic [15:0] flips);
    flip = flips;
    $display("word %0d %04h source %0d locked %0d checked %0d word_errors %0d %0d errors %0d %0d seen %0d %0d %0d %0d",
             index, prbs_word, source, locked, checked, word_errors_even, word_errors_odd,
             errors_even, errors_odd, zero_seen_even, zero_seen_odd, one_seen_even, one_seen_odd);
    @(negedge clk);
    index++;
  endtask

  initial begin
    // apply reset
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;

    // lock, then flip bits: 4 (even) at 30, 7 (odd) at 40, 0 and 1 at 50, 15 (odd) at 60
    for (int k = 0; k < 80; k++) begin
      case (k)
        30: step(16'h0010);
        40: step(16'h0080);
        50: step(16'h0003);
        60: step(16'h8000);
        default: step(16'h0000);
      endcase
    end

    // clear the counts
    clear_counts = 1'b1;
    step(16'h0000);
    clear_counts = 1'b0;
    for (int k = 0; k < 4; k++) step(16'h0000);

    // constant streams must never lock
    restart = 1'b1;
    source = 3'd1;
    step(16'h0000);
    restart = 1'b0;
    for (int k = 0; k < 60; k++) step(16'h0000);
    restart = 1'b1;
    source = 3'd2;
    step(16'h0000);
    restart = 1'b0;
    for (int k = 0; k < 60; k++) step(16'h0000);

    // back to the generator
    restart = 1'b1;
    source = 3'd0;
    step(16'h0000);
    restart = 1'b0;
    for (int k = 0; k < 30; k++) step(16'h0000);

    // once locked, force the even bits to one and then the odd bits to zero
    source = 3'd3;
    for (int k = 0; k < 4; k++) step(16'h0000);
    source = 3'd4;
    for (int k = 0; k < 4; k++) step(16'h0000);
    source = 3'd0;
    for (int k = 0; k < 4; k++) step(16'h0000);

    $display("prbs7_tb_complete");
    $finish;
  end

endmodule
