// Start-up, lock and calibration sequencer (Tomtapline)
`timescale 1ns / 1ps

module sequencer #(
  parameter int Bands      = 16,
  parameter int BandW      = 4,
  parameter int PresetWait = 64    // logic cycles, as in the search
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  // control
  input  logic             enable_i,
  input  logic             restart_i,
  input  logic             cal_enable_i,
  input  logic             band_override_i,
  input  logic [BandW-1:0] band_manual_i,
  // band search
  output logic             search_start_o,
  output logic             search_stop_o,
  output logic [BandW-1:0] search_lo_o,
  output logic [BandW-1:0] search_hi_o,
  input  logic [BandW-1:0] search_band_i,
  input  logic [BandW-1:0] search_band_next_i,  // the search's band and preset after this edge
  input  logic             search_slow_next_i,
  input  logic             search_done_i,
  // lock detection
  output logic             lock_en_o,
  input  logic             verdict_i,
  input  logic             lock_i,
  input  logic             faster_i,
  input  logic             slower_i,
  input  logic             lost_i,
  // calibration
  output logic             cal_start_o,
  output logic             cal_abort_o,
  input  logic             cal_done_i,
  // analog controls, every one from a flop
  output logic [BandW-1:0] band_o,
  output logic [1:0]       vc_sel_o,
  output logic             vc_en_o,
  output logic             run_o,
  output logic             pfd_en_o,
  output logic             fl_en_o,
  output logic             cal_en_o,
  // status
  output logic [2:0]       state_o,
  output logic             locked_o,
  output logic [7:0]       lost_count_o,
  output logic [7:0]       searches_o
);

  typedef enum logic [2:0] {
    Idle      = 3'd0,
    Search    = 3'd1,
    Preset    = 3'd2,
    Acquire   = 3'd3,
    Calibrate = 3'd4,
    Locked    = 3'd5
  } state_e;

  localparam int WaitW = $clog2(PresetWait + 1);
  localparam logic [BandW-1:0] Slowest = BandW'(Bands - 1);
  // vc_sel1 vc_sel0 of bias
  localparam logic [1:0] FastQuarter = 2'b01;
  localparam logic [1:0] SlowQuarter = 2'b10;

  state_e           state_q, state_d;
  logic [WaitW-1:0] wait_q, wait_d;
  logic [BandW-1:0] band_q, band_d;     // the attempt's band
  logic [BandW-1:0] band_out_q;         // on the line: the search's band while it runs
  logic [1:0]       vc_sel_q;
  logic [7:0]       lost_q, searches_q;
  logic             vc_en_q, run_q, pfd_en_q, fl_en_q, cal_en_q, locked_q;

  always_comb begin
    state_d        = state_q;
    wait_d         = wait_q;
    band_d         = band_q;
    search_start_o = 1'b0;
    search_lo_o    = '0;
    search_hi_o    = Slowest;
    cal_start_o    = 1'b0;
    cal_abort_o    = 1'b0;

    unique case (state_q)
      Idle: begin
        if (enable_i) begin
          if (band_override_i) begin
            band_d  = band_manual_i;
            wait_d  = '0;
            state_d = Preset;
          end else begin
            search_start_o = 1'b1;
            state_d        = Search;
          end
        end
      end

      Search: begin
        if (search_done_i) begin
          band_d  = search_band_i;
          wait_d  = '0;
          state_d = Preset;
        end
      end

      // PFD off, empty line, vctrl to the fast quarter
      Preset: begin
        if (wait_q == WaitW'(PresetWait - 1)) state_d = Acquire;
        else wait_d = wait_q + 1'b1;
      end

      // a failed attempt searches again on the side the code or rail gives
      Acquire: begin
        if (verdict_i) begin
          if (lock_i) begin
            if (cal_enable_i) begin
              cal_start_o = 1'b1;
              state_d     = Calibrate;
            end else begin
              state_d = Locked;
            end
          end else begin
            search_start_o = 1'b1;
            state_d        = Search;
            if (faster_i && band_q != '0) search_hi_o = band_q - 1'b1;
            if (slower_i && band_q != Slowest) search_lo_o = band_q + 1'b1;
          end
        end
      end

      Calibrate: begin
        if (lost_i) begin
          cal_abort_o    = 1'b1;
          search_start_o = 1'b1;
          state_d        = Search;
        end else if (cal_done_i) begin
          state_d = Locked;
        end
      end

      Locked: begin
        if (lost_i) begin
          search_start_o = 1'b1;
          state_d        = Search;
        end
      end

      default: state_d = Idle;
    endcase

    if (!enable_i) begin
      search_start_o = 1'b0;
      cal_abort_o    = state_q == Calibrate;
      state_d        = Idle;
    end else if (restart_i) begin
      // start again from Idle, with the override if set
      search_start_o = 1'b0;
      cal_abort_o    = state_q == Calibrate;
      state_d        = Idle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Idle;
      wait_q     <= '0;
      band_q     <= '0;
      band_out_q <= '0;
      vc_sel_q   <= FastQuarter;
      lost_q     <= '0;
      searches_q <= '0;
      vc_en_q    <= 1'b1;
      run_q      <= 1'b0;
      pfd_en_q   <= 1'b0;
      fl_en_q    <= 1'b0;
      cal_en_q   <= 1'b0;
      locked_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      wait_q  <= wait_d;
      band_q  <= band_d;
      if (lost_i && (state_q == Calibrate || state_q == Locked) && lost_q != 8'hff)
        lost_q <= lost_q + 1'b1;
      if (search_start_o && searches_q != 8'hff) searches_q <= searches_q + 1'b1;
      // outputs change with the state
      band_out_q <= state_d == Search ? search_band_next_i : band_d;
      vc_sel_q   <= (state_d == Search && search_slow_next_i) ? SlowQuarter : FastQuarter;
      vc_en_q  <= state_d == Idle || state_d == Search || state_d == Preset;
      run_q    <= state_d == Acquire || state_d == Calibrate || state_d == Locked;
      pfd_en_q <= state_d == Acquire || state_d == Calibrate || state_d == Locked;
      fl_en_q  <= state_d == Acquire || state_d == Calibrate || state_d == Locked;
      cal_en_q <= state_d == Calibrate;
      locked_q <= state_d == Calibrate || state_d == Locked;
    end
  end

  assign search_stop_o = !enable_i || restart_i;
  assign band_o       = band_out_q;
  assign vc_sel_o     = vc_sel_q;
  assign lock_en_o    = pfd_en_q;
  assign vc_en_o      = vc_en_q;
  assign run_o        = run_q;
  assign pfd_en_o     = pfd_en_q;
  assign fl_en_o      = fl_en_q;
  assign cal_en_o     = cal_en_q;
  assign state_o      = state_q;
  assign locked_o     = locked_q;
  assign lost_count_o = lost_q;
  assign searches_o   = searches_q;

endmodule
