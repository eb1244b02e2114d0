* combiner: the x4 clock edge combiner with its output buffer and the kit clock root.
*   clk_out = OR_m (p2m AND NOT p2m+1), m = 0..3
* Rising output edges come from the even taps, falling edges from the odd taps; only
* rising tap edges are used, so the result does not depend on the reference duty cycle
* (any tap duty between 1/8 and 7/8 of T gives the same windows).
*
* Structure, per edge (all four windows identical, so no window is favoured):
*   every p_k      -> INV a_k (identical for all eight: every p input sees the same load)
*   odd  q_2m+1    -> INV b (restores p_2m+1)
*   window w_m      = NOR2(q_2m, r_2m+1) = p_2m AND NOT p_2m+1
*   x01 = NOR2(w0,w1), x23 = NOR2(w2,w3), y = NAND2(x01,x23) = OR of the windows
*   y -> INV -> INV -> BUFx12f_ASAP7_75t_R clock root -> clk_out (20 fF wire)
* The OR gates are input-symmetric (each series stack is split in two halves with the
* inputs in swapped order), so window m's edge sees the same stack position as every
* other window's.
* Even edge: a(fall) NORw(rise, series PMOS) x(fall) y(rise) ...; odd edge: a(fall)
* b(rise) NORw(fall) x(rise) y(fall) ...  The window NOR2's PMOS (nfin=14) is sized so the
* slow series pull-up of the even edge equals the odd edge's extra inverter plus the slow
* edges of the OR tree.
* Schematic figures, bench benches/blocks/combiner_tb.sp (eight 200-ohm 15 ps sources,
* 1.0 fF tap wire), run by benches/blocks/run.py on 2026-12-20:
*   corner, 1 GHz in   p->clk_out even / odd   duty     clk_out 20-80 % rise / fall
*   tt                 64.2 / 63.9 ps          49.9 %   14.1 / 12.1 ps
*   ss                 90.4 / 90.5 ps          50.1 %   23.9 / 19.4 ps
*   ff                 47.4 / 46.6 ps          49.7 %    8.5 /  7.6 ps
* The four windows agree to 0.01 ps (by symmetry); at 1.2 and 0.7 GHz in and with the
* taps' duty at 35 % the figures are the same. Supply 86 uW at tt, 4 GHz out (clock root
* and its 20 fF included): far under the 2.5 mW budget.
* Mismatch (10 fixed seeds, delvtrand with the plan's sigma on every device here, clock
* root nominal; hand runs, tt): window-to-window delay sigma 0.87 ps
* (even) and 0.65 ps (odd); output period error before trim from the combiner alone up
* to 2.7 ps (ss: 1.21 / 0.92 ps and 3.8 ps). It is static, so the calibration trims it
* with the rest.
.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 clk_out vdd vss
* input inverters, one per tap, identical (about 0.45 fF each on the PI output). nfin=4,
* not 2: the windows' delay mismatch is 0.87 ps sigma against 1.37 ps with every window
* device at half these sizes (10 fixed seeds, delvtrand, hand runs)
Nna0 q0 p0 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa0 q0 p0 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna1 q1 p1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa1 q1 p1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna2 q2 p2 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa2 q2 p2 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna3 q3 p3 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa3 q3 p3 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna4 q4 p4 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa4 q4 p4 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna5 q5 p5 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa5 q5 p5 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna6 q6 p6 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa6 q6 p6 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nna7 q7 p7 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npa7 q7 p7 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
* odd taps: second inverter restores the true tap (its delay is balanced by the window
* NOR2's series pull-up on the even side)
Nnb1 r1 q1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npb1 r1 q1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnb3 r3 q3 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npb3 r3 q3 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnb5 r5 q5 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npb5 r5 q5 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnb7 r7 q7 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npb7 r7 q7 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
* windows w_m = NOR2(q_2m, r_2m+1). The even input's PMOS sits at the output so its
* (last-arriving) turn-on finds the stack node already at vdd. PMOS nfin=14 sets the even
* rise equal to the odd path (at half sizes, PMOS 4, 6, 8 gave even - odd +6.3, +2.1,
* -0.9 ps at tt; the note "Combiner: even edges later than odd edges").
Npw0a s0 r1 vdd vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Npw0b w0 q0 s0 vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Nnw0a w0 q0 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw0b w0 r1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw1a s1 r3 vdd vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Npw1b w1 q2 s1 vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Nnw1a w1 q2 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw1b w1 r3 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw2a s2 r5 vdd vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Npw2b w2 q4 s2 vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Nnw2a w2 q4 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw2b w2 r5 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw3a s3 r7 vdd vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Npw3b w3 q6 s3 vdd pmos_rvt nfin=14 l=21n asej=12852a adej=12852a psej=1330n pdej=1330n
Nnw3a w3 q6 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw3b w3 r7 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
* x01 = NOR2(w0,w1), x23 = NOR2(w2,w3): input-symmetric, two series PMOS stacks of
* nfin=8 with the inputs swapped (their pull-up about matches one NMOS nfin=4)
Npo0a so0 w0 vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo0b x01 w1 so0 vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo1a so1 w1 vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo1b x01 w0 so1 vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nno0 x01 w0 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nno1 x01 w1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npo2a so2 w2 vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo2b x23 w3 so2 vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo3a so3 w3 vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npo3b x23 w2 so3 vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nno2 x23 w2 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nno3 x23 w3 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
* y = NAND2(x01,x23) = OR of the four windows: input-symmetric, two series NMOS stacks
* of nfin=8, PMOS nfin=4 each
Nny0a sy0 x01 vss vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nny0b y x23 sy0 vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nny1a sy1 x23 vss vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nny1b y x01 sy1 vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Npya y x01 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npyb y x23 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
* output buffer: two inverters (nfin=4, then 10) into the clock root's 2.3 fF input
* (kit BUFx12f input charge 1.61 fC at 0.7 V, hand run, tt)
Nn1 z1 y vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Np1 z1 y vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nn2 z2 z1 vss vss nmos_rvt nfin=10 l=21n asej=9180a adej=9180a psej=950n pdej=950n
Np2 z2 z1 vdd vdd pmos_rvt nfin=10 l=21n asej=9180a adej=9180a psej=950n pdej=950n
* clock root (kit cell) driving the clock wire
Xroot vss vdd z2 clk_out BUFx12f_ASAP7_75t_R
* wire loads: 0.15 fF on every local net, 20 fF on clk_out with the clock root
Cq0 q0 vss {0.15f*wire_scale*cap_scale}
Cq1 q1 vss {0.15f*wire_scale*cap_scale}
Cq2 q2 vss {0.15f*wire_scale*cap_scale}
Cq3 q3 vss {0.15f*wire_scale*cap_scale}
Cq4 q4 vss {0.15f*wire_scale*cap_scale}
Cq5 q5 vss {0.15f*wire_scale*cap_scale}
Cq6 q6 vss {0.15f*wire_scale*cap_scale}
Cq7 q7 vss {0.15f*wire_scale*cap_scale}
Cr1 r1 vss {0.15f*wire_scale*cap_scale}
Cr3 r3 vss {0.15f*wire_scale*cap_scale}
Cr5 r5 vss {0.15f*wire_scale*cap_scale}
Cr7 r7 vss {0.15f*wire_scale*cap_scale}
Cs0 s0 vss {0.15f*wire_scale*cap_scale}
Cs1 s1 vss {0.15f*wire_scale*cap_scale}
Cs2 s2 vss {0.15f*wire_scale*cap_scale}
Cs3 s3 vss {0.15f*wire_scale*cap_scale}
Cw0 w0 vss {0.15f*wire_scale*cap_scale}
Cw1 w1 vss {0.15f*wire_scale*cap_scale}
Cw2 w2 vss {0.15f*wire_scale*cap_scale}
Cw3 w3 vss {0.15f*wire_scale*cap_scale}
Cso0 so0 vss {0.15f*wire_scale*cap_scale}
Cso1 so1 vss {0.15f*wire_scale*cap_scale}
Cso2 so2 vss {0.15f*wire_scale*cap_scale}
Cso3 so3 vss {0.15f*wire_scale*cap_scale}
Cx01 x01 vss {0.15f*wire_scale*cap_scale}
Cx23 x23 vss {0.15f*wire_scale*cap_scale}
Csy0 sy0 vss {0.15f*wire_scale*cap_scale}
Csy1 sy1 vss {0.15f*wire_scale*cap_scale}
Cy y vss {0.15f*wire_scale*cap_scale}
Cz1 z1 vss {0.15f*wire_scale*cap_scale}
Cz2 z2 vss {0.15f*wire_scale*cap_scale}
Cclk clk_out vss {20f*wire_scale*cap_scale}
.ends combiner
