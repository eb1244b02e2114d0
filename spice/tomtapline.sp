* tomtapline: the whole IP, a x4 DLL clock multiplier (parent file, .include'd by benches
* after the leaf cells). Blocks and their ports: spice/README.md; the plan's block diagram.
*
* Ports, in order:
*   ref_in            reference input, 0.7-1.2 GHz, full swing
*   gate              holds the line input low (single-edge band search)
*   en clr            PFD enable (first t0 edge after en rises is masked); slip clear
*   vc_sel0 vc_sel1 vc_en   vctrl preset select and enable (bias)
*   b0..b3            band code, higher is slower
*   dK_B              PI code of tap K, bit B (K = 0..7, B = 0..7); mid code 128 = dK_7 high
*   r0..r7            replica PI code
*   cal_en            powers the replica (calibration only)
*   win_e win_o bb_en BBPD windows and enable (calibration only)
*   rst               refdiv reset
*   fl_en             false-lock detector enable
*   clk_out           the x4 output, through the clock root
*   q_e q_o           BBPD decisions (even, odd edges)
*   slip              PFD long-pulse flag
*   q0..q3            false-lock detector code
*   clk_div4          reference / 4 for the logic
*   vdd vss
.subckt tomtapline ref_in gate en clr vc_sel0 vc_sel1 vc_en b0 b1 b2 b3
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7 d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7
+ r0 r1 r2 r3 r4 r5 r6 r7 cal_en win_e win_o bb_en rst fl_en
+ clk_out q_e q_o slip q0 q1 q2 q3 clk_div4 vdd vss
* reference in: free-running ref to the detector and divider, gated rline to the line
Xrefbuf ref_in gate ref rline vdd vss refbuf
* t0 through a line stage
* Stage 1 driven by refbuf's sharp edge ran 2 ps (tt) to 7 ps (ss) faster than the
* other stages, which put a ramp on the taps (doc/notes/loop-first-stage-edge.md).
Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xpd0 t0 vdd vss pi_load
* the eight-stage line, t0 in, t8 out
Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss delay_line
* starving and charge-pump biases from vctrl, with the presets
Xbias vctrl vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias
* phase detector: t0 edge n+1 against the line edge of t0 edge n
Xpfd t0 t8 en clr up upb dn dnb slip vdd vss pfd
* charge pump into Cloop (inside cp); vctrl carries its 1.0 fF wire there
Xcp up upb dn dnb icp_n icp_p vctrl vdd vss cp
* one phase interpolator per tap
* PI0 takes t0, a line edge since t0 comes through Xs0, so p0 leaves in the same launch as
* p1..p7; from t8 it carried the loop's static offset into the period from p0 to p2
* (doc/attempts/period-err-mid.md)
Xpi0 t0 vbn vbp b0 b1 b2 b3 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 p0 vdd vss pi
Xpi1 t1 vbn vbp b0 b1 b2 b3 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 p1 vdd vss pi
Xpi2 t2 vbn vbp b0 b1 b2 b3 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 p2 vdd vss pi
Xpi3 t3 vbn vbp b0 b1 b2 b3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 p3 vdd vss pi
Xpi4 t4 vbn vbp b0 b1 b2 b3 d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7 p4 vdd vss pi
Xpi5 t5 vbn vbp b0 b1 b2 b3 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 p5 vdd vss pi
Xpi6 t6 vbn vbp b0 b1 b2 b3 d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7 p6 vdd vss pi
Xpi7 t7 vbn vbp b0 b1 b2 b3 d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7 p7 vdd vss pi
* t8 feeds no PI: a copy of a PI's input in its place
Xpl8 t8 vdd vss pi_load
* the pfd's fb load on t1..t7, as t8 carries it
Xtl1 t1 vdd vss tap_load
Xtl2 t2 vdd vss tap_load
Xtl3 t3 vdd vss tap_load
Xtl4 t4 vdd vss tap_load
Xtl5 t5 vdd vss tap_load
Xtl6 t6 vdd vss tap_load
Xtl7 t7 vdd vss tap_load
* fl_detect's tap input (a PI input's copy) on t2, t4, t6 and t8; the same copy on t0 and
* the odd taps, so every tap carries one
Xpd1 t1 vdd vss pi_load
Xpd3 t3 vdd vss pi_load
Xpd5 t5 vdd vss pi_load
Xpd7 t7 vdd vss pi_load
* rising edges from even taps, falling from odd taps, the output buffer and clock root
Xcomb p0 p1 p2 p3 p4 p5 p6 p7 clk_out vdd vss combiner
* calibration: replica of one stage (ck path) against the matched path (d), and the BBPD
Xrep clk_out cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd vss replica_clk
Xbbpd d ck win_e win_o bb_en q_e q_o vdd vss bbpd_win
* harmonic and stuck-lock detector: levels from rising tap edges, sampled one line stage
* after t0, its delays line stages on the line's bias and band
Xfl ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 fl_en q0 q1 q2 q3 vdd vss fl_detect
* reference / 4 for the logic
Xdiv ref rst clk_div4 vdd vss refdiv
.ends tomtapline
