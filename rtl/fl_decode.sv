// fl_decode: fl_detect code to line too short / too long (Tomtapline)
`timescale 1ns / 1ps

module fl_decode (
    input  logic [3:0] q,           // q[0] = fl_detect q0 ... q[3] = q3
    output logic       line_short,  // line too fast (stuck side): step the band slower
    output logic       line_long    // line too slow (harmonic side): step faster
);

  // q0 live, q1 t8 + dA after ref, q2 taps in order, q3 t6 before t2 + dG
  // (spice/fl_detect.sp header); true lock 0111
  always_comb begin
    line_short = 1'b0;
    line_long  = 1'b0;
    casez (q)
      4'b???0: line_short = 1'b1;  // no edge, or en low
      4'b?0?1: line_long  = 1'b1;  // taps out of order: harmonic
      4'b1111: line_long  = 1'b1;  // harmonic near 2T
      4'b?101: line_short = 1'b1;  // t8 + dA before ref: stuck
      default: ;                   // 0111 true lock
    endcase
  end

endmodule
