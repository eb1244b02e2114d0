// Bench falselock: the logic's reading of the detector code, for ngspice's d_cosim (Tomtapline)
`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, first node to the top bit:
//   in  = {rst_n, ref, q3, q2, q1, q0}
//   out = {clk_div4, line_long, line_short, code_true, fl_s3, fl_s2, fl_s1, fl_s0}
// As rtl/tomtapline_ctrl.sv: ref / 4 clocks the logic, the reset is released on that
// clock, q passes two synchroniser flops, fl_decode reads it, and code_true is the lock
// test's reading (lock_detect, held idle).
module falselock_dec (
  input  logic [5:0] in,
  output logic [7:0] out
);

  logic rst_n, ref_clk;
  logic [3:0] fl_q;
  assign {rst_n, ref_clk, fl_q} = in;

  // ref / 4
  logic [1:0] div_q;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) div_q <= 2'b00;
    else        div_q <= div_q + 2'd1;
  end
  logic clk_div4;
  assign clk_div4 = div_q[1];

  // reset released on the clock
  logic [1:0] rst_sync_q;
  logic       rst_ni;
  always_ff @(posedge clk_div4 or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ni = rst_sync_q[1];

  // two-flop synchroniser
  logic [3:0] meta_q, sync_q;
  always_ff @(posedge clk_div4 or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= '0;
      sync_q <= '0;
    end else begin
      meta_q <= fl_q;
      sync_q <= meta_q;
    end
  end

  logic line_short, line_long;
  fl_decode u_fl_decode (
    .clk_i        (clk_div4),
    .rst_ni       (rst_ni),
    .q_i          (sync_q),
    .line_short_o (line_short),
    .line_long_o  (line_long)
  );

  logic slip_clr, verdict, lock, faster, slower, lost;
  lock_detect u_lock_detect (
    .clk_i        (clk_div4),
    .rst_ni       (rst_ni),
    .en_i         (1'b0),
    .slip_i       (1'b0),
    .line_short_i (line_short),
    .line_long_i  (line_long),
    .slip_clr_o   (slip_clr),
    .verdict_o    (verdict),
    .lock_o       (lock),
    .faster_o     (faster),
    .slower_o     (slower),
    .lost_o       (lost)
  );

  assign out = {clk_div4, line_long, line_short, u_lock_detect.code_true, sync_q};

endmodule
