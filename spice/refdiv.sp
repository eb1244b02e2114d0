* refdiv: reference divided by four for the logic (Tomtapline).
*
* Ports: ref rst clk_div4 vdd vss
*   ref       free-running reference from refbuf (rising edges used)
*   rst       high holds the divider reset (clk_div4 low)
*   clk_div4  ref / 4, 50 % duty, for the SystemVerilog logic's clock root
*
* A two-flop Johnson counter, both flops clocked by ref (synchronous, so clk_div4 moves
* one clock-to-output after a ref edge and never glitches): A <- not B, B <- A; from reset
* (A, B) = 00 -> 10 -> 11 -> 01 -> 00. clk_div4 = B. Each flop is DFFASRHQNx1, output QN:
* A.D = Bn directly, B.D = not An. RESETN = not rst (asynchronous, reset while high).
* Kit cells: DFFASRHQNx1, INVx1, INVx2 (_ASAP7_75t_R).
* At tt, 1 GHz (refdiv bench deck, schematic): period 4.000 ns, duty 49.9 %, ref edge to
* clk_div4 82 ps, 4.8 uW (budget 0.1 mW).

.subckt refdiv ref rst clk_div4 vdd vss
Xrst vss vdd rst rstn INVx1_ASAP7_75t_R                  $ active-low reset for the flops
Xfa  vss vdd ref bn  rstn vdd an DFFASRHQNx1_ASAP7_75t_R $ A <- not B
Xia  vss vdd an a INVx1_ASAP7_75t_R                      $ A true, D of B
Xfb  vss vdd ref a   rstn vdd bn DFFASRHQNx1_ASAP7_75t_R $ B <- A
Xob  vss vdd bn clk_div4 INVx2_ASAP7_75t_R               $ x2: drives the logic's clock input
* wire loads of the nets driven here
Cw1 rstn     vss {0.15f*wire_scale*cap_scale}
Cw2 an       vss {0.15f*wire_scale*cap_scale}
Cw3 a        vss {0.15f*wire_scale*cap_scale}
Cw4 bn       vss {0.15f*wire_scale*cap_scale}
Cw5 clk_div4 vss {0.15f*wire_scale*cap_scale}
.ends refdiv
