// Per-edge sign-sign LMS calibration (Tomtapline)
`timescale 1ns / 1ps

module lms #(
  parameter int Taps       = 8,
  parameter int KW         = 3,
  parameter int CodeW      = 8,
  parameter int Frac       = 3,    // fractional accumulator bits
  parameter int SyncStages = 2,    // the BBPD flag's synchroniser in the top
  parameter int Settle     = 4,    // logic cycles for the replica and detector to power up
  parameter int Average    = 16,   // rotations in the frozen mean
  parameter int Rot0       = 64,   // rotations at 2 LSB
  parameter int Rot1       = 32,   //              1 LSB
  parameter int Rot2       = 32,   //              1/2 LSB
  parameter int Rot3       = 64,   //              1/4 LSB, then Average more
  parameter int RcW        = 2,    // the replica's coarse step rc
  parameter int RcStart    = 2,    // one step up, two down (doc/replica-mismatch.md: too few up)
  parameter int CoarseLsb  = 128   // codes of r in one coarse step
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       start_i,   // pulse: codes to mid, calibrate
  input  logic                       abort_i,   // stop, codes hold
  input  logic                       long_i,    // synchronised BBPD flag: S_k > T_rep
  input  logic                       override_i,        // drive the manual codes
  input  logic [Taps-1:0][CodeW-1:0] code_manual_i,
  input  logic [CodeW-1:0]           replica_manual_i,
  input  logic [RcW-1:0]             rc_manual_i,
  output logic [KW-1:0]              k_o,
  output logic [Taps-1:0][CodeW-1:0] code_o,    // from flops: the PIs' codes
  output logic [CodeW-1:0]           replica_o,
  output logic [RcW-1:0]             rc_o,      // from flops: a higher rc lengthens T_rep as r does
  output logic                       done_o,    // level: codes frozen
  output logic                       trim_range_o
);

  localparam int AccW   = CodeW + Frac;
  localparam int SumW   = AccW + $clog2(Average);
  localparam int Rots   = Rot0 + Rot1 + Rot2 + Rot3 + Average;
  localparam int RotW   = $clog2(Rots + 1);
  localparam int RailW  = $clog2(Average + 1);
  localparam int Mid    = 1 << (AccW - 1);
  localparam int Top    = (1 << AccW) - 1;
  localparam int CodeTop = (1 << CodeW) - 1;
  localparam int RcTop   = (1 << RcW) - 1;
  localparam int CoarseAcc = CoarseLsb << Frac;

  typedef enum logic [2:0] { Idle, Wait, Run, Drain, Done } state_e;

  state_e                         state_q;
  logic [$clog2(Settle + 1)-1:0]  settle_q;
  logic [KW-1:0]                  k_q;
  logic [RotW-1:0]                issued_q;   // rotations issued
  logic [RotW-1:0]                applied_q;  // rotations applied
  logic [SyncStages-1:0]          valid_q;
  logic [SyncStages-1:0][KW-1:0]  tap_q;
  logic [Taps-1:0][AccW-1:0]      acc_q;
  logic [AccW-1:0]                rep_q;
  logic [RcW-1:0]                 rc_q;       // coarse step
  logic [1:0]                     prev_q;     // previous sign: +1, -1 or none (0)
  logic [Taps-1:0][RailW-1:0]     rail_q;
  logic [RailW-1:0]               rep_rail_q;
  logic [Taps-1:0][SumW-1:0]      sum_q;
  logic [Taps-1:0][CodeW-1:0]     frozen_q;
  logic [Taps-1:0][CodeW-1:0]     code_q;     // on the PIs
  logic [CodeW-1:0]               replica_q;
  logic [RcW-1:0]                 rc_out_q;
  logic                           flag_q;

  // gear: step in accumulator units, 2, 1, 1/2, 1/4 LSB
  logic [4:0] step;
  always_comb begin
    if (applied_q < RotW'(Rot0))                   step = 5'd16;
    else if (applied_q < RotW'(Rot0 + Rot1))        step = 5'd8;
    else if (applied_q < RotW'(Rot0 + Rot1 + Rot2)) step = 5'd4;
    else                                            step = 5'd2;
  end

  // decision being applied: the tap issued SyncStages cycles ago
  logic            apply;
  logic [KW-1:0]   tap;
  logic [1:0]      sign;
  assign apply = valid_q[SyncStages-1] && (state_q == Run || state_q == Drain);
  assign tap   = tap_q[SyncStages-1];
  assign sign  = long_i ? 2'b01 : 2'b11;

  // d_k += mu (s_k - s_k-1); replica += mu s_k; both held inside the accumulator range
  logic signed [AccW+2:0] err, acc_next, rep_next;
  always_comb begin
    err      = $signed({{(AccW+1){sign[1]}}, sign}) - $signed({{(AccW+1){prev_q[1]}}, prev_q});
    acc_next = $signed({3'b000, acc_q[tap]}) + err * $signed({1'b0, step});
    rep_next = $signed({3'b000, rep_q}) + $signed({{(AccW+1){sign[1]}}, sign}) * $signed({1'b0, step});
    if (acc_next < 0) acc_next = '0;
    if (acc_next > $signed((AccW+3)'(Top))) acc_next = (AccW+3)'(Top);
    if (rep_next < 0) rep_next = '0;
    if (rep_next > $signed((AccW+3)'(Top))) rep_next = (AccW+3)'(Top);
  end

  // the coarse step: r at a rail with a step left moves rc one step toward it and r
  // back by CoarseLsb codes, so T_rep stays where it was
  logic signed [AccW+2:0] rep_fine;
  logic [RcW-1:0]         rc_next;
  always_comb begin
    rep_fine = rep_next;
    rc_next  = rc_q;
    if (rep_next[AccW-1:Frac] == CodeW'(CodeTop) && rc_q != RcW'(RcTop)) begin
      rc_next  = rc_q + 1'b1;
      rep_fine = rep_next - (AccW+3)'(CoarseAcc);
    end else if (rep_next[AccW-1:Frac] == '0 && rc_q != '0) begin
      rc_next  = rc_q - 1'b1;
      rep_fine = rep_next + (AccW+3)'(CoarseAcc);
    end
  end

  // accumulators after this cycle's update
  logic [Taps-1:0][AccW-1:0] acc_new;
  always_comb begin
    acc_new = acc_q;
    if (apply) acc_new[tap] = acc_next[AccW-1:0];
  end

  logic rotation_end, last_rotation;
  assign rotation_end  = apply && tap == KW'(Taps - 1);
  assign last_rotation = applied_q == RotW'(Rots - 1);

  // rails and the rounded mean of the last rotations, at a rotation's end
  localparam int Shift = Frac + $clog2(Average);
  logic [Taps-1:0][CodeW-1:0] code_now, code_new, mean;
  logic [Taps-1:0][RailW-1:0] rail_new;
  logic [Taps-1:0][SumW:0]    total;
  logic [Taps-1:0][SumW-1:0]  sum_next;
  logic [Taps-1:0]            at_rail, round_up;
  logic [Taps-1:0][SumW-Shift:0] whole;
  localparam logic [Shift-1:0] Half = Shift'(1) << (Shift - 1);
  logic                       flag_new;

  for (genvar i = 0; i < Taps; i++) begin : g_tap
    assign code_now[i] = acc_q[i][AccW-1:Frac];
    assign code_new[i] = acc_new[i][AccW-1:Frac];
    assign rail_new[i] = (code_new[i] == '0 || code_new[i] == CodeW'(CodeTop))
                         ? (rail_q[i] == RailW'(Average) ? rail_q[i] : rail_q[i] + 1'b1) : '0;
    assign at_rail[i]  = rail_new[i] >= RailW'(Average);
    assign sum_next[i] = sum_q[i] + SumW'(acc_new[i]);
    // rounded half to even, as numpy's rint in model/lms.py, and held below the top code
    assign total[i]    = {1'b0, sum_q[i]} + (SumW+1)'(acc_new[i]);
    assign round_up[i] = total[i][Shift-1:0] > Half
                         || (total[i][Shift-1:0] == Half && total[i][Shift]);
    assign whole[i]    = total[i][SumW:Shift] + (SumW+1-Shift)'(round_up[i]);
    assign mean[i]     = whole[i] > (SumW+1-Shift)'(CodeTop) ? CodeW'(CodeTop) : CodeW'(whole[i]);
  end
  // the replica code too: r at a rail with no coarse step left that way leaves every
  // decision one-sided (G2)
  logic [CodeW-1:0] rep_code_new;
  logic [RailW-1:0] rep_rail_new;
  assign rep_code_new = rep_fine[AccW-1:Frac];
  assign rep_rail_new = ((rep_code_new == '0 && rc_next == '0)
                         || (rep_code_new == CodeW'(CodeTop) && rc_next == RcW'(RcTop)))
                        ? (rep_rail_q == RailW'(Average) ? rep_rail_q : rep_rail_q + 1'b1) : '0;
  assign flag_new = |at_rail || rep_rail_new >= RailW'(Average);

  // the codes after this edge: mid at a start, the accumulators while running, the frozen
  // codes once done; they reach the PIs from flops, so no mux can glitch at the freeze
  localparam logic [CodeW-1:0] MidCode = CodeW'(Mid >> Frac);
  logic [Taps-1:0][CodeW-1:0] code_d;
  logic [CodeW-1:0]           replica_d;
  logic [RcW-1:0]             rc_d;
  always_comb begin
    if (start_i) begin
      code_d    = {Taps{MidCode}};
      replica_d = MidCode;
      rc_d      = RcW'(RcStart);
    end else if (abort_i) begin
      code_d    = code_now;
      replica_d = rep_q[AccW-1:Frac];
      rc_d      = rc_q;
    end else begin
      if (state_q == Done) code_d = frozen_q;
      else if (rotation_end && flag_new) code_d = code_new;
      else if (rotation_end && last_rotation) code_d = mean;
      else code_d = code_new;
      replica_d = apply ? rep_fine[AccW-1:Frac] : rep_q[AccW-1:Frac];
      rc_d      = apply ? rc_next : rc_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      settle_q  <= '0;
      k_q       <= '0;
      issued_q  <= '0;
      applied_q <= '0;
      valid_q   <= '0;
      tap_q     <= '0;
      acc_q     <= {Taps{AccW'(Mid)}};
      rep_q     <= AccW'(Mid);
      rc_q      <= RcW'(RcStart);
      prev_q    <= 2'b00;
      rail_q    <= '0;
      rep_rail_q <= '0;
      sum_q     <= '0;
      frozen_q  <= {Taps{MidCode}};
      flag_q    <= 1'b0;
    end else if (start_i) begin
      state_q   <= Wait;
      settle_q  <= '0;
      k_q       <= '0;
      issued_q  <= '0;
      applied_q <= '0;
      valid_q   <= '0;
      acc_q     <= {Taps{AccW'(Mid)}};
      rep_q     <= AccW'(Mid);
      rc_q      <= RcW'(RcStart);
      prev_q    <= 2'b00;
      rail_q    <= '0;
      rep_rail_q <= '0;
      sum_q     <= '0;
      flag_q    <= 1'b0;
    end else if (abort_i) begin
      state_q <= Idle;
      valid_q <= '0;
    end else begin
      // issue: k is on edgesel for the whole cycle of its decision
      valid_q <= {valid_q[SyncStages-2:0], state_q == Run};
      tap_q   <= {tap_q[SyncStages-2:0], k_q};

      unique case (state_q)
        Idle, Done: ;
        Wait: begin
          if (settle_q == $bits(settle_q)'(Settle - 1)) state_q <= Run;
          else settle_q <= settle_q + 1'b1;
        end
        Run: begin
          k_q <= k_q + 1'b1;
          if (k_q == KW'(Taps - 1)) begin
            issued_q <= issued_q + 1'b1;
            if (issued_q == RotW'(Rots - 1)) state_q <= Drain;
          end
        end
        Drain: ;
        default: state_q <= Idle;
      endcase

      // apply
      if (apply) begin
        acc_q[tap] <= acc_next[AccW-1:0];
        rep_q      <= rep_fine[AccW-1:0];
        rc_q       <= rc_next;
        prev_q     <= sign;
      end
      if (rotation_end) begin
        applied_q <= applied_q + 1'b1;
        rail_q    <= rail_new;
        rep_rail_q <= rep_rail_new;
        if (applied_q >= RotW'(Rots - Average)) sum_q <= sum_next;
        if (flag_new) begin
          // a code or r held at a rail: every code holds where it is
          flag_q   <= 1'b1;
          state_q  <= Done;
          frozen_q <= code_new;
        end else if (last_rotation) begin
          // frozen code: the rounded mean of the last rotations
          state_q  <= Done;
          frozen_q <= mean;
        end
      end
    end
  end

  // the override's codes, else the calibration's
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q    <= {Taps{MidCode}};
      replica_q <= MidCode;
      rc_out_q  <= RcW'(RcStart);
    end else if (override_i) begin
      code_q    <= code_manual_i;
      replica_q <= replica_manual_i;
      rc_out_q  <= rc_manual_i;
    end else begin
      code_q    <= code_d;
      replica_q <= replica_d;
      rc_out_q  <= rc_d;
    end
  end

  assign k_o          = k_q;
  assign code_o       = code_q;
  assign replica_o    = replica_q;
  assign rc_o         = rc_out_q;
  assign done_o       = state_q == Done;
  assign trim_range_o = flag_q;

endmodule
