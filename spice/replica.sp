* Calibration replica
*
* Parent file, .include'd by benches after $SIGNOFF_NETLIST, never a cell.
*
* ck: ea -> gate (stretcher) -> buffer stage -> replica stage (+ coarse bank) -> pi(r) -> gate -> ck
* d : eb -> gate (stretcher) -> buffer stage (+ coarse dummy, rc = 2) -----> pi(128) -> gate -> d
* so T_rep = (ck - ea) - (d - eb) = one stage + (rc - 2) coarse steps + PI(r) - PI(128).
*
* Every stage output here carries a line tap's load: the next stage's input, a PI input,
* tap_load and pi_load (missing parts as dummies). Both paths have the same input gate
* (a pulse stretcher, see below) and the same NAND2-INV output gate. cal_en low holds
* both input gates low, pulls the local bias nets vbn_r and vbp_r to the rails (every
* starving device and both PI DACs off) and holds ck and d low. The stretchers' outputs
* sce and sde then float, so NOR(ea, sce) may draw a crossing current: the power-down
* current of this cut was not run.
*
* Coarse step: a switched load on the replica stage's output, binary (rc0 one unit, rc1
* two), with a copy of the bank on the d path's buffer output held at rc = 2. The stage
* drives it from the line's starving current, so a step (C V / I) is a fixed share of
* T/8 in a band at every corner, vctrl and temperature, as the band bank's steps are.
* A second PI spans only Delta, two steps of 128 codes: three steps would take two more
* PIs in the ck path and two dummies in the d path, each adding its insertion delay's
* mismatch to sigma_rep. The share falls in higher bands, where the stage's own load is
* larger (the bank does not scale with the band code).
*
* STATUS (first cut): the reach above the start is short of 4 sigma_rep plus the offset
* at every corner (doc/notes/replica-reach.md), and the coarse step is not 128 codes of r
* outside tt (doc/notes/replica-coarse-step-band.md).
* Run: python3 benches/blocks/run.py replica CORNER, schematic, 2026-12-21 20:25 UTC,
* uncommitted tree; ea, eb 250 ps pulses at 1 GHz through 200 ohm, eb 125 ps after ea;
* a kit INVx1 on ck and d in place of the bbpd. T_rep in ps at r = 0 / 64 / 128 / 192 / 255:
*   tt, band 4, vctrl 0.3793 V, line stage 125.6 ps
*     rc 0:  32.9  48.7  64.4  80.3  96.6      rc 2:  93.3 109.2 124.6 140.4 156.5
*     rc 1:  64.9  80.9  96.4 112.2 128.4      rc 3: 123.0 139.0 154.6 170.5 186.8
*   ss, band 2, vctrl 0.4285 V, line stage 125.5 ps
*     rc 0:  18.5  32.4  46.8  61.9  78.1      rc 2:  97.6 111.4 125.4 140.2 155.9
*     rc 1:  60.2  74.4  88.5 103.4 119.3      rc 3: 136.3 149.0 163.4 178.5 194.5
*   ff, band 10, vctrl 0.4098 V, line stage 124.9 ps
*     rc 0:  51.0  68.3  85.2 102.3 119.7      rc 2:  87.6 105.3 122.3 139.6 157.0
*     rc 1:  70.4  88.0 104.9 122.0 139.5      rc 3: 105.6 123.6 140.8 158.2 175.9
* r's span 63.3 / 58.3 / 69.5 ps at rc = 2 (tt / ss / ff); coarse steps in codes of r
* 129 114 121 (tt), 182 161 166 (ss), 73 64 68 (ff); offset at the start (rc 2, r 128)
* against the line's stage -1.0 / -0.1 / -2.5 ps. Reach from the start: below 91.7 /
* 106.9 / 71.3 ps (9.1 / 10.7 / 7.1 % of T), above 62.2 / 69.1 / 53.5 ps (6.2 / 6.9 /
* 5.4 % of T). Mismatch (tt, ten seeds, doc/replica-mismatch.md): sigma_rep 22.7 ps, mean
* offset -23.2 ps, so the trim must reach about 114 ps above the start.

