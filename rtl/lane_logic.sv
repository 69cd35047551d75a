// Lane logic top
module lane_logic
  import lane_pkg::*;
(
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  output logic        clk_1g,
  output logic [15:0] word,
  output logic [15:0] prbs_word,
  output logic [3:0]  ctle_code,
  output logic [6:0]  trim_even,
  output logic [6:0]  trim_odd,
  output logic        trim_range,
  output logic [7:0]  path_code,
  output logic        mute,
  output logic        zero,
  output logic        idle_req,
  output logic        scan,
  output logic        ready,
  output logic        fail,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready
);

  logic                                           rst_sync_n;

  logic                                           restart;
  logic                                           hold;
  logic                                           override;
  logic [CODE_WIDTH-1:0]                          override_code;
  logic [2*TRIM_WIDTH-1:0]                        override_trims;
  logic [MODE_WIDTH-1:0]                          override_mode;
  logic [PATH_WIDTH-1:0]                          override_path;
  logic [REG_WIDTH-1:0]                           settle;
  logic [REG_WIDTH-1:0]                           timeout_cal;
  logic [REG_WIDTH-1:0]                           timeout_search;
  logic [REG_WIDTH-1:0]                           timeout_apply;
  logic [REG_WIDTH-1:0]                           check_distance;
  logic [REG_WIDTH-1:0]                           path_check_distance;
  logic                                           clear_errors;

  logic                                           checker_restart;
  logic                                           locked;
  logic                                           checked;
  logic [3:0]                                     word_errors_even;
  logic [3:0]                                     word_errors_odd;
  logic                                           zero_seen_even;
  logic                                           zero_seen_odd;
  logic                                           one_seen_even;
  logic                                           one_seen_odd;
  logic [REG_WIDTH-1:0]                           errors_even;
  logic [REG_WIDTH-1:0]                           errors_odd;

  logic                                           cal_run;
  logic                                           cal_done;
  logic                                           cal_fail_even;
  logic                                           cal_fail_odd;
  logic                                           cal_fail_quiet;
  logic                                           cal_fail_path;
  logic                                           cal_fail_path_quiet;
  logic                                           cal_zero;
  logic                                           cal_mute;
  logic [TRIM_WIDTH-1:0]                          cal_trim_even;
  logic [TRIM_WIDTH-1:0]                          cal_trim_odd;
  logic [PATH_WIDTH-1:0]                          cal_path_code;
  logic [TRIM_WIDTH-1:0]                          cal_result_even;
  logic [TRIM_WIDTH-1:0]                          cal_result_odd;
  logic [PATH_WIDTH-1:0]                          cal_result_path;

  logic                                           search_run;
  logic                                           search_done;
  logic                                           search_all_closed;
  logic [CODE_WIDTH-1:0]                          search_code;
  logic [TRIM_WIDTH-1:0]                          search_trim_even;
  logic [TRIM_WIDTH-1:0]                          search_trim_odd;
  logic                                           search_checker_restart;
  logic [CODE_WIDTH-1:0]                          best_code;
  logic                                           best_clipped;
  logic [EDGES_WIDTH-1:0]                         best_edges_even;
  logic [EDGES_WIDTH-1:0]                         best_edges_odd;
  logic [OPENING_ENTRY_WIDTH-1:0]                 table_opening;
  logic [SPAN_ENTRY_WIDTH-1:0]                    table_span;

  logic [2:0]                                     state;
  logic [CAUSE_WIDTH-1:0]                         cause;
  logic [REG_WIDTH-1:0]                           train_cycles;
  logic [CODE_WIDTH-1:0]                          trained_code;
  logic [TRIM_WIDTH-1:0]                          trained_trim_even;
  logic [TRIM_WIDTH-1:0]                          trained_trim_odd;
  logic                                           trained_range;
  logic [PATH_WIDTH-1:0]                          trained_path;
  logic                                           trained_mute;
  logic                                           trained_zero;
  logic                                           trained_idle_req;
  logic [TRIM_WIDTH-1:0]                          midpoint_even;
  logic [TRIM_WIDTH-1:0]                          midpoint_odd;

  rx_deser deser (
    .clk_2g     (clk_2g),
    .rst_n      (rst_n),
    .dout       (dout),
    .clk_1g     (clk_1g),
    .rst_sync_n (rst_sync_n),
    .word       (word)
  );

  prbs7_gen generator (
    .clk       (clk_1g),
    .rst_n     (rst_sync_n),
    .prbs_word (prbs_word)
  );

  prbs7_check check (
    .clk              (clk_1g),
    .rst_n            (rst_sync_n),
    .word             (word),
    .restart          (checker_restart),
    .clear_counts     (clear_errors),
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

  offset_cal calibration (
    .clk                 (clk_1g),
    .rst_n               (rst_sync_n),
    .run                 (cal_run),
    .check_distance      (check_distance),
    .path_check_distance (path_check_distance),
    .word                (word),
    .trim_even           (cal_trim_even),
    .trim_odd            (cal_trim_odd),
    .path_code           (cal_path_code),
    .zero                (cal_zero),
    .mute                (cal_mute),
    .done                (cal_done),
    .fail_even           (cal_fail_even),
    .fail_odd            (cal_fail_odd),
    .fail_quiet          (cal_fail_quiet),
    .fail_path           (cal_fail_path),
    .fail_path_quiet     (cal_fail_path_quiet),
    .result_even         (cal_result_even),
    .result_odd          (cal_result_odd),
    .result_path         (cal_result_path)
  );

  ctle_search search (
    .clk              (clk_1g),
    .rst_n            (rst_sync_n),
    .run              (search_run),
    .cal_even         (cal_result_even),
    .cal_odd          (cal_result_odd),
    .locked           (locked),
    .checked          (checked),
    .word_errors_even (word_errors_even),
    .word_errors_odd  (word_errors_odd),
    .zero_seen_even   (zero_seen_even),
    .zero_seen_odd    (zero_seen_odd),
    .one_seen_even    (one_seen_even),
    .one_seen_odd     (one_seen_odd),
    .ctle_code        (search_code),
    .trim_even        (search_trim_even),
    .trim_odd         (search_trim_odd),
    .checker_restart  (search_checker_restart),
    .done             (search_done),
    .all_closed       (search_all_closed),
    .best_code        (best_code),
    .best_clipped     (best_clipped),
    .best_edges_even  (best_edges_even),
    .best_edges_odd   (best_edges_odd),
    .table_code       (paddr[CODE_WIDTH-1:0]),
    .table_opening    (table_opening),
    .table_span       (table_span)
  );

  sequencer control (
    .clk                    (clk_1g),
    .rst_n                  (rst_sync_n),
    .restart                (restart),
    .hold                   (hold),
    .settle                 (settle),
    .timeout_cal            (timeout_cal),
    .timeout_search         (timeout_search),
    .timeout_apply          (timeout_apply),
    .cal_run                (cal_run),
    .cal_done               (cal_done),
    .cal_fail_even          (cal_fail_even),
    .cal_fail_odd           (cal_fail_odd),
    .cal_fail_quiet         (cal_fail_quiet),
    .cal_fail_path          (cal_fail_path),
    .cal_fail_path_quiet    (cal_fail_path_quiet),
    .cal_zero               (cal_zero),
    .cal_mute               (cal_mute),
    .cal_trim_even          (cal_trim_even),
    .cal_trim_odd           (cal_trim_odd),
    .cal_path_code          (cal_path_code),
    .cal_result_even        (cal_result_even),
    .cal_result_odd         (cal_result_odd),
    .cal_result_path        (cal_result_path),
    .search_run             (search_run),
    .search_done            (search_done),
    .search_all_closed      (search_all_closed),
    .search_code            (search_code),
    .search_trim_even       (search_trim_even),
    .search_trim_odd        (search_trim_odd),
    .search_checker_restart (search_checker_restart),
    .best_code              (best_code),
    .best_edges_even        (best_edges_even[2*TRIM_WIDTH-1:0]),
    .best_edges_odd         (best_edges_odd[2*TRIM_WIDTH-1:0]),
    .checker_restart        (checker_restart),
    .locked                 (locked),
    .checked                (checked),
    .word_errors_even       (word_errors_even),
    .word_errors_odd        (word_errors_odd),
    .state                  (state),
    .cause                  (cause),
    .train_cycles           (train_cycles),
    .ctle_code              (trained_code),
    .trim_even              (trained_trim_even),
    .trim_odd               (trained_trim_odd),
    .trim_range             (trained_range),
    .path_code              (trained_path),
    .mute                   (trained_mute),
    .zero                   (trained_zero),
    .idle_req               (trained_idle_req),
    .midpoint_even          (midpoint_even),
    .midpoint_odd           (midpoint_odd)
  );

  regs registers (
    .clk            (clk_1g),
    .rst_n          (rst_sync_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .restart        (restart),
    .hold           (hold),
    .override       (override),
    .override_code  (override_code),
    .override_trims (override_trims),
    .override_mode  (override_mode),
    .override_path  (override_path),
    .settle         (settle),
    .timeout_cal    (timeout_cal),
    .timeout_search (timeout_search),
    .timeout_apply  (timeout_apply),
    .check_distance (check_distance),
    .path_check_distance (path_check_distance),
    .clear_errors   (clear_errors),
    .state          (state),
    .cause          (cause),
    .locked         (locked),
    .best_clipped   (best_clipped),
    .ctle_code      (ctle_code),
    .trim_even      (trim_even),
    .trim_odd       (trim_odd),
    .trim_range     (trim_range),
    .path_code      (path_code),
    .mute           (mute),
    .zero           (zero),
    .idle_req       (idle_req),
    .scan           (scan),
    .cal_even       (cal_result_even),
    .cal_odd        (cal_result_odd),
    .cal_path       (cal_result_path),
    .midpoint_even  (midpoint_even),
    .midpoint_odd   (midpoint_odd),
    .errors_even    (errors_even),
    .errors_odd     (errors_odd),
    .train_cycles   (train_cycles),
    .table_opening  (table_opening),
    .table_span     (table_span),
    .edges_even     (best_edges_even),
    .edges_odd      (best_edges_odd)
  );

  // Register the analog controls, so that they reach the blocks as clean levels a cycle after
  // the sequencer or the override sets them. Reset leaves stage 1 muted, the slicer inputs
  // live, the amplifier at full gain and idle_req high. The override leaves idle_req and scan
  // to the sequencer, so that scan is high exactly while SEARCH runs.
  always_ff @(posedge clk_1g or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ctle_code <= '0;
      trim_even <= '0;
      trim_odd <= '0;
      trim_range <= 1'b0;
      path_code <= '0;
      mute <= 1'b1;
      zero <= 1'b0;
      idle_req <= 1'b1;
      scan <= 1'b0;
    end else begin
      ctle_code <= override ? override_code : trained_code;
      trim_even <= override ? override_trims[TRIM_WIDTH-1:0] : trained_trim_even;
      trim_odd <= override ? override_trims[2*TRIM_WIDTH-1:TRIM_WIDTH] : trained_trim_odd;
      trim_range <= override ? override_mode[0] : trained_range;
      path_code <= override ? override_path : trained_path;
      mute <= override ? override_mode[1] : trained_mute;
      zero <= override ? override_mode[2] : trained_zero;
      idle_req <= trained_idle_req;
      scan <= search_run;
    end
  end
  assign ready = state == STATE_READY;
  assign fail = state == STATE_FAIL;

endmodule
