// Register block
module regs
  import lane_pkg::*;
(
  input  logic                                           clk,
  input  logic                                           rst_n,
  input  logic                                           psel,
  input  logic                                           penable,
  input  logic                                           pwrite,
  input  logic [7:0]                                     paddr,
  input  logic [REG_WIDTH-1:0]                           pwdata,
  output logic [REG_WIDTH-1:0]                           prdata,
  output logic                                           pready,

  output logic                                           restart,
  output logic                                           hold,
  output logic                                           override,
  output logic [CODE_WIDTH-1:0]                          override_code,
  output logic [2*TRIM_WIDTH-1:0]                        override_trims,
  output logic [MODE_WIDTH-1:0]                          override_mode,
  output logic [PATH_WIDTH-1:0]                          override_path,
  output logic [REG_WIDTH-1:0]                           settle,
  output logic [REG_WIDTH-1:0]                           timeout_cal,
  output logic [REG_WIDTH-1:0]                           timeout_search,
  output logic [REG_WIDTH-1:0]                           timeout_apply,
  output logic [REG_WIDTH-1:0]                           check_distance,
  output logic [REG_WIDTH-1:0]                           path_check_distance,
  output logic                                           clear_errors,

  input  logic [2:0]                                     state,
  input  logic [CAUSE_WIDTH-1:0]                         cause,
  input  logic                                           locked,
  input  logic                                           best_clipped,
  input  logic [CODE_WIDTH-1:0]                          ctle_code,
  input  logic [TRIM_WIDTH-1:0]                          trim_even,
  input  logic [TRIM_WIDTH-1:0]                          trim_odd,
  input  logic                                           trim_range,
  input  logic [PATH_WIDTH-1:0]                          path_code,
  input  logic                                           mute,
  input  logic                                           zero,
  input  logic                                           idle_req,
  input  logic                                           scan,
  input  logic [TRIM_WIDTH-1:0]                          cal_even,
  input  logic [TRIM_WIDTH-1:0]                          cal_odd,
  input  logic [PATH_WIDTH-1:0]                          cal_path,
  input  logic [TRIM_WIDTH-1:0]                          midpoint_even,
  input  logic [TRIM_WIDTH-1:0]                          midpoint_odd,
  input  logic [REG_WIDTH-1:0]                           errors_even,
  input  logic [REG_WIDTH-1:0]                           errors_odd,
  input  logic [REG_WIDTH-1:0]                           train_cycles,
  input  logic [OPENING_ENTRY_WIDTH-1:0]                 table_opening,
  input  logic [SPAN_ENTRY_WIDTH-1:0]                    table_span,
  input  logic [EDGES_WIDTH-1:0]                         edges_even,
  input  logic [EDGES_WIDTH-1:0]                         edges_odd
);

  logic                           write;
  logic                           opening_page;
  logic                           span_page;
  logic [REG_WIDTH-1:0]           read_data;

  // Write in the access phase. The port never waits.
  assign write = psel && penable && pwrite;
  assign pready = 1'b1;
  assign restart = write && paddr == ADDR_CONTROL && pwdata[0];
  assign clear_errors = write && (paddr == ADDR_ERRORS_EVEN || paddr == ADDR_ERRORS_ODD);

  // write the control registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b0;
      override <= 1'b0;
      override_code <= '0;
      override_trims <= '0;
      override_mode <= '0;
      override_path <= '0;
      settle <= SETTLE_DEFAULT;
      timeout_cal <= TIMEOUT_CAL_DEFAULT;
      timeout_search <= TIMEOUT_SEARCH_DEFAULT;
      timeout_apply <= TIMEOUT_APPLY_DEFAULT;
      check_distance <= CHECK_DISTANCE_DEFAULT;
      path_check_distance <= PATH_CHECK_DISTANCE_DEFAULT;
    end else if (write) begin
      case (paddr)
        ADDR_CONTROL: begin
          hold <= pwdata[1];
          override <= pwdata[2];
        end
        ADDR_OVERRIDE: override_code <= pwdata[CODE_WIDTH-1:0];
        ADDR_OVERRIDE_TRIMS: override_trims <= pwdata[2*TRIM_WIDTH-1:0];
        ADDR_OVERRIDE_MODE: override_mode <= pwdata[MODE_WIDTH-1:0];
        ADDR_SETTLE: settle <= pwdata;
        ADDR_TIMEOUT_CAL: timeout_cal <= pwdata;
        ADDR_TIMEOUT_SEARCH: timeout_search <= pwdata;
        ADDR_TIMEOUT_APPLY: timeout_apply <= pwdata;
        ADDR_CHECK_DISTANCE: check_distance <= pwdata;
        ADDR_OVERRIDE_PATH: override_path <= pwdata[PATH_WIDTH-1:0];
        ADDR_PATH_CHECK_DISTANCE: path_check_distance <= pwdata;
        default: ;
      endcase
    end
  end

  // Select the read data. The search's tables are read at the code in paddr[3:0].
  assign opening_page = paddr[7:CODE_WIDTH] == ADDR_OPENING[7:CODE_WIDTH];
  assign span_page = paddr[7:CODE_WIDTH] == ADDR_SPAN[7:CODE_WIDTH];

  always_comb begin
    read_data = '0;
    case (paddr)
      ADDR_CONTROL: read_data = {13'd0, override, hold, 1'b0};
      ADDR_STATUS: read_data = {6'd0, best_clipped, locked, cause, 1'b0, state};
      ADDR_CODES: read_data = {7'd0, scan, idle_req, zero, mute, trim_range, ctle_code};
      ADDR_TRIMS: read_data = {2'd0, trim_odd, trim_even};
      ADDR_CAL_RESULT: read_data = {2'd0, cal_odd, cal_even};
      ADDR_OVERRIDE: read_data = {12'd0, override_code};
      ADDR_OVERRIDE_TRIMS: read_data = {2'd0, override_trims};
      ADDR_OVERRIDE_MODE: read_data = {13'd0, override_mode};
      ADDR_SETTLE: read_data = settle;
      ADDR_TIMEOUT_CAL: read_data = timeout_cal;
      ADDR_TIMEOUT_SEARCH: read_data = timeout_search;
      ADDR_TIMEOUT_APPLY: read_data = timeout_apply;
      ADDR_ERRORS_EVEN: read_data = errors_even;
      ADDR_ERRORS_ODD: read_data = errors_odd;
      ADDR_TRAIN_CYCLES: read_data = train_cycles;
      ADDR_CHECK_DISTANCE: read_data = check_distance;
      ADDR_EDGES_EVEN: read_data = edges_even;
      ADDR_EDGES_ODD: read_data = edges_odd;
      ADDR_PATH: read_data = {path_code, cal_path};
      ADDR_OVERRIDE_PATH: read_data = {8'd0, override_path};
      ADDR_PATH_CHECK_DISTANCE: read_data = path_check_distance;
      ADDR_MIDPOINTS: read_data = {2'd0, midpoint_odd, midpoint_even};
      default: begin
        if (opening_page) read_data = REG_WIDTH'(table_opening);
        else if (span_page) read_data = REG_WIDTH'(table_span);
      end
    endcase
  end

  // Load the read data in the setup phase, so that prdata leaves from a register and holds
  // through the access phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prdata <= '0;
    else if (psel && !penable) prdata <= read_data;
  end

endmodule