.subckt replica ea eb cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 rc0 rc1 ck d vdd vss

* input gates
* ic = NOR(NOR(ea, sce), caleb): ea's rising edge passes through two gates, and sce, ea
* through two line stages, holds ic high about T/4 longer. A T/4 pulse from edgesel
* shrank below a full swing on the loaded replica stage at ss, and ck stuck.
* The stretcher's stages are line stages because a slower stage swallows the pulse.
Xsc1 ea sc1 vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage          $ stretcher: two line stages, T/4 (tracks T)
Xsc2 sc1 sce vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage         $ as Xsc1
Nnia1 ac ea vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ NOR2: ea's NMOS times the edge
Nnia2 ac sce vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ the stretched tail
Npia1 pa sce vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n     $ series pair at twice the NMOS fins
Npia2 ac ea pa vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n       $ as Npia1
Nnib1 ic ac vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ NOR2 with the enable: 2 fins, a sharp edge into a starved stage
Nnib2 ic caleb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ holds ic low while cal_en is low
Npib1 pb caleb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ static enable at the rail
Npib2 ic ac pb vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n       $ timed input next to the output
Xsd1 eb sd1 vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage          $ d path: a copy of the ck path's gate
Xsd2 sd1 sde vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage         $ copy
Nnja1 ad eb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ copy
Nnja2 ad sde vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n     $ copy
Npja1 pc1 sde vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n    $ copy
Npja2 ad eb pc1 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n      $ copy
Nnjb1 id ad vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ copy
Nnjb2 id caleb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ copy
Npjb1 pd1 caleb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ copy
Npjb2 id ad pd1 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n      $ copy

* local bias nets
* The bias lines carry no DC current, so the gates pass vbn and vbp exactly; when cal_en
* rises, vbn_r and vbp_r charge from the line's nets once, before any decision.
Nncb caleb cal_en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ static control, minimum
Npcb caleb cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ as Nncb
Nntn vbn cal_en vbn_r vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ TG n half: passes the ~0.45 V level
Nptn vbn caleb vbn_r vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ TG p half: low on-resistance at mid-rail
Nnpd vbn_r caleb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ off: every starving NMOS and the PI DACs off
Nntp vbp cal_en vbp_r vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ TG n half
Nptp vbp caleb vbp_r vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ TG p half
Nppu vbp_r cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ off: every starving PMOS off
Cdbn vbn_r vss {2f*cap_scale}      $ local hold against the stages' kicks
Cdbp vbp_r vdd {2f*cap_scale}      $ as Cdbn

* ck path
Xbc ic bc vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage              $ buffer: a line-like edge into the replica stage
Xrs bc rs vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage              $ the replica stage, T/8
Xpc rs vbn_r vbp_r b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 pc vdd vss pi   $ fine trim, code r
Xbcp bc vdd vss pi_load           $ bc as a tap: PI input
Xbct bc vdd vss tap_load          $ the pfd input copy
Xbcf bc vdd vss pi_load           $ the fl_detect input copy
Xddr rs xrs vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage            $ rs as a tap: next stage
Xrst rs vdd vss tap_load
Xrsf rs vdd vss pi_load

* coarse bank on rs
Nrc0n rcb0 rc0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static, smallest
Nrc0p rcb0 rc0 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nrc1n rcb1 rc1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nrc1p rcb1 rc1 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nsc0 rs rc0  kc0 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ TG as the band bank's, 4 fins for the unit: switch RC well under the step
Ntc0 rs rcb0 kc0 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nhc0 kc0 rcb0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ keeper, smallest
Ckc0 kc0 vss {1.6f*cap_scale}    $ one unit: 128 codes of r at tt, band 4 (replica_tb)
Nsc1 rs rc1  kc1 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ two units, twice the switch
Ntc1 rs rcb1 kc1 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ as Nsc1, the unit's transmission gate
Nhc1 kc1 rcb1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckc1 kc1 vss {3.2f*cap_scale}    $ two units

