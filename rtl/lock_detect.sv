// Lock and loss-of-lock detection (Tomtapline)
`timescale 1ns / 1ps

module lock_detect #(
  parameter int QuietCycles   = 64,   // logic cycles without slip for lock
  parameter int RailReads     = 16,   // slip at every read, one read each four cycles
  parameter int TimeoutCycles = 512
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic en_i,          // PFD running: attempt, then watch
  input  logic slip_i,        // synchronised slip flag
  input  logic line_short_i,  // decoded fl_detect code
  input  logic line_long_i,
  output logic slip_clr_o,
  output logic verdict_o,     // pulse: the attempt ended
  output logic lock_o,        //   locked
  output logic faster_o,      //   else step the band faster
  output logic slower_o,      //   else slower (neither: search again)
  output logic lost_o         // pulse: slip or a false-lock code while in lock
);

  // Slip is sticky until slip_clr. A slip read clears it for one cycle; the next two reads
  // still see the flag from before the clear through the synchroniser and are skipped,
  // so a slip read comes at most once every four cycles.
  localparam int Blank  = 3;
  localparam int CountW = $clog2(TimeoutCycles + 1);
  localparam int RailW  = $clog2(RailReads + 1);

  logic [1:0]        blank_q;
  logic [CountW-1:0] quiet_q, age_q;
  logic [RailW-1:0]  rail_q;
  logic              in_lock_q, slip_clr_q;
  logic              verdict_q, lock_q, faster_q, slower_q, lost_q;

  logic read, code_true, quiet_done, rail_done, timed_out;
  assign read       = en_i && blank_q == '0;
  assign code_true  = !line_short_i && !line_long_i;
  assign quiet_done = quiet_q >= CountW'(QuietCycles - 1);
  assign rail_done  = rail_q >= RailW'(RailReads - 1);
  assign timed_out  = age_q >= CountW'(TimeoutCycles - 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      blank_q    <= '0;
      quiet_q    <= '0;
      age_q      <= '0;
      rail_q     <= '0;
      in_lock_q  <= 1'b0;
      slip_clr_q <= 1'b1;
      verdict_q  <= 1'b0;
      lock_q     <= 1'b0;
      faster_q   <= 1'b0;
      slower_q   <= 1'b0;
      lost_q     <= 1'b0;
    end else begin
      verdict_q  <= 1'b0;
      lock_q     <= 1'b0;
      faster_q   <= 1'b0;
      slower_q   <= 1'b0;
      lost_q     <= 1'b0;
      slip_clr_q <= 1'b0;
      if (!en_i) begin
        // held clear while off; the first reads see the flag from before
        blank_q    <= 2'(Blank);
        quiet_q    <= '0;
        age_q      <= '0;
        rail_q     <= '0;
        in_lock_q  <= 1'b0;
        slip_clr_q <= 1'b1;
      end else begin
        if (!in_lock_q && !timed_out) age_q <= age_q + 1'b1;
        if (!read) begin
          blank_q <= blank_q - 1'b1;
        end else if (slip_i) begin
          slip_clr_q <= 1'b1;
          blank_q    <= 2'(Blank);
          quiet_q    <= '0;
          if (!rail_done) rail_q <= rail_q + 1'b1;
        end else begin
          rail_q <= '0;
          if (!quiet_done) quiet_q <= quiet_q + 1'b1;
        end

        if (in_lock_q) begin
          // watch
          if (read && (slip_i || !code_true)) begin
            in_lock_q <= 1'b0;
            lost_q    <= 1'b1;
          end
        end else if (read && !slip_i && quiet_done) begin
          // quiet long enough: the code decides
          verdict_q <= 1'b1;
          lock_q    <= code_true;
          in_lock_q <= code_true;
          faster_q  <= line_long_i;
          slower_q  <= line_short_i;
        end else if ((read && slip_i && rail_done) || timed_out) begin
          // a rail or the timeout: the code gives the way, a true code asks for a search
          verdict_q <= 1'b1;
          faster_q  <= line_long_i;
          slower_q  <= line_short_i;
          age_q     <= '0;
        end
      end
    end
  end

  assign slip_clr_o = slip_clr_q;
  assign verdict_o  = verdict_q;
  assign lock_o     = lock_q;
  assign faster_o   = faster_q;
  assign slower_o   = slower_q;
  assign lost_o     = lost_q;

endmodule
