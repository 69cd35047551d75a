// Deserialiser word and edge word order test
`timescale 1ps / 1ps

module deser_tb;

  localparam int HALF_PERIOD_PS = 250;
  localparam int BYTES = 200;

  logic        clk_2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  dout = '0;
  logic [7:0]  dout_edge = '0;
  logic [15:0] data_lfsr = 16'hACE1;
  logic [15:0] edge_lfsr = 16'h1D0F;
  int          byte_index = 0;
  int          word_index = 0;

  wire         clk_1g;
  wire         rst_sync_n;
  wire  [15:0] word;
  wire  [15:0] edge_word;

  rx_deser deser (
    .clk_2g     (clk_2g),
    .rst_n      (rst_n),
    .dout       (dout),
    .dout_edge  (dout_edge),
    .clk_1g     (clk_1g),
    .rst_sync_n (rst_sync_n),
    .word       (word),
    .edge_word  (edge_word)
  );

  always #HALF_PERIOD_PS clk_2g = ~clk_2g;

  // Drive a new byte of each stream after every falling edge, from two unrelated LFSRs.
  always @(negedge clk_2g) begin
    if (rst_sync_n) begin
      repeat (8) begin
        data_lfsr = {data_lfsr[14:0], data_lfsr[15] ^ data_lfsr[13] ^ data_lfsr[12] ^ data_lfsr[10]};
        edge_lfsr = {edge_lfsr[14:0], edge_lfsr[15] ^ edge_lfsr[14] ^ edge_lfsr[12] ^ edge_lfsr[3]};
      end
      #30;
      dout = data_lfsr[7:0];
      dout_edge = edge_lfsr[7:0];
      $display("byte %0d %02h %02h", byte_index, dout, dout_edge);
      byte_index++;
    end
  end

  // report each word between its edges
  always @(negedge clk_1g) begin
    if (rst_sync_n) begin
      $display("word %0d %04h %04h", word_index, word, edge_word);
      word_index++;
    end
  end

  initial begin
    repeat (4) @(posedge clk_2g);
    rst_n = 1'b1;
    wait (byte_index == BYTES);
    $display("deser_tb_complete");
    $finish;
  end

endmodule
