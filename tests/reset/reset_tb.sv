// Reset test of the lane logic
`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_PERIOD_PS = 250;
  localparam int OUTPUT_BITS = 83;
  localparam int ADDRESSES = 256;

  logic        clk_2g = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  dout = 8'hA5;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [15:0] pwdata = 16'h0000;

  wire         clk_1g;
  wire  [15:0] word;
  wire  [15:0] prbs_word;
  wire  [3:0]  ctle_code;
  wire  [6:0]  trim_even;
  wire  [6:0]  trim_odd;
  wire         trim_range;
  wire  [7:0]  path_code;
  wire         mute;
  wire         zero;
  wire         idle_req;
  wire         scan;
  wire         ready;
  wire         fail;
  wire  [15:0] prdata;
  wire         pready;

  wire  [OUTPUT_BITS-1:0] outputs = {pready, prdata, fail, ready, scan, idle_req, zero, mute, path_code,
                                     trim_range, trim_odd, trim_even, ctle_code, prbs_word, word, clk_1g};
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int                     checks = 0;

  lane_logic dut (
    .clk_2g     (clk_2g),
    .rst_n      (rst_n),
    .dout       (dout),
    .clk_1g     (clk_1g),
    .word       (word),
    .prbs_word  (prbs_word),
    .ctle_code  (ctle_code),
    .trim_even  (trim_even),
    .trim_odd   (trim_odd),
    .trim_range (trim_range),
    .path_code  (path_code),
    .mute       (mute),
    .zero       (zero),
    .idle_req   (idle_req),
    .scan       (scan),
    .ready      (ready),
    .fail       (fail),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready)
  );

  // run the 2 GHz clock
  always #HALF_PERIOD_PS clk_2g = ~clk_2g;

  // change dout on the falling edge, from an 8-bit LFSR
  always @(negedge clk_2g) dout <= {dout[6:0], dout[7] ^ dout[5] ^ dout[4] ^ dout[3]};

  // Name an output bit in port order.
  function automatic string bit_name(input int index);
    if (index < 1) return "clk_1g";
    if (index < 17) return $sformatf("word[%0d]", index - 1);
    if (index < 33) return $sformatf("prbs_word[%0d]", index - 17);
    if (index < 37) return $sformatf("ctle_code[%0d]", index - 33);
    if (index < 44) return $sformatf("trim_even[%0d]", index - 37);
    if (index < 51) return $sformatf("trim_odd[%0d]", index - 44);
    if (index < 52) return "trim_range";
    if (index < 60) return $sformatf("path_code[%0d]", index - 52);
    if (index < 61) return "mute";
    if (index < 62) return "zero";
    if (index < 63) return "idle_req";
    if (index < 64) return "scan";
    if (index < 65) return "ready";
    if (index < 66) return "fail";
    if (index < 82) return $sformatf("prdata[%0d]", index - 66);
    return "pready";
  endfunction

  // Check every output bit at every address. prdata is a register that psel, held low here,
  // never loads, so it shows its reset value throughout.
  task automatic check(input string label);
    logic [OUTPUT_BITS-1:0] unknown_now;
    int count;
    unknown_now = '0;
    for (int address = 0; address < ADDRESSES; address++) begin
      paddr = address[7:0];
      #1;
      for (int index = 0; index < OUTPUT_BITS; index++) begin
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_now[index] = 1'b1;
      end
    end
    paddr = 8'h00;
    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) count += unknown_now[index];
    unknown_seen = unknown_seen | unknown_now;
    checks++;
    $display("check %s unknown %0d", label, count);
  endtask

  task automatic wait_2g(input int cycles);
    repeat (cycles) @(posedge clk_2g);
    #(HALF_PERIOD_PS / 2);
  endtask

  initial begin
    int total;

    // assert reset with the clock running and check at once and after a few edges
    wait_2g(3);
    rst_n = 1'b0;
    #1;
    check("asserted_0");
    wait_2g(1);
    check("asserted_1");
    wait_2g(4);
    check("asserted_5");
    wait_2g(20);
    check("asserted_25");

    // release and check as training runs
    rst_n = 1'b1;
    wait_2g(1);
    check("released_1");
    wait_2g(2);
    check("released_3");
    wait_2g(7);
    check("released_10");
    wait_2g(90);
    check("released_100");
    wait_2g(900);
    check("released_1000");
    wait_2g(9000);
    check("released_10000");

    // assert reset again while training, then release
    rst_n = 1'b0;
    #1;
    check("reasserted_0");
    wait_2g(5);
    check("reasserted_5");
    rst_n = 1'b1;
    wait_2g(100);
    check("rereleased_100");

    total = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (unknown_seen[index]) begin
        $display("unknown %s", bit_name(index));
        total++;
      end
    end
    $display("total %0d checks %0d bits %0d", total, checks, OUTPUT_BITS);
    $display("reset_tb_complete");
    $finish;
  end

endmodule
