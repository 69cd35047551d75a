// Lane logic constants
package lane_pkg;

  // widths
  localparam int REG_WIDTH = 16;
  localparam int WORD_WIDTH = 16;
  localparam int CODE_WIDTH = 4;
  localparam int CODE_COUNT = 1 << CODE_WIDTH;
  localparam int TRIM_WIDTH = 7;
  localparam int PATH_WIDTH = 8;
  localparam int OPENING_WIDTH = 7;
  localparam int EDGES_WIDTH = 2 * TRIM_WIDTH + 2;
  localparam int OPENING_ENTRY_WIDTH = 2 * OPENING_WIDTH + 2;
  localparam int SPAN_ENTRY_WIDTH = 2 * OPENING_WIDTH;
  localparam int CAUSE_WIDTH = 4;
  localparam int MODE_WIDTH = 3;

  // sequencer states
  localparam logic [2:0] STATE_RESET = 3'd0;
  localparam logic [2:0] STATE_SETTLE = 3'd1;
  localparam logic [2:0] STATE_CAL = 3'd2;
  localparam logic [2:0] STATE_SEARCH = 3'd3;
  localparam logic [2:0] STATE_APPLY = 3'd4;
  localparam logic [2:0] STATE_READY = 3'd5;
  localparam logic [2:0] STATE_FAIL = 3'd6;

  // fail causes
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_NONE = 4'd0;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_CAL_EVEN = 4'd1;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_CAL_ODD = 4'd2;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_CAL_BOTH = 4'd3;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_CAL_TIMEOUT = 4'd4;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_SEARCH_TIMEOUT = 4'd5;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_APPLY_TIMEOUT = 4'd6;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_ALL_CLOSED = 4'd7;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_NOT_QUIET = 4'd8;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_PATH_RANGE = 4'd9;
  localparam logic [CAUSE_WIDTH-1:0] CAUSE_PATH_NOT_QUIET = 4'd10;

  // register addresses
  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h01;
  localparam logic [7:0] ADDR_CODES = 8'h02;
  localparam logic [7:0] ADDR_CAL_RESULT = 8'h03;
  localparam logic [7:0] ADDR_OVERRIDE = 8'h04;
  localparam logic [7:0] ADDR_OVERRIDE_MODE = 8'h05;
  localparam logic [7:0] ADDR_SETTLE = 8'h06;
  localparam logic [7:0] ADDR_TIMEOUT_CAL = 8'h07;
  localparam logic [7:0] ADDR_TIMEOUT_SEARCH = 8'h08;
  localparam logic [7:0] ADDR_TIMEOUT_APPLY = 8'h09;
  localparam logic [7:0] ADDR_ERRORS_EVEN = 8'h0A;
  localparam logic [7:0] ADDR_ERRORS_ODD = 8'h0B;
  localparam logic [7:0] ADDR_TRAIN_CYCLES = 8'h0C;
  localparam logic [7:0] ADDR_CHECK_DISTANCE = 8'h0D;
  localparam logic [7:0] ADDR_TRIMS = 8'h0E;
  localparam logic [7:0] ADDR_OVERRIDE_TRIMS = 8'h0F;
  localparam logic [7:0] ADDR_OPENING = 8'h10;
  localparam logic [7:0] ADDR_EDGES_EVEN = 8'h20;
  localparam logic [7:0] ADDR_EDGES_ODD = 8'h21;
  localparam logic [7:0] ADDR_PATH = 8'h22;
  localparam logic [7:0] ADDR_OVERRIDE_PATH = 8'h23;
  localparam logic [7:0] ADDR_PATH_CHECK_DISTANCE = 8'h24;
  localparam logic [7:0] ADDR_MIDPOINTS = 8'h25;
  localparam logic [7:0] ADDR_SPAN = 8'h30;

  // register reset values
  localparam logic [REG_WIDTH-1:0] SETTLE_DEFAULT = 16'd256;
  localparam logic [REG_WIDTH-1:0] TIMEOUT_CAL_DEFAULT = 16'd2048;
  localparam logic [REG_WIDTH-1:0] TIMEOUT_SEARCH_DEFAULT = 16'd16384;
  localparam logic [REG_WIDTH-1:0] TIMEOUT_APPLY_DEFAULT = 16'd1024;
  localparam logic [REG_WIDTH-1:0] CHECK_DISTANCE_DEFAULT = 16'd8;
  localparam logic [REG_WIDTH-1:0] PATH_CHECK_DISTANCE_DEFAULT = 16'd10;

  // trim code rails
  localparam int TRIM_LOW = -(1 << (TRIM_WIDTH - 1));
  localparam int TRIM_HIGH = (1 << (TRIM_WIDTH - 1)) - 1;
  localparam logic [TRIM_WIDTH-1:0] TRIM_MIN = TRIM_WIDTH'(TRIM_LOW);
  localparam logic [TRIM_WIDTH-1:0] TRIM_MAX = TRIM_WIDTH'(TRIM_HIGH);

  // path code rails
  localparam int PATH_LOW = -(1 << (PATH_WIDTH - 1));
  localparam int PATH_HIGH = (1 << (PATH_WIDTH - 1)) - 1;
  localparam logic [PATH_WIDTH-1:0] PATH_MIN = PATH_WIDTH'(PATH_LOW);
  localparam logic [PATH_WIDTH-1:0] PATH_MAX = PATH_WIDTH'(PATH_HIGH);

  // bits of each slicer in a word
  localparam logic [WORD_WIDTH-1:0] EVEN_BITS = 16'h5555;
  localparam logic [WORD_WIDTH-1:0] ODD_BITS = 16'hAAAA;

  // first word of prbs7 from the all-ones seed, bit 0 first
  localparam logic [WORD_WIDTH-1:0] PRBS7_FIRST_WORD = 16'h207F;

  // Return the next 16 bits of x^7 + x^6 + 1 after history, whose bit 0 is the oldest.
  function automatic logic [WORD_WIDTH-1:0] prbs7_next(input logic [6:0] history);
    logic [WORD_WIDTH+6:0] bits;
    bits = '0;
    bits[6:0] = history;
    for (int k = 7; k < WORD_WIDTH + 7; k++) begin
      bits[k] = bits[k - 6] ^ bits[k - 7];
    end
    return bits[WORD_WIDTH+6:7];
  endfunction

  // Count the ones among the even (parity 0) or odd (parity 1) bits of a word.
  function automatic logic [3:0] count_slicer(input logic [WORD_WIDTH-1:0] bits, input logic parity);
    logic [3:0] total;
    total = '0;
    for (int k = 0; k < WORD_WIDTH / 2; k++) begin
      total = total + {3'b000, bits[2 * k + (parity ? 1 : 0)]};
    end
    return total;
  endfunction

  // Add with saturation at the register's full scale.
  function automatic logic [REG_WIDTH-1:0] add_saturating(input logic [REG_WIDTH-1:0] count,
                                                         input logic [3:0] step);
    logic [REG_WIDTH:0] total;
    total = {1'b0, count} + {{(REG_WIDTH - 3){1'b0}}, step};
    return total[REG_WIDTH] ? '1 : total[REG_WIDTH-1:0];
  endfunction

endpackage