* d path
Xbd id bd vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage              $ matched buffer
Xpd bd vbn_r vbp_r b0 b1 b2 b3 tlo tlo tlo tlo tlo tlo tlo thi pd vdd vss pi   $ dummy PI at code 128
Xddb bd xbd vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage            $ bd as a tap: next stage
Xbdt bd vdd vss tap_load
Xbdf bd vdd vss pi_load

* coarse dummy on bd, held at rc = 2
Nsd0 bd tlo kd0 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ copy of the rc0 unit, off
Ntd0 bd thi kd0 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nhd0 kd0 thi vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ckd0 kd0 vss {1.6f*cap_scale}
Nsd1 bd thi kd1 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n   $ copy of the rc1 unit, on
Ntd1 bd tlo kd1 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ as Nsd1
Nhd1 kd1 tlo vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckd1 kd1 vss {3.2f*cap_scale}

* ties for the fixed codes
Nntd ttl ttl vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ diode: ttl at vss, gate of the tie-high
Npth thi ttl vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ tie-high, no supply net on a gate
Nntl tlo thi vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ tie-low

* output gates
Nnoc1 oc pc noc vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ NAND2, PI output next to the output
Nnoc2 noc cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ static enable at the bottom
Npoc1 oc pc vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ 2 fins: drives one 2/2 inverter
Npoc2 oc cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ holds ck low while cal_en is low
Nnoi ck oc vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ drives one bbpd input
Npoi ck oc vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ as Nnoi
Nnod1 od pd nod vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ d path: a copy of the ck gate
Nnod2 nod cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ copy
Npod1 od pd vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ copy
Npod2 od cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ copy
Nndi d od vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n         $ copy
Npdi d od vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n         $ copy

* wire loads
* The stages' and PIs' outputs carry their own inside dl_stage and pi.
Cwpa  pa    vss {0.15f*wire_scale*cap_scale}
Cwpb  pb    vss {0.15f*wire_scale*cap_scale}
Cwpc1 pc1   vss {0.15f*wire_scale*cap_scale}
Cwpd1 pd1   vss {0.15f*wire_scale*cap_scale}
Cwac  ac    vss {0.15f*wire_scale*cap_scale}
Cwic  ic    vss {0.15f*wire_scale*cap_scale}
Cwad  ad    vss {0.15f*wire_scale*cap_scale}
Cwid  id    vss {0.15f*wire_scale*cap_scale}
Cwrc0 rcb0  vss {0.15f*wire_scale*cap_scale}
Cwrc1 rcb1  vss {0.15f*wire_scale*cap_scale}
Cwkc0 kc0   vss {0.15f*wire_scale*cap_scale}
Cwkc1 kc1   vss {0.15f*wire_scale*cap_scale}
Cwkd0 kd0   vss {0.15f*wire_scale*cap_scale}
Cwkd1 kd1   vss {0.15f*wire_scale*cap_scale}
Cwttl ttl   vss {0.15f*wire_scale*cap_scale}
Cwthi thi   vss {0.15f*wire_scale*cap_scale}
Cwtlo tlo   vss {0.15f*wire_scale*cap_scale}
Cwoc  oc    vss {0.15f*wire_scale*cap_scale}
Cwnoc noc   vss {0.15f*wire_scale*cap_scale}
Cwck  ck    vss {0.15f*wire_scale*cap_scale}
Cwod  od    vss {0.15f*wire_scale*cap_scale}
Cwnod nod   vss {0.15f*wire_scale*cap_scale}
Cwd   d     vss {0.15f*wire_scale*cap_scale}
Cwcb  caleb vss {0.15f*wire_scale*cap_scale}
Cwbn  vbn_r vss {0.15f*wire_scale*cap_scale}
Cwbp  vbp_r vss {0.15f*wire_scale*cap_scale}
.ends replica
