// PRBS7 word generator
module prbs7_gen
  import lane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  output logic [WORD_WIDTH-1:0] prbs_word
);

  // continue the sequence from the last seven bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prbs_word <= PRBS7_FIRST_WORD;
    else prbs_word <= prbs7_next(prbs_word[WORD_WIDTH-1:WORD_WIDTH-7]);
  end

endmodule
