// Band search by single edges (Tomtapline)
`timescale 1ns / 1ps

module band_search #(
  parameter int BandW      = 4,
  parameter int PresetWait = 64,   // logic cycles: 12 preset time constants at 1.2 GHz (17 ns, tt)
  parameter int EmptyWait  = 2     // logic cycles after arm: the line empties, early syncs
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,     // pulse: search bands lo_i..hi_i
  input  logic             stop_i,
  input  logic [BandW-1:0] lo_i,
  input  logic [BandW-1:0] hi_i,
  input  logic             early_i,     // synchronised oneshot result
  output logic [BandW-1:0] band_o,
  output logic [BandW-1:0] band_next_o,     // band_o after this edge
  output logic             slow_next_o,     // after this edge: preset the slow quarter
  output logic             arm_o,
  output logic             done_o       // pulse: band_o is the answer
);

  typedef enum logic [2:0] {
    Idle, Preset, SetBand, Arm, Empty, Done
  } state_e;

  typedef enum logic { Bisect, Check } phase_e;

  localparam int WaitW = $clog2(PresetWait + 1);

  state_e           state_q, state_d;
  phase_e           phase_q, phase_d;
  logic [WaitW-1:0] wait_q, wait_d;
  logic [BandW:0]   lo_q, lo_d;        // bisection: bands lo .. top-1 left
  logic [BandW:0]   top_q, top_d;
  logic [BandW-1:0] hi_q, hi_d;        // upper bound of the check walk
  logic [BandW-1:0] band_q, band_d;
  logic [BandW-1:0] found_q, found_d;
  logic             any_q, any_d;      // a band was early at the fast quarter
  logic [BandW-1:0] bound_q;           // lower bound of this search
  logic             arm_q;

  logic [BandW-1:0] mid;
  assign mid = BandW'((lo_q + top_q - 1'b1) >> 1);
  always_comb begin
    state_d = state_q;
    phase_d = phase_q;
    wait_d  = wait_q;
    lo_d    = lo_q;
    top_d   = top_q;
    hi_d    = hi_q;
    band_d  = band_q;
    found_d = found_q;
    any_d   = any_q;
    done_o  = 1'b0;

    unique case (state_q)
      Idle: ;

      // vctrl settles on the preset
      Preset: begin
        if (wait_q == WaitW'(PresetWait - 1)) begin
          wait_d  = '0;
          state_d = SetBand;
          if (phase_q == Bisect) band_d = mid;
        end else begin
          wait_d = wait_q + 1'b1;
        end
      end

      SetBand: state_d = Arm;

      Arm: state_d = Empty;

      // decide on the last empty cycle
      Empty: begin
        if (wait_q == WaitW'(EmptyWait - 1)) begin
          wait_d = '0;
          if (phase_q == Bisect) begin
            any_d   = any_q | early_i;
            found_d = early_i ? band_q : found_q;
            lo_d    = early_i ? {1'b0, band_q} + 1'b1 : lo_q;
            top_d   = early_i ? top_q : {1'b0, band_q};
            if (lo_d < top_d) begin
              band_d  = BandW'((lo_d + top_d - 1'b1) >> 1);
              state_d = SetBand;
            end else begin
              // the slowest band still early, or the lower bound when none was
              band_d  = any_d ? found_d : bound_q;
              phase_d = Check;
              state_d = Preset;
            end
          end else begin
            // a band still early at the slow quarter is too fast
            if (early_i && band_q < hi_q) begin
              band_d  = band_q + 1'b1;
              state_d = SetBand;
            end else begin
              state_d = Done;
            end
          end
        end else begin
          wait_d = wait_q + 1'b1;
        end
      end

      Done: begin
        done_o  = 1'b1;
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase

    if (stop_i) state_d = Idle;

    if (start_i) begin
      state_d = Preset;
      phase_d = Bisect;
      wait_d  = '0;
      lo_d    = {1'b0, lo_i};
      top_d   = {1'b0, hi_i} + 1'b1;
      hi_d    = hi_i;
      any_d   = 1'b0;
      found_d = lo_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Idle;
      phase_q <= Bisect;
      wait_q  <= '0;
      lo_q    <= '0;
      top_q   <= '0;
      hi_q    <= '0;
      band_q  <= '0;
      found_q <= '0;
      any_q   <= 1'b0;
      bound_q <= '0;
      arm_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      wait_q  <= wait_d;
      lo_q    <= lo_d;
      top_q   <= top_d;
      hi_q    <= hi_d;
      band_q  <= band_d;
      found_q <= found_d;
      any_q   <= any_d;
      if (start_i) bound_q <= lo_i;
      // arm is an edge to the oneshot: straight from a flop
      arm_q   <= state_d == Arm;
    end
  end

  assign band_o      = band_q;
  assign band_next_o = band_d;
  assign slow_next_o = phase_d == Check;
  assign arm_o       = arm_q;

endmodule
