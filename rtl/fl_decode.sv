// fl_detect code to line too short / too long (Tomtapline)
`timescale 1ns / 1ps

module fl_decode (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [3:0] q_i,           // synchronised fl_detect q3..q0
  output logic       line_short_o,  // line too fast (stuck side): step the band slower
  output logic       line_long_o    // line too slow (harmonic side): step faster
);

  // A code counts only when two successive samples agree: bits synchronised one by one
  // can pass through the true-lock code on the way between two false codes.
  //   0100        true lock (line delay 0.89 .. 1.145 T)
  //   0000 1000   line short: stuck (<= 0.5 T), no edge, detector off
  //   any other   line long: harmonic (>= 1.5 T)
  // (the sampling law: spice/fl_detect.sp header)
  localparam logic [3:0] True = 4'b0100;

  logic [3:0] prev_q, code_q;
  logic       short_q, long_q;
  logic       short_d, long_d;

  always_comb begin
    short_d = code_q == 4'b0000 || code_q == 4'b1000;
    long_d  = !short_d && code_q != True;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_q  <= '0;
      code_q  <= '0;
      short_q <= 1'b1;
      long_q  <= 1'b0;
    end else begin
      prev_q <= q_i;
      if (q_i == prev_q) code_q <= q_i;
      short_q <= short_d;
      long_q  <= long_d;
    end
  end

  assign line_short_o = short_q;
  assign line_long_o  = long_q;

endmodule
