// Reset test of tomtapline_ctrl
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_div4 = 1'b0;
  logic        rst_n;
  logic        reg_req, reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        early, slip, bbpd_q;
  logic [3:0]  fl_q;
  logic [3:0]  band;
  logic [1:0]  vc_sel;
  logic        vc_en, arm, run, pfd_en, slip_clr, fl_en, cal_en, trim_range, locked;
  logic [2:0]  k;
  logic [7:0]  d0, d1, d2, d3, d4, d5, d6, d7, r;
  logic [1:0]  rc;

  tomtapline_ctrl dut (.*);

  always #2 clk_div4 = ~clk_div4;

  // every output bit, and its value at reset
  wire [116:0] outs = {reg_rdata, band, vc_sel, vc_en, arm, run, pfd_en, slip_clr, fl_en, cal_en,
                       k, d0, d1, d2, d3, d4, d5, d6, d7, r, rc, trim_range, locked};
  wire [116:0] reset_values = {16'h0000, 4'd0, 2'b01, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0,
                               3'd0, {8{8'd128}}, 8'd128, 2'd2, 1'b0, 1'b0};

  function automatic int unknown_bits(input logic [116:0] v);
    int n = 0;
    for (int i = 0; i < 117; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  int unknown = 0;
  int wrong = 0;

  task automatic check(input string when);
    int u;
    u = unknown_bits(outs);
    unknown += u;
    if (u == 0 && outs !== reset_values) wrong++;
    if (outs === reset_values) $display("# %0s: %0d unknown output bits, at reset values", when, u);
    else $display("# %0s: %0d unknown output bits, not at reset values", when, u);
  endtask

  initial begin
    // inputs unknown while reset is low, as at power-up
    rst_n = 1'b0;
    {reg_req, reg_we, reg_addr, reg_wdata, early, slip, bbpd_q, fl_q} = 'x;
    #1 check("reset asserted, no clock yet");
    repeat (3) @(posedge clk_div4);
    #1 check("reset held for three clocks");
    {reg_req, reg_we, reg_addr, reg_wdata, early, slip, bbpd_q, fl_q} = '0;
    @(negedge clk_div4) rst_n = 1'b1;
    // two clocks for the reset synchroniser: still the reset values
    @(posedge clk_div4);
    #1 check("one clock after release");
    repeat (8) @(posedge clk_div4);
    #1 u_after();
    $display("unknown = %0d", unknown);
    $display("# %0d checks off the reset values", wrong);
    $finish;
  end

  task automatic u_after();
    int u;
    u = unknown_bits(outs);
    unknown += u;
    $display("# eight clocks after release: %0d unknown output bits", u);
  endtask

endmodule
