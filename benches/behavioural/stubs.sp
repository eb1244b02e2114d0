* Stand-ins for the blocks that don't act in the lock run (outputs held low through
* 10 kohm). Used only until their transistor blocks exist.
.subckt fl_detect ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 vdd vss
R0 q0 vss 10k
R1 q1 vss 10k
R2 q2 vss 10k
R3 q3 vss 10k
.ends fl_detect
.subckt refdiv ref rst clk_div4 vdd vss
R0 clk_div4 vss 10k
.ends refdiv
.subckt bbpd_win d ck win_e win_o en q_e q_o vdd vss
R0 q_e vss 10k
R1 q_o vss 10k
.ends bbpd_win
.subckt replica_clk in cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd vss
R0 ck vss 10k
R1 d vss 10k
.ends replica_clk
* no load, as the behavioural pfd's fb input has none
.subckt tap_load in vdd vss
R0 in vss 1e12
.ends tap_load
* no load, as the behavioural pi's input has none
.subckt pi_load in vdd vss
R0 in vss 1e12
.ends pi_load
