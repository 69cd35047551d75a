// Receive deserialiser
module rx_deser (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  output logic        clk_1g,
  output logic        rst_sync_n,
  output logic [15:0] word
);

  logic [1:0]  reset_sync;
  logic        divide;
  logic        phase_low;
  logic [7:0]  older;
  logic [15:0] pair;

  // Put one byte in serial order: e0 o0 e1 o1 e2 o2 e3 o3.
  function automatic logic [7:0] serial_order(input logic [7:0] slicers);
    logic [7:0] bits;
    for (int k = 0; k < 4; k++) begin
      bits[2 * k] = slicers[k];
      bits[2 * k + 1] = slicers[4 + k];
    end
    return bits;
  endfunction

  // Assert reset at once and release it on clk_2g, so that every later flop sees a clean release.
  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_sync_n = reset_sync[1];

  // divide by two
  always_ff @(posedge clk_2g or negedge rst_sync_n) begin
    if (!rst_sync_n) divide <= 1'b0;
    else divide <= ~divide;
  end
  assign clk_1g = divide;

  // Keep a phase of clk_1g as data in its own register, low while clk_1g is high, so that the
  // byte enables below load no gate onto the clock tree. Its reset value differs from the
  // divider's, so synthesis keeps both.
  always_ff @(posedge clk_2g or negedge rst_sync_n) begin
    if (!rst_sync_n) phase_low <= 1'b1;
    else phase_low <= ~phase_low;
  end

  // Take the older byte as clk_1g rises and close the pair as it falls, so that the pair is
  // steady for half a word before the clk_1g domain samples it.
  always_ff @(posedge clk_2g or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      older <= '0;
      pair <= '0;
    end else if (phase_low) begin
      older <= dout;
    end else begin
      pair <= {serial_order(dout), serial_order(older)};
    end
  end

  // retime into the word clock
  always_ff @(posedge clk_1g or negedge rst_sync_n) begin
    if (!rst_sync_n) word <= '0;
    else word <= pair;
  end

endmodule
