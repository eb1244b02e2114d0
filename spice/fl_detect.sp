* fl_detect: false-lock detector, kit flops sampling the even taps (Tomtapline).
*
* Ports: ref t2 t4 t6 t8 en q0 q1 q2 q3 vdd vss
*   ref      free-running reference from refbuf (matched to the line input t0 within
*            0.5 ps, refbuf's header), rising edges used
*   t2..t8   line taps; in true lock tap t(2m) rises m*T/4 after the t0 edge that
*            launched it
*   en       low holds the four flops reset (code 0000)
*   q0..q3   samples of t2, t4, t6, t8 (q0 = t2 ... q3 = t8), updated every ref cycle
*
* The taps are sampled by ref delayed by S (a 14-inverter chain, 110 ps at tt, fl_detect
* bench deck, schematic). With a 50 % duty reference, tap t(2m) reads 1
* when (S - m*D/4) mod T lies in [0, T/2), D being the line delay. In true lock the
* tap edges sit at 0, T/4, T/2 and 3T/4 after the ref edge, so S is put near T/8 of a
* 1 GHz reference: clear of the edge at 0 by S (less the hold time) and of the one at
* T/4 by T/4 - S (less the setup time): 98 ps at 1.2 GHz, tt.
*
* Decode (q3 q2 q1 q0 = t8 t6 t4 t2), worked out from that law (a calculation, not a
* simulation) over S/T from 0.06 to 0.22 (0.7 to
* 1.2 GHz over the corners) and line delay D/T from 0 to 3.2; the loop only settles at
* D = T (true) or D = k T (harmonic, k = 2, 3) or stays at a rail (stuck). Ranges of D/T:
*   1100            true lock            (0.75 .. 1.22; also 2.69 .. 2.88 for S/T > 0.17,
*                                         passed through, never settled at)
*   1010            harmonic, settled at D = 2T (1.56 .. 2.21)
*   0010 0101 1101  harmonic             (1.42 .. 1.72, 2.06 .. 2.29; 2.25 .. 2.66; 2.56 .. 2.96)
*   1001            harmonic, settled at D = 3T (2.75 .. 3.2); transiently also 0.67 .. 0.88
*   0000 0001 0011 0111 1111
*                   stuck: line <= 0.5 T (0.0 .. 0.72), or no edge (taps all low 0000,
*                   all high 1111); 0000 is also the code while en is low
*   1000            line short, not settled (0.57 .. 0.96): slow the line (as stuck)
*   0100 0110       line long, not settled (1.06 .. 1.62, or harmonic 2.08 .. 2.71):
*                   speed the line up (as harmonic)
* The ranges are the union over S/T; at one S/T the 1100 window is narrower: at tt,
* 1 GHz (S/T = 0.11) about 0.81 .. 1.11 (t8's edge reaches the sample at D = T + S).
* So the code says whether the line is right (1100), too fast (stuck side) or too slow
* (harmonic side); the logic reads it after the lock detector has seen the PFD settle.
* Measured (fl_detect bench deck, tt, schematic; taps from sources through 200 ohm):
*   D/T 1.0 at 0.7/1.0/1.2 GHz: 1100; 0.9: 1100; 1.1: 0100; 2.0 at 0.7/1.0/1.2 GHz: 1010;
*   1.5: 0010; 3.0: 1001; 0.5: 0000; 0.3 (1.2 GHz): 0001; no edge: 0000 / 1111;
*   en low: 0000.
* The taps are asynchronous to the sampling clock while the line is unlocked: the logic
* must pass q0..q3 through its own synchroniser flops.
*
* Kit cells: DFFASRHQNx1, INVx1, INVx2 (_ASAP7_75t_R).
* Power at tt, 1 GHz: 19 uW (fl_detect bench deck, true lock; budget 0.2 mW).

.subckt fl_detect ref t2 t4 t6 t8 en q0 q1 q2 q3 vdd vss

* --- sampling clock: ref delayed by S (about 8 ps a stage at tt, FO1 plus wire) ------
Xd1  vss vdd ref d1  INVx1_ASAP7_75t_R
Xd2  vss vdd d1  d2  INVx1_ASAP7_75t_R
Xd3  vss vdd d2  d3  INVx1_ASAP7_75t_R
Xd4  vss vdd d3  d4  INVx1_ASAP7_75t_R
Xd5  vss vdd d4  d5  INVx1_ASAP7_75t_R
Xd6  vss vdd d5  d6  INVx1_ASAP7_75t_R
Xd7  vss vdd d6  d7  INVx1_ASAP7_75t_R
Xd8  vss vdd d7  d8  INVx1_ASAP7_75t_R
Xd9  vss vdd d8  d9  INVx1_ASAP7_75t_R
Xd10 vss vdd d9  d10 INVx1_ASAP7_75t_R
Xd11 vss vdd d10 d11 INVx1_ASAP7_75t_R
Xd12 vss vdd d11 d12 INVx1_ASAP7_75t_R
Xd13 vss vdd d12 d13 INVx1_ASAP7_75t_R
Xd14 vss vdd d13 ck  INVx2_ASAP7_75t_R    $ x2: drives the four flop clocks

* --- samplers: D = tap, reset while en is low -------------------------------------------
Xf0 vss vdd ck t2 en vdd qn0 DFFASRHQNx1_ASAP7_75t_R
Xf1 vss vdd ck t4 en vdd qn1 DFFASRHQNx1_ASAP7_75t_R
Xf2 vss vdd ck t6 en vdd qn2 DFFASRHQNx1_ASAP7_75t_R
Xf3 vss vdd ck t8 en vdd qn3 DFFASRHQNx1_ASAP7_75t_R
Xo0 vss vdd qn0 q0 INVx1_ASAP7_75t_R
Xo1 vss vdd qn1 q1 INVx1_ASAP7_75t_R
Xo2 vss vdd qn2 q2 INVx1_ASAP7_75t_R
Xo3 vss vdd qn3 q3 INVx1_ASAP7_75t_R

* --- wire loads of the nets driven here ---------------------------------------------------
Cw1  d1  vss {0.15f*wire_scale*cap_scale}
Cw2  d2  vss {0.15f*wire_scale*cap_scale}
Cw3  d3  vss {0.15f*wire_scale*cap_scale}
Cw4  d4  vss {0.15f*wire_scale*cap_scale}
Cw5  d5  vss {0.15f*wire_scale*cap_scale}
Cw6  d6  vss {0.15f*wire_scale*cap_scale}
Cw7  d7  vss {0.15f*wire_scale*cap_scale}
Cw8  d8  vss {0.15f*wire_scale*cap_scale}
Cw9  d9  vss {0.15f*wire_scale*cap_scale}
Cw10 d10 vss {0.15f*wire_scale*cap_scale}
Cw11 d11 vss {0.15f*wire_scale*cap_scale}
Cw12 d12 vss {0.15f*wire_scale*cap_scale}
Cw13 d13 vss {0.15f*wire_scale*cap_scale}
Cw14 ck  vss {0.15f*wire_scale*cap_scale}
Cw15 qn0 vss {0.15f*wire_scale*cap_scale}
Cw16 qn1 vss {0.15f*wire_scale*cap_scale}
Cw17 qn2 vss {0.15f*wire_scale*cap_scale}
Cw18 qn3 vss {0.15f*wire_scale*cap_scale}
Cw19 q0  vss {0.15f*wire_scale*cap_scale}
Cw20 q1  vss {0.15f*wire_scale*cap_scale}
Cw21 q2  vss {0.15f*wire_scale*cap_scale}
Cw22 q3  vss {0.15f*wire_scale*cap_scale}

.ends fl_detect
