* bbpd_win: the first-cut bang-bang phase detector of the calibration, two sense-amplifier flops with windows.
* The top holds this block until the calibration path of the plan (edgesel, replica,
* bbpd: one flop) is wired in; it is the block spice/bbpd.sp was before.
* A run of its block deck at tt on 2026-12-21 (benches/blocks/bbpd_win_tb.sp, then named
* bbpd_tb.sp, schematic) gave +9.9 ps for the even flop's offset, where the figures below
* say +4.0 ps; not looked into, since this block is being replaced (pending bbpd-win-offset).
*
* Ports: d ck win_e win_o en q_e q_o vdd vss (spice/README.md, "Blocks and ports").
*
* What it does (Tomtapline architecture, "Calibration"; design review, finding R2):
*   even flop: samples d on the RISING edge of ck, while win_e and en are high;
*   odd flop : samples d INVERTED on the FALLING edge of ck, while win_o and en are high.
*   q_e / q_o hold the last decision until the next passed edge.
*
* Sign convention. d = clk_out delayed through the replica's matched path, ck = clk_out
* delayed by the same path plus one replica stage (T_rep ~ T/8). At a rising edge of ck
* (a rising clk_out edge k plus T_rep), d still shows clk_out T_rep after that edge:
*   q_e = 1  <=>  d still high  <=>  S_k >= T_rep  ("long")
*   q_e = 0  <=>  d has fallen  <=>  S_k <  T_rep  ("short")
* and at a falling edge of ck, d has risen again if the low half-period is short:
*   q_o = 1  <=>  d still low   <=>  S_k >= T_rep  ("long");  q_o = 0 "short".
* So both flops give s_k = +1 for q = 1 (S_k longer than the replica), -1 for q = 0.
*
* Structure, per flop: a StrongARM latch (clocked tail, input pair, cross-coupled
* inverters, four precharge PMOS) and a NAND SR latch that holds the decision while the
* StrongARM precharges. The latch input is differential, d against its complement, and
* d and ck are conditioned alike: each splits into an inverter branch and an always-on
* transmission-gate branch (complements of about equal delay), and each branch goes
* through the same NOR2 stack: for ck the NOR2's other input is the window (NAND of win
* and en), for d it is tied to vss. So both flops fire on a NOR2 output rising through
* the same PMOS stack, the latch inputs leave the same kind of gate, and the even and odd
* paths match to first order. The d branches have 1 fin against the clock's 2, which
* delays the latch inputs by about the StrongARM's aperture (the offset trim).
*
* Power: en low forces both StrongARM clocks low (precharged, no path from vdd to vss)
* and resets both SR latches, so q_e = q_o = 0 and only leakage flows. Powered only
* during calibration (the logic raises en with cal_en).
*
* Windows: win_e must change only while ck is low and win_o only while ck is high, or the
* NOR2 opens mid-phase and the flop fires once at a wrong instant.
* OPEN POINT (second review of the plan): the logic runs at ref/4 and can't make a window
* that passes one chosen clk_out edge of each reference cycle; an analog window block
* (e.g. kit flops clocked by the taps) is needed. Until then the cal bench drives win_e /
* win_o from bench sources.
*
* Offset: the systematic input-referred timing offset, the d edge minus the ck edge (50 %
* crossings at the block's pins) at which the decision flips, from benches/blocks/bbpd_tb.sp
* (schematic, 15 ps edges through 200 ohm, 1 GHz, 1 ps vernier steps, runs of 2026-12-20):
*   tt: even +4.0 ps, odd +6.5 ps;  ss: +6.2 / +10.3 ps;  ff: +3.7 / +4.8 ps
* i.e. a flop reads "long" only when S_k exceeds T_rep by that much. The common part is
* taken up by the replica trim (the auxiliary loop); the even-odd difference moves only
* the duty cycle (Tomtapline architecture, "The idea"). Mismatch offset not yet run.
* Metastability: near the flip point the decision took up to ~240 ps (the first flipping
* cycle of the vernier); the SR latch holds the old value until one side falls, so a late
* decision is a late update of q (the LMS sees it as decision noise). Power: 3.1 uW at
* 1 GHz (tt) with both windows open every cycle; 0.6 nA leakage with en, d and ck low
* (tt, an earlier run of the same deck without rshunt, which adds ~0.7 nA a node).
*
* The offset depends on d's edge: the even flop against a RISING d decided at about
* +9 ps (between +7.1 and +10.8 ps; a prototype deck of a windowed replica, schematic tt,
* see doc/notes/cal-replica-pulse-swallow.md).
*
* OPEN: decks holding this block stopped three times on "timestep too small" with a
* 2 ps or 5 ps largest step (twice the solver named the source on en / the windows);
* with 1.5 ps they ran. Cause not found; benches/cal.py reruns such a deck at 1 ps.
*
* Sizes: ASAP7 rvt, l=21n unless said. Figures quoted are from bbpd_tb (schematic, tt).

.subckt bbpd_win d ck win_e win_o en q_e q_o vdd vss

* --- input and clock conditioning (shared) -----------------------------------------
* Matched stages: d and ck each split into an inverter branch and an always-on
* transmission-gate branch (complements with about equal delay), and every branch then
* goes through the same NOR2 stack (for d, the NOR2's second input tied to vss), so the
* latch inputs and the latch clocks leave the same kind of gate at the same time; what
* is left of the offset is the StrongARM's aperture (figures below).
Nndi  dbi d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ inverter branch of d; 1 fin: slower than the ck branch by about the latch aperture (offset trim, see header)
Npdi  dbi d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Nndi
Nndt  d vdd dti vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ always-on TG branch of d (n half); 1 fin as Nndi
Npdt  d vss dti vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ p half, 1 fin like Nndt
* dp = NOR(dbi, 0) = d (positive), dn = NOR(dti, 0) = /d: same stack as the clock NOR2s
Npp1  npp vss vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ tied-on top PMOS: copies the window PMOS of the clock NOR2
Npp2  dp dbi npp vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ as Npne2
Nnp1  dp dbi vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ as Nnne1
Nnp2  dp vss vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ tied-off, copies the window NMOS's drain load
Npn1  npn vss vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ as Npp1
Npn2  dn dti npn vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ as Npne2
Nnn1  dn dti vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ as Nnne1
Nnn2  dn vss vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ as Nnp2
* ck -> ckb (inverter, even polarity: clk_e rises as ck rises) and ckd (TG, odd polarity)
Nnci  ckb ck vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ inverter; drives one NOR2 input
Npci  ckb ck vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ as Nnci
Nnct  ck vdd ckd vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ always-on TG: ckd follows ck with about the inverter's delay
Npct  ck vss ckd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ p half of the TG
* window enables: wen_b = NAND(win_e, en), won_b = NAND(win_o, en); static, not timing
Nnwe1 wen_b win_e nwe vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ minimum: static path
Nnwe2 nwe en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Npwe1 wen_b win_e vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ minimum
Npwe2 wen_b en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ minimum
Nnwo1 won_b win_o nwo vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ minimum
Nnwo2 nwo en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Npwo1 won_b win_o vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ minimum
Npwo2 won_b en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ minimum
* latch clocks: clk_e = NOR(ckb, wen_b) = ck.win_e.en ; clk_o = NOR(ckd, won_b) = /ck.win_o.en
* static window PMOS on top, clock PMOS at the output; 4 fins each so the stack drives
* the tail and four precharge gates (~0.6 fF) with an edge near 10 ps.
Npne1 nne wen_b vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ static input on top of the stack
Npne2 clk_e ckb nne vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ clock input next to the output (timing edge)
Nnne1 clk_e ckb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ pulls clk_e down when ck falls (precharge)
Nnne2 clk_e wen_b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ holds clk_e low while the window is shut
Npno1 nno won_b vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ as Npne1
Npno2 clk_o ckd nno vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ as Npne2
Nnno1 clk_o ckd vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ as Nnne1
Nnno2 clk_o won_b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Nnne2

* --- even flop: StrongARM on clk_e, + input dp, - input dn ----------------------------
Nnte  se clk_e vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ tail: 4 fins for a fast first integration (regeneration starts in ~10 ps)
Nn1e  xpe dp se vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ input pair: 4 fins for gm and lower offset
Nn2e  xne dn se vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ input pair, matched to Nn1e
Nn3e  one ope xpe vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ cross-coupled n: one falls when dt > db
Nn4e  ope one xne vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ cross-coupled n
Np3e  one ope vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ cross-coupled p: restores the winning side to vdd
Np4e  ope one vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ cross-coupled p
Np1e  one clk_e vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ precharge out nodes; 1 fin is enough in half a 250 ps phase
Np2e  ope clk_e vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ precharge
Np5e  xpe clk_e vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ precharge inner nodes, so no memory of the last decision
Np6e  xne clk_e vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ precharge
* SR latch (NAND): set_b = one, reset_b = ope; en low forces qbe high (q_e low)
Nnse1 qe one nse vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ NAND2 qe = /(one.qbe); minimum, holds state only
Nnse2 nse qbe vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum
Npse1 qe one vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Npse2 qe qbe vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Nnre1 qbe ope nre1 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ NAND3 qbe = /(ope.qe.en); minimum
Nnre2 nre1 qe nre2 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ minimum
Nnre3 nre2 en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum; en low breaks the pull-down: qbe = 1
Npre1 qbe ope vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum
Npre2 qbe qe vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Npre3 qbe en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum; en low pulls qbe high
Nnqe  q_e qbe vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ output inverter q_e = /qbe; drives the logic input only
Npqe  q_e qbe vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Nnqe

* --- odd flop: StrongARM on clk_o, + input dn (d inverted), - input dp ---------------
Nnto  so clk_o vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ as Nnte
Nn1o  xpo dn so vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ as Nn1e, inputs swapped: samples d inverted
Nn2o  xno dp so vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ as Nn2e
Nn3o  ono opo xpo vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ as Nn3e
Nn4o  opo ono xno vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ as Nn4e
Np3o  ono opo vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ as Np3e
Np4o  opo ono vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ as Np4e
Np1o  ono clk_o vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ as Np1e
Np2o  opo clk_o vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ as Np2e
Np5o  xpo clk_o vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ as Np5e
Np6o  xno clk_o vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ as Np6e
Nnso1 qo ono nso vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Nnse1
Nnso2 nso qbo vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Nnse2
Npso1 qo ono vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Npse1
Npso2 qo qbo vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Npse2
Nnro1 qbo opo nro1 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ as Nnre1
Nnro2 nro1 qo nro2 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ as Nnre2
Nnro3 nro2 en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Nnre3
Npro1 qbo opo vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Npre1
Npro2 qbo qo vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Npre2
Npro3 qbo en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Npre3
Nnqo  q_o qbo vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Nnqe
Npqo  q_o qbo vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ as Npqe

* --- wire loads: 0.15 fF on every net this block drives -----------------------------
Cw1  dbi vss {0.15f*wire_scale*cap_scale}
Cw2  dti vss {0.15f*wire_scale*cap_scale}
Cw3  ckb vss {0.15f*wire_scale*cap_scale}
Cw4  ckd vss {0.15f*wire_scale*cap_scale}
Cw5  wen_b vss {0.15f*wire_scale*cap_scale}
Cw6  won_b vss {0.15f*wire_scale*cap_scale}
Cw7  clk_e vss {0.15f*wire_scale*cap_scale}
Cw8  clk_o vss {0.15f*wire_scale*cap_scale}
Cw9  one vss {0.15f*wire_scale*cap_scale}
Cw10 ope vss {0.15f*wire_scale*cap_scale}
Cw11 ono vss {0.15f*wire_scale*cap_scale}
Cw12 opo vss {0.15f*wire_scale*cap_scale}
Cw13 qe vss {0.15f*wire_scale*cap_scale}
Cw14 qbe vss {0.15f*wire_scale*cap_scale}
Cw15 qo vss {0.15f*wire_scale*cap_scale}
Cw16 qbo vss {0.15f*wire_scale*cap_scale}
Cw17 q_e vss {0.15f*wire_scale*cap_scale}
Cw18 q_o vss {0.15f*wire_scale*cap_scale}
Cw35 dp vss {0.15f*wire_scale*cap_scale}
Cw36 dn vss {0.15f*wire_scale*cap_scale}
Cw37 npp vss {0.15f*wire_scale*cap_scale}
Cw38 npn vss {0.15f*wire_scale*cap_scale}
Cw19 se vss {0.15f*wire_scale*cap_scale}
Cw20 so vss {0.15f*wire_scale*cap_scale}
Cw21 xpe vss {0.15f*wire_scale*cap_scale}
Cw22 xne vss {0.15f*wire_scale*cap_scale}
Cw23 xpo vss {0.15f*wire_scale*cap_scale}
Cw24 xno vss {0.15f*wire_scale*cap_scale}
Cw25 nne vss {0.15f*wire_scale*cap_scale}
Cw26 nno vss {0.15f*wire_scale*cap_scale}
Cw27 nwe vss {0.15f*wire_scale*cap_scale}
Cw28 nwo vss {0.15f*wire_scale*cap_scale}
Cw29 nse vss {0.15f*wire_scale*cap_scale}
Cw30 nso vss {0.15f*wire_scale*cap_scale}
Cw31 nre1 vss {0.15f*wire_scale*cap_scale}
Cw32 nre2 vss {0.15f*wire_scale*cap_scale}
Cw33 nro1 vss {0.15f*wire_scale*cap_scale}
Cw34 nro2 vss {0.15f*wire_scale*cap_scale}
.ends bbpd_win
