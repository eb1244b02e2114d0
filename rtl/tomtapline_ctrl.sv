// Tomtapline control logic
`timescale 1ns / 1ps

module tomtapline_ctrl (
  input  logic        clk_div4,
  input  logic        rst_n,
  // register bus
  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // from the analog blocks
  input  logic        early,
  input  logic        slip,
  input  logic [3:0]  fl_q,
  input  logic        bbpd_q,
  // to the analog blocks
  output logic [3:0]  band,
  output logic [1:0]  vc_sel,
  output logic        vc_en,
  output logic        arm,
  output logic        run,
  output logic        pfd_en,
  output logic        slip_clr,
  output logic        fl_en,
  output logic        cal_en,
  output logic [2:0]  k,
  output logic [7:0]  d0,
  output logic [7:0]  d1,
  output logic [7:0]  d2,
  output logic [7:0]  d3,
  output logic [7:0]  d4,
  output logic [7:0]  d5,
  output logic [7:0]  d6,
  output logic [7:0]  d7,
  output logic [7:0]  r,
  output logic [1:0]  rc,
  // flags
  output logic        trim_range,
  output logic        locked
);

  localparam int Taps  = 8;
  localparam int CodeW = 8;
  localparam int BandW = 4;

  // reset: asserted at once, released on the clock
  logic [1:0] rst_sync_q;
  logic       rst_ni;
  always_ff @(posedge clk_div4 or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ni = rst_sync_q[1];

  // input synchronisers: slip and the BBPD flag change at any time
  logic [6:0] in_meta_q, in_sync_q;
  always_ff @(posedge clk_div4 or negedge rst_ni) begin
    if (!rst_ni) begin
      in_meta_q <= '0;
      in_sync_q <= '0;
    end else begin
      in_meta_q <= {bbpd_q, fl_q, slip, early};
      in_sync_q <= in_meta_q;
    end
  end

  logic       early_s, slip_s, bbpd_s;
  logic [3:0] fl_s;
  assign {bbpd_s, fl_s, slip_s, early_s} = in_sync_q;

  // false-lock decode
  logic line_short, line_long;
  fl_decode u_fl_decode (
    .clk_i        (clk_div4),
    .rst_ni       (rst_ni),
    .q_i          (fl_s),
    .line_short_o (line_short),
    .line_long_o  (line_long)
  );

  // registers
  logic                       enable, cal_enable, band_override, code_override, restart;
  logic [BandW-1:0]           band_manual;
  logic [Taps-1:0][CodeW-1:0] code_manual, code;
  logic [CodeW-1:0]           replica_manual, replica;
  logic [1:0]                 rc_manual, coarse;
  logic [2:0]                 state;
  logic [7:0]                 lost_count, searches;
  logic                       cal_done;

  // band search
  logic             search_start, search_stop, search_slow_next, search_arm, search_done;
  logic [BandW-1:0] search_lo, search_hi, search_band, search_band_next;

  band_search #(.BandW(BandW)) u_band_search (
    .clk_i          (clk_div4),
    .rst_ni         (rst_ni),
    .start_i        (search_start),
    .stop_i         (search_stop),
    .lo_i           (search_lo),
    .hi_i           (search_hi),
    .early_i        (early_s),
    .band_o         (search_band),
    .band_next_o    (search_band_next),
    .slow_next_o    (search_slow_next),
    .arm_o          (search_arm),
    .done_o         (search_done)
  );

  // lock detection
  logic lock_en, verdict, lock_ok, faster, slower, lost;

  lock_detect u_lock_detect (
    .clk_i        (clk_div4),
    .rst_ni       (rst_ni),
    .en_i         (lock_en),
    .slip_i       (slip_s),
    .line_short_i (line_short),
    .line_long_i  (line_long),
    .slip_clr_o   (slip_clr),
    .verdict_o    (verdict),
    .lock_o       (lock_ok),
    .faster_o     (faster),
    .slower_o     (slower),
    .lost_o       (lost)
  );

  // calibration
  logic cal_start, cal_abort;

  lms #(.Taps(Taps), .CodeW(CodeW)) u_lms (
    .clk_i        (clk_div4),
    .rst_ni       (rst_ni),
    .start_i      (cal_start),
    .abort_i      (cal_abort),
    .long_i       (bbpd_s),
    .override_i       (code_override),
    .code_manual_i    (code_manual),
    .replica_manual_i (replica_manual),
    .rc_manual_i      (rc_manual),
    .k_o          (k),
    .code_o       (code),
    .replica_o    (replica),
    .rc_o         (coarse),
    .done_o       (cal_done),
    .trim_range_o (trim_range)
  );

  // sequencer

  sequencer #(.BandW(BandW)) u_sequencer (
    .clk_i           (clk_div4),
    .rst_ni          (rst_ni),
    .enable_i        (enable),
    .restart_i       (restart),
    .cal_enable_i    (cal_enable && !code_override),
    .band_override_i (band_override),
    .band_manual_i   (band_manual),
    .search_start_o  (search_start),
    .search_stop_o   (search_stop),
    .search_lo_o     (search_lo),
    .search_hi_o     (search_hi),
    .search_band_i      (search_band),
    .search_band_next_i (search_band_next),
    .search_slow_next_i (search_slow_next),
    .search_done_i   (search_done),
    .lock_en_o       (lock_en),
    .verdict_i       (verdict),
    .lock_i          (lock_ok),
    .faster_i        (faster),
    .slower_i        (slower),
    .lost_i          (lost),
    .cal_start_o     (cal_start),
    .cal_abort_o     (cal_abort),
    .cal_done_i      (cal_done),
    .band_o          (band),
    .vc_sel_o        (vc_sel),
    .vc_en_o         (vc_en),
    .run_o           (run),
    .pfd_en_o        (pfd_en),
    .fl_en_o         (fl_en),
    .cal_en_o        (cal_en),
    .state_o         (state),
    .locked_o        (locked),
    .lost_count_o    (lost_count),
    .searches_o      (searches)
  );

  regs #(.Taps(Taps), .CodeW(CodeW), .BandW(BandW)) u_regs (
    .clk_i            (clk_div4),
    .rst_ni           (rst_ni),
    .req_i            (reg_req),
    .we_i             (reg_we),
    .addr_i           (reg_addr),
    .wdata_i          (reg_wdata),
    .rdata_o          (reg_rdata),
    .enable_o         (enable),
    .cal_enable_o     (cal_enable),
    .band_override_o  (band_override),
    .code_override_o  (code_override),
    .band_manual_o    (band_manual),
    .restart_o        (restart),
    .code_manual_o    (code_manual),
    .replica_manual_o (replica_manual),
    .rc_manual_o      (rc_manual),
    .state_i          (state),
    .locked_i         (locked),
    .trim_range_i     (trim_range),
    .cal_done_i       (cal_done),
    .band_i           (band),
    .lost_count_i     (lost_count),
    .searches_i       (searches),
    .code_i           (code),
    .replica_i        (replica),
    .rc_i             (coarse)
  );

  // analog controls: each straight from a flop (band, vc_sel and the rest in the
  // sequencer, arm in the search, k and the codes in the LMS, slip_clr in lock_detect)
  assign arm = search_arm;
  assign {d7, d6, d5, d4, d3, d2, d1, d0} = code;
  assign r   = replica;
  assign rc  = coarse;

endmodule
