// Register block (Tomtapline)
`timescale 1ns / 1ps

module regs #(
  parameter int Taps  = 8,
  parameter int CodeW = 8,
  parameter int BandW = 4
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  // bus, synchronous to clk_i
  input  logic                       req_i,
  input  logic                       we_i,
  input  logic [3:0]                 addr_i,
  input  logic [15:0]                wdata_i,
  output logic [15:0]                rdata_o,
  // control
  output logic                       enable_o,
  output logic                       cal_enable_o,
  output logic                       band_override_o,
  output logic                       code_override_o,
  output logic [BandW-1:0]           band_manual_o,
  output logic                       restart_o,
  output logic [Taps-1:0][CodeW-1:0] code_manual_o,
  output logic [CodeW-1:0]           replica_manual_o,
  output logic [1:0]                 rc_manual_o,
  // status
  input  logic [2:0]                 state_i,
  input  logic                       locked_i,
  input  logic                       trim_range_i,
  input  logic                       cal_done_i,
  input  logic [BandW-1:0]           band_i,
  input  logic [7:0]                 lost_count_i,
  input  logic [7:0]                 searches_i,
  input  logic [Taps-1:0][CodeW-1:0] code_i,
  input  logic [CodeW-1:0]           replica_i,
  input  logic [1:0]                 rc_i
);

  localparam logic [3:0] AddrCtrl    = 4'h0;
  localparam logic [3:0] AddrStatus  = 4'h1;
  localparam logic [3:0] AddrCount   = 4'h2;
  localparam logic [3:0] AddrReplica = 4'h3;
  localparam logic [3:0] AddrCode0   = 4'h4;
  localparam logic [CodeW-1:0] MidCode = CodeW'(1 << (CodeW - 1));

  logic                       enable_q, cal_enable_q, band_override_q, code_override_q;
  logic [BandW-1:0]           band_manual_q;
  logic                       restart_q;
  logic [Taps-1:0][CodeW-1:0] code_manual_q;
  logic [CodeW-1:0]           replica_manual_q;
  logic [1:0]                 rc_manual_q;
  logic [15:0]                rdata_q, rdata_d;

  logic write;
  assign write = req_i && we_i;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q         <= 1'b1;
      cal_enable_q     <= 1'b1;
      band_override_q  <= 1'b0;
      code_override_q  <= 1'b0;
      band_manual_q    <= '0;
      restart_q        <= 1'b0;
      code_manual_q    <= {Taps{MidCode}};
      replica_manual_q <= MidCode;
      rc_manual_q      <= 2'd2;
    end else begin
      restart_q <= write && addr_i == AddrCtrl && wdata_i[8];
      if (write) begin
        if (addr_i == AddrCtrl) begin
          enable_q        <= wdata_i[0];
          cal_enable_q    <= wdata_i[1];
          band_override_q <= wdata_i[2];
          code_override_q <= wdata_i[3];
          band_manual_q   <= wdata_i[4 +: BandW];
          rc_manual_q     <= wdata_i[9 +: 2];
        end
        if (addr_i == AddrReplica) replica_manual_q <= wdata_i[8 +: CodeW];
        for (int i = 0; i < Taps; i++) begin
          if (addr_i == AddrCode0 + 4'(i)) code_manual_q[i] <= wdata_i[8 +: CodeW];
        end
      end
    end
  end

  // reads, one cycle after the request
  always_comb begin
    rdata_d = '0;
    if (addr_i == AddrCtrl) begin
      rdata_d[0]           = enable_q;
      rdata_d[1]           = cal_enable_q;
      rdata_d[2]           = band_override_q;
      rdata_d[3]           = code_override_q;
      rdata_d[4 +: BandW]  = band_manual_q;
      rdata_d[9 +: 2]      = rc_manual_q;
    end
    if (addr_i == AddrStatus) begin
      rdata_d[2:0]         = state_i;
      rdata_d[3]           = locked_i;
      rdata_d[4]           = trim_range_i;
      rdata_d[5]           = cal_done_i;
      rdata_d[8 +: BandW]  = band_i;
      rdata_d[12 +: 2]     = rc_i;
    end
    if (addr_i == AddrCount) rdata_d = {searches_i, lost_count_i};
    if (addr_i == AddrReplica) rdata_d = {replica_manual_q, replica_i};
    for (int i = 0; i < Taps; i++) begin
      if (addr_i == AddrCode0 + 4'(i)) rdata_d = {code_manual_q[i], code_i[i]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_q <= '0;
    else if (req_i && !we_i) rdata_q <= rdata_d;
  end

  assign rdata_o          = rdata_q;
  assign enable_o         = enable_q;
  assign cal_enable_o     = cal_enable_q;
  assign band_override_o  = band_override_q;
  assign code_override_o  = code_override_q;
  assign band_manual_o    = band_manual_q;
  assign restart_o        = restart_q;
  assign code_manual_o    = code_manual_q;
  assign replica_manual_o = replica_manual_q;
  assign rc_manual_o      = rc_manual_q;

endmodule
