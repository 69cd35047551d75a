// CTLE code search
module ctle_search
  import lane_pkg::*;
(
  input  logic                                        clk,
  input  logic                                        rst_n,
  input  logic                                        run,
  input  logic [TRIM_WIDTH-1:0]                       cal_even,
  input  logic [TRIM_WIDTH-1:0]                       cal_odd,
  input  logic                                        locked,
  input  logic                                        checked,
  input  logic [3:0]                                  word_errors_even,
  input  logic [3:0]                                  word_errors_odd,
  output logic [CODE_WIDTH-1:0]                       ctle_code,
  output logic [TRIM_WIDTH-1:0]                       trim_even,
  output logic [TRIM_WIDTH-1:0]                       trim_odd,
  output logic                                        checker_restart,
  output logic                                        done,
  output logic                                        all_closed,
  output logic [CODE_WIDTH-1:0]                       best_code,
  output logic                                        best_clipped,
  output logic [EDGES_WIDTH-1:0]                      best_edges_even,
  output logic [EDGES_WIDTH-1:0]                      best_edges_odd,
  output logic [CODE_COUNT-1:0][OPENING_ENTRY_WIDTH-1:0] openings
);

  localparam int CODE_WAIT = 32;
  localparam int LOCK_WORDS = 64;
  localparam int PROBES = 7;
  localparam int PROBE_WAIT = 4;
  localparam int PROBE_WORDS = 16;
  localparam int CYCLE_WIDTH = $clog2(LOCK_WORDS);
  localparam int PROBE_WIDTH = $clog2(2 * PROBES);
  localparam int EDGE_WIDTH = TRIM_WIDTH + 1;

  localparam logic [CYCLE_WIDTH-1:0] CODE_WAIT_LAST = CYCLE_WIDTH'(CODE_WAIT - 1);
  localparam logic [CYCLE_WIDTH-1:0] LOCK_LAST = CYCLE_WIDTH'(LOCK_WORDS - 1);
  localparam logic [CYCLE_WIDTH-1:0] PROBE_WAIT_LAST = CYCLE_WIDTH'(PROBE_WAIT - 1);
  localparam logic [CYCLE_WIDTH-1:0] PROBE_WORDS_LAST = CYCLE_WIDTH'(PROBE_WORDS - 1);
  localparam logic [PROBE_WIDTH-1:0] PROBE_LAST = PROBE_WIDTH'(2 * PROBES - 1);
  localparam logic [PROBE_WIDTH-1:0] FIRST_DOWN = PROBE_WIDTH'(PROBES);
  localparam logic [CODE_WIDTH-1:0] CODE_LAST = '1;

  // Start each bracket's failing end just beyond its rail, so that an edge found at a rail is
  // one that never failed.
  localparam logic signed [EDGE_WIDTH-1:0] TOP_RAIL = EDGE_WIDTH'(TRIM_HIGH);
  localparam logic signed [EDGE_WIDTH-1:0] BOTTOM_RAIL = EDGE_WIDTH'(TRIM_LOW);
  localparam logic signed [EDGE_WIDTH-1:0] ABOVE_RAIL = EDGE_WIDTH'(TRIM_HIGH + 1);
  localparam logic signed [EDGE_WIDTH-1:0] BELOW_RAIL = EDGE_WIDTH'(TRIM_LOW - 1);

  localparam logic [2:0] PHASE_IDLE = 3'd0;
  localparam logic [2:0] PHASE_WAIT = 3'd1;
  localparam logic [2:0] PHASE_LOCK = 3'd2;
  localparam logic [2:0] PHASE_SETTLE = 3'd3;
  localparam logic [2:0] PHASE_COUNT = 3'd4;
  localparam logic [2:0] PHASE_STORE = 3'd5;
  localparam logic [2:0] PHASE_DONE = 3'd6;

  logic [2:0]                    phase;
  logic [CYCLE_WIDTH-1:0]        cycle;
  logic [PROBE_WIDTH-1:0]        probe;
  logic                          code_locked;
  logic                          failed_even;
  logic                          failed_odd;

  logic signed [EDGE_WIDTH-1:0]  centre_even;
  logic signed [EDGE_WIDTH-1:0]  centre_odd;
  logic signed [EDGE_WIDTH-1:0]  good_up_even, bad_up_even, good_down_even, bad_down_even;
  logic signed [EDGE_WIDTH-1:0]  good_up_odd, bad_up_odd, good_down_odd, bad_down_odd;
  logic signed [EDGE_WIDTH-1:0]  probe_even;
  logic signed [EDGE_WIDTH-1:0]  probe_odd;
  logic                          open_even;
  logic                          open_odd;
  logic                          going_down;

  logic [CODE_COUNT-1:0][2*TRIM_WIDTH-1:0] edges_even;
  logic [CODE_COUNT-1:0][2*TRIM_WIDTH-1:0] edges_odd;
  logic [OPENING_WIDTH-1:0]      opening_even;
  logic [OPENING_WIDTH-1:0]      opening_odd;
  logic [OPENING_WIDTH-1:0]      opening;
  logic                          clipped;

  logic [OPENING_WIDTH-1:0]      best_opening;
  logic [OPENING_ENTRY_WIDTH-1:0] best_entry;
  logic [CODE_WIDTH-1:0]         best_extra;
  logic [CODE_WIDTH-1:0]         run_start;
  logic [CODE_WIDTH-1:0]         run_extra;
  logic                          run_open;
  logic [CODE_WIDTH-1:0]         next_run_start;
  logic [CODE_WIDTH-1:0]         next_run_extra;

  // Convert a fine calibration code to the coarse range, rounding half up.
  function automatic logic signed [EDGE_WIDTH-1:0] to_coarse(input logic [TRIM_WIDTH-1:0] fine);
    logic signed [EDGE_WIDTH:0] sum;
    sum = (EDGE_WIDTH + 1)'(signed'(fine)) + 1;
    return EDGE_WIDTH'(sum >>> 1);
  endfunction

  // Take the middle of a bracket, or its good end once the bracket is closed.
  function automatic logic signed [EDGE_WIDTH-1:0] middle(input logic signed [EDGE_WIDTH-1:0] good,
                                                         input logic signed [EDGE_WIDTH-1:0] bad);
    logic signed [EDGE_WIDTH:0] sum;
    logic signed [EDGE_WIDTH:0] gap;
    sum = (EDGE_WIDTH + 1)'(good) + (EDGE_WIDTH + 1)'(bad);
    gap = (EDGE_WIDTH + 1)'(bad) - (EDGE_WIDTH + 1)'(good);
    if (gap == 1 || gap == -1 || gap == 0) return good;
    return EDGE_WIDTH'(sum >>> 1);
  endfunction

  // Format one slicer's edges as the EDGES register: lower, upper, lower and upper clipped.
  function automatic logic [EDGES_WIDTH-1:0] edge_fields(input logic [2*TRIM_WIDTH-1:0] stored);
    logic [TRIM_WIDTH-1:0] lower;
    logic [TRIM_WIDTH-1:0] upper;
    lower = stored[TRIM_WIDTH-1:0];
    upper = stored[2*TRIM_WIDTH-1:TRIM_WIDTH];
    return {upper == TRIM_MAX, lower == TRIM_MIN, upper, lower};
  endfunction

  assign centre_even = to_coarse(cal_even);
  assign centre_odd = to_coarse(cal_odd);
  assign going_down = probe >= FIRST_DOWN;

  // choose the probe of the current bracket
  always_comb begin
    if (phase == PHASE_SETTLE || phase == PHASE_COUNT) begin
      probe_even = going_down ? middle(good_down_even, bad_down_even) : middle(good_up_even, bad_up_even);
      probe_odd = going_down ? middle(good_down_odd, bad_down_odd) : middle(good_up_odd, bad_up_odd);
    end else begin
      probe_even = centre_even;
      probe_odd = centre_odd;
    end
  end

  assign trim_even = probe_even[TRIM_WIDTH-1:0];
  assign trim_odd = probe_odd[TRIM_WIDTH-1:0];
  assign checker_restart = phase != PHASE_LOCK && phase != PHASE_SETTLE && phase != PHASE_COUNT;
  assign open_even = !failed_even && checked && word_errors_even == '0;
  assign open_odd = !failed_odd && checked && word_errors_odd == '0;

  // score the code
  assign opening_even = OPENING_WIDTH'(good_up_even - good_down_even);
  assign opening_odd = OPENING_WIDTH'(good_up_odd - good_down_odd);
  assign opening = !code_locked ? '0 : opening_even < opening_odd ? opening_even : opening_odd;
  assign clipped = code_locked && (good_up_even == TOP_RAIL || good_up_odd == TOP_RAIL
                   || good_down_even == BOTTOM_RAIL || good_down_odd == BOTTOM_RAIL);

  // Track the longest run of codes at the best opening so far, as its start and its length
  // less one. A wider opening starts a new run.
  assign next_run_start = run_open ? run_start : ctle_code;
  assign next_run_extra = run_open ? run_extra + 1'b1 : '0;

  // sequence the codes, the lock attempt and the probes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      cycle <= '0;
      probe <= '0;
      ctle_code <= '0;
      code_locked <= 1'b0;
      failed_even <= 1'b0;
      failed_odd <= 1'b0;
      good_up_even <= '0;
      bad_up_even <= '0;
      good_down_even <= '0;
      bad_down_even <= '0;
      good_up_odd <= '0;
      bad_up_odd <= '0;
      good_down_odd <= '0;
      bad_down_odd <= '0;
      edges_even <= '0;
      edges_odd <= '0;
      openings <= '0;
      best_opening <= '0;
      best_extra <= '0;
      best_code <= '0;
      run_start <= '0;
      run_extra <= '0;
      run_open <= 1'b0;
      done <= 1'b0;
    end else if (!run) begin
      phase <= PHASE_IDLE;
      done <= 1'b0;
    end else begin
      case (phase)
        PHASE_IDLE: begin
          phase <= PHASE_WAIT;
          cycle <= '0;
          ctle_code <= '0;
          edges_even <= '0;
          edges_odd <= '0;
          openings <= '0;
          best_opening <= '0;
          best_extra <= '0;
          best_code <= '0;
          run_start <= '0;
          run_extra <= '0;
          run_open <= 1'b0;
        end

        PHASE_WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == CODE_WAIT_LAST) begin
            phase <= PHASE_LOCK;
            cycle <= '0;
          end
        end

        PHASE_LOCK: begin
          cycle <= cycle + 1'b1;
          good_up_even <= centre_even;
          good_down_even <= centre_even;
          good_up_odd <= centre_odd;
          good_down_odd <= centre_odd;
          bad_up_even <= ABOVE_RAIL;
          bad_up_odd <= ABOVE_RAIL;
          bad_down_even <= BELOW_RAIL;
          bad_down_odd <= BELOW_RAIL;
          probe <= '0;
          if (locked) begin
            phase <= PHASE_SETTLE;
            cycle <= '0;
            code_locked <= 1'b1;
          end else if (cycle == LOCK_LAST) begin
            phase <= PHASE_STORE;
            code_locked <= 1'b0;
          end
        end

        PHASE_SETTLE: begin
          cycle <= cycle + 1'b1;
          failed_even <= 1'b0;
          failed_odd <= 1'b0;
          if (cycle == PROBE_WAIT_LAST) begin
            phase <= PHASE_COUNT;
            cycle <= '0;
          end
        end

        PHASE_COUNT: begin
          cycle <= cycle + 1'b1;
          failed_even <= !open_even;
          failed_odd <= !open_odd;
          if (cycle == PROBE_WORDS_LAST) begin
            // move the bracket to the probe's result
            cycle <= '0;
            if (going_down) begin
              if (open_even) good_down_even <= probe_even;
              else bad_down_even <= probe_even;
              if (open_odd) good_down_odd <= probe_odd;
              else bad_down_odd <= probe_odd;
            end else begin
              if (open_even) good_up_even <= probe_even;
              else bad_up_even <= probe_even;
              if (open_odd) good_up_odd <= probe_odd;
              else bad_up_odd <= probe_odd;
            end
            if (probe == PROBE_LAST) phase <= PHASE_STORE;
            else begin
              phase <= PHASE_SETTLE;
              probe <= probe + 1'b1;
            end
          end
        end

        PHASE_STORE: begin
          openings[ctle_code] <= {code_locked, clipped, opening};
          edges_even[ctle_code] <= code_locked ? {good_up_even[TRIM_WIDTH-1:0], good_down_even[TRIM_WIDTH-1:0]} : '0;
          edges_odd[ctle_code] <= code_locked ? {good_up_odd[TRIM_WIDTH-1:0], good_down_odd[TRIM_WIDTH-1:0]} : '0;
          if (opening > best_opening) begin
            best_opening <= opening;
            best_extra <= '0;
            best_code <= ctle_code;
            run_start <= ctle_code;
            run_extra <= '0;
            run_open <= 1'b1;
          end else if (opening == best_opening && opening != '0) begin
            run_start <= next_run_start;
            run_extra <= next_run_extra;
            run_open <= 1'b1;
            if (next_run_extra > best_extra) begin
              best_extra <= next_run_extra;
              // middle of the longest run, the lower middle for an even length
              best_code <= next_run_start + (next_run_extra >> 1);
            end
          end else begin
            run_open <= 1'b0;
          end
          cycle <= '0;
          if (ctle_code == CODE_LAST) phase <= PHASE_DONE;
          else begin
            phase <= PHASE_WAIT;
            ctle_code <= ctle_code + 1'b1;
          end
        end

        default: done <= 1'b1;
      endcase
    end
  end

  assign all_closed = best_opening == '0;
  assign best_edges_even = edge_fields(edges_even[best_code]);
  assign best_edges_odd = edge_fields(edges_odd[best_code]);
  assign best_entry = openings[best_code];
  assign best_clipped = best_entry[OPENING_WIDTH];

endmodule
