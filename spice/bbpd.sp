* Calibration bang-bang detector
*
* ck rising samples d: q = 1 (long, S_k > T_rep) when d has not yet risen as ck rises.
* q holds the last decision; en low precharges the latch and holds q low.
*
* Figures: benches/blocks/bbpd_tb.sp by `python3 benches/blocks/run.py bbpd CORNER`,
* schematic, 2026-12-21. ck and d are 250 ps pulses once per 1 ns, 15 ps edges through
* 200 ohm; d's rising edge walks across ck's in 1 ps steps, up (run 1) and down (run 2).
* Flip: d - ck at the pins between the last cycle of one decision and the first of the
* other; both runs gave the same value at each corner.
*   corner                          tt       ss       ff
*   flip point (d - ck)             +12.6    +16.6    +8.6 ps
*   decision at the flip (+-0.5 ps) 61 / 55  80 / 83  37 / 48 ps  (short / long)
*   decision 20 / 40 ps away        36 / 36  52 / 51  27 / 27 ps
*   ck to q at the flip             94 / 125 146 / 177 76 / 79 ps (rise / fall)
*   power, 1 GHz                    3.4      3.2      3.8 uW
*   leakage, en d ck low            0.36     12.8     0.17 nA
* Decision: ck at the pin to the falling StrongARM side at half the supply. Leakage from
* the operating point with the node shunts extrapolated out. With en low and ck and d
* still pulsing, q = 0 and both latch sides sit at vdd at every corner. CPU 102 to 104 s
* a corner, on a machine shared with other runs. A 0.1 ps vernier (scratch deck with the
* same sources, tt) put the flip between +12.27 and +12.37 ps both ways: what the last
* decision leaves is below 0.1 ps.
* A positive flip point means a decision reads long only when S_k exceeds T_rep by that
* much: it is common to every k, so the replica code takes it up.
* Mismatch: benches/blocks/bbpd_mc_tb.sp by `python3 benches/blocks/run.py bbpd_mc tt`,
* schematic, 2026-12-21: run 1's vernier with delvtrand on every own device (sigma
* 1.2 mV.um / sqrt(nfin x 70.5 nm x L)), seeds 1 to 10 (ngspice setseed). Flip point
* +9.6 to +14.6 ps, mean +11.7 ps, sigma 1.5 ps (1 ps steps, so each value is +-0.5 ps).
* Not run at ss and ff. CPU 461 s.
* Failed on the way and fixed: the latch stalled half-way when d rose during a decision
* (doc/notes/bbpd-latch-stall.md); the flip point moved 0.4 ps with the last decision
* (doc/notes/bbpd-decision-memory.md).
* Scratch copies of run 1 with 0.83 and 1.43 ns periods and T/4 pulses (tt): flip point
* +12.6 ps at both, decision at the flip 62 / 54 and 59 / 55 ps, power 4.1 and 2.4 uW.
* Not run: edges slower than 15 ps, other periods at ss and ff, the wire-load study, and
* the block behind the replica and edgesel (the top and bench cal still hold the
* two-flop block's ports).
*
* Sizes: ASAP7 rvt, l=21n unless said.

.subckt bbpd d ck en q vdd vss

* enable
Nnen  enb en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ static control, minimum
Npen  enb en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ as Nnen

* latch clock: clk = NOR(ckb, enb) = ck.en
* Static enable PMOS on top, clock PMOS at the output; 4 fins each so the stack drives the
* tail and four precharge gates with an edge near 10 ps.
Nnci  ckb ck vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ drives one NOR2 input (4p + 2n fins)
Npci  ckb ck vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ as Nnci
Npc1  nc enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ static input on top of the stack
Npc2  clk ckb nc vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ clock input next to the output (timing edge)
Nnc1  clk ckb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ pulls clk down when ck falls (precharge)
Nnc2  clk enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ holds clk low while en is low

* latch inputs: dp = NOR(/d, enb) = d, dn = NOR(d through a TG, enb) = /d
* Both leave the clock's NOR2 stack, so inputs and clock see the same kind of gate.
Nndi  dbi d vss vss nmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n      $ 1 fin, 2x L against the clock's 2 fins: the inputs lag toward the latch's aperture (flip +15.6 ps at l=21n, +12.6 at 42n, tt)
Npdi  dbi d vdd vdd pmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n      $ as Nndi
Nndt  d vdd dti vss nmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n      $ always-on TG, about the inverter's delay; sized as Nndi
Npdt  d vss dti vdd pmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n      $ as Nndt
Npp1  npp enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ copies Npc1
Npp2  dp dbi npp vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ copies Npc2
Nnp1  dp dbi vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ copies Nnc1
Nnp2  dp enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ copies Nnc2; en low holds dp low
Npn1  npn enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ as Npp1
Npn2  dn dti npn vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ as Npp2
Nnn1  dn dti vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ as Nnp1
Nnn2  dn enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ as Nnp2

* StrongARM: + input dn, - input dp; on falls when d is still low
Nnt   sa clk vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n      $ tail: 4 fins for a fast first integration
Nn1   xp dn sa vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ input pair: 4 fins for gm and lower offset
Nn2   xn dp sa vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n        $ matched to Nn1
Nn3   on op xp vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ cross-coupled n
Nn4   op on xn vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ cross-coupled n
Nnsh  xp en xn vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n        $ bridge: the low side keeps a path to vss when d moves after the decision; 1 fin, a quarter of the pair
Np3   on op vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ cross-coupled p: restores the winning side
Np4   op on vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ cross-coupled p
Np1   on clk vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ precharge; 1 fin is enough in ck's low phase (3T/4)
Np2   op clk vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ precharge
Np5   xp clk vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ precharge inner nodes: no memory of the last decision
Np6   xn clk vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ precharge

* hold latch: sn = /on, sp = /op; qb = NOR(sn, qx), qx = NOR(sp, qb, enb), q = /qb
* The inverters give on and op the same load whatever q holds: with the NAND latch on
* them the flip point moved 0.4 ps with the last decision.
Nnsn  sn on vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum, equal on both sides
Npsn  sn on vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Nnsn
Nnsp  sp op vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Nnsn
Npsp  sp op vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ as Nnsn
Nnb1  qb sn vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum, holds state only
Nnb2  qb qx vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Npb1  nb1 qx vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum
Npb2  qb sn nb1 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Nnx1  qx sp vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Nnx2  qx qb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Nnx3  qx enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum; en low: qx low, qb high, q low
Npx1  nx1 enb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n     $ minimum
Npx2  nx2 qb nx1 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ minimum
Npx3  qx sp nx2 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n       $ minimum
Nnq   q qb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n        $ drives one logic input
Npq   q qb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n        $ as Nnq

* wire loads
Cw1  enb vss {0.15f*wire_scale*cap_scale}
Cw2  ckb vss {0.15f*wire_scale*cap_scale}
Cw3  nc  vss {0.15f*wire_scale*cap_scale}
Cw4  clk vss {0.15f*wire_scale*cap_scale}
Cw5  dbi vss {0.15f*wire_scale*cap_scale}
Cw6  dti vss {0.15f*wire_scale*cap_scale}
Cw7  npp vss {0.15f*wire_scale*cap_scale}
Cw8  npn vss {0.15f*wire_scale*cap_scale}
Cw9  dp  vss {0.15f*wire_scale*cap_scale}
Cw10 dn  vss {0.15f*wire_scale*cap_scale}
Cw11 sa  vss {0.15f*wire_scale*cap_scale}
Cw12 xp  vss {0.15f*wire_scale*cap_scale}
Cw13 xn  vss {0.15f*wire_scale*cap_scale}
Cw14 on  vss {0.15f*wire_scale*cap_scale}
Cw15 op  vss {0.15f*wire_scale*cap_scale}
Cw16 sn  vss {0.15f*wire_scale*cap_scale}
Cw17 sp  vss {0.15f*wire_scale*cap_scale}
Cw18 qb  vss {0.15f*wire_scale*cap_scale}
Cw19 qx  vss {0.15f*wire_scale*cap_scale}
Cw20 nb1 vss {0.15f*wire_scale*cap_scale}
Cw21 nx1 vss {0.15f*wire_scale*cap_scale}
Cw22 nx2 vss {0.15f*wire_scale*cap_scale}
Cw23 q   vss {0.15f*wire_scale*cap_scale}
.ends bbpd
