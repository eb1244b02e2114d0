* replica_clk: the first-cut replica of the calibration, taking clk_out itself (parent file;
* .include'd by benches after $SIGNOFF_NETLIST, never a cell itself). The top holds this
* block until the calibration path of the plan (edgesel, replica on ea and eb, bbpd) is
* wired in; it is the block spice/replica.sp was before.
*
* Ports: in cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd vss
* (spice/README.md, "Blocks and ports"). in is clk_out; ck and d go to bbpd.
*
* Paths (Tomtapline architecture, "Blocks"; design review, finding R1):
*   ck: in -> input gate -> buffer dl_stage -> replica dl_stage -> pi(r7..r0) -> output gate -> ck
*   d : in -> input gate -> buffer dl_stage ------------------------> pi(128)   -> output gate -> d
* so  ck - d = one stage (T/8) + PI(r) - PI(128): the replica code trims T_rep both
* ways about T/8, by +-Delta/2 (Delta ~ T/16, the PI's span), and every insertion delay
* the ck path holds (buffer, PI, gates) the d path holds too.
*
* Matching: the buffer stage in each path is a dl_stage on the same vbn/vbp and band
* code, so the replica stage's input edge has the line's slope, and each PI input sees a
* dl_stage's edge in both paths. Every dl_stage output here drives what a line stage
* drives: one dl_stage input, one PI input and its 1.0 fF tap wire (inside dl_stage):
* missing loads are dummies (Xdd*, a dl_stage with its output left on its own wire;
* Nndp*/Npdp*, an inverter of the PI's input size). Both gates are the same NAND2-INV.
* The replica runs on clk_out (x4 of the reference), whose T/8-wide pulses its stages
* and PIs can't pass: see STATUS below.
*
* Power-down: cal_en low (1) holds both input gates' outputs low, so nothing switches;
* (2) cuts the replica's own bias nets off the line's: vbn_r, vbp_r follow vbn, vbp
* through transmission gates while cal_en is high and are pulled to vss / vdd while it
* is low, which turns off every starving device and the PIs' code DACs. Supply current
* at the operating point (schematic, tt, band 4, vctrl 0.285 V, an op deck of replica and
* bias): 109 uA with cal_en high (the two PIs' DACs), 0.24 uA with it low (109 uA before
* this gating). (3) Both output gates hold ck and d low (bbpd's en goes low with
* cal_en). Not gated at the supply. The bias lines carry no DC current, so the gates
* pass vbn and vbp exactly; 2 fF on each local net holds it against the stages' kicks.
* When cal_en rises, vbn_r and vbp_r charge from the line's bias nets (a one-time dip
* there, before any decision is taken).
*
* STATUS (first cut, 2026-12-20): FAILS at clk_out's rate. Neither the replica stage nor
* pi passes a T/8-wide pulse: with clk_out (4 GHz, 125 ps pulses) at `in`, ck and d stay
* stuck (benches/blocks/replica_tb.sp, run 1, schematic, tt). On 500 ps pulses (1 GHz,
* run 2 of the same deck; line bias band 4, vctrl 0.285 V, line stage 120.6 ps) ck - d
* (rising) is 79.3 / 98.4 / 119.0 / 139.3 / 160.0 ps at r = 0 / 64 / 128 / 192 / 255:
* two-sided about T/8 as finding R1 asks. The fix needs one clk_out edge per reference
* cycle selected and widened before this file's paths (a window block; new ports):
* doc/notes/cal-replica-pulse-swallow.md.
*
* PI mid code 128 = c7 high, c6..c0 low, from a tie-high / tie-low pair (no supply
* net on a gate directly).
*
* Sizes: ASAP7 rvt, l=21n; gates sized as plain logic driving one stage input (about
* one inverter nfin=2/2) or one bbpd input (an inverter and a transmission gate of one
* fin each).

.subckt replica_clk in cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd vss

* --- input gates: a = NAND2(in, cal_en), then an inverter into the buffer stage -------
* in (clk_out) sees two NAND2 inputs of 2 fins: about 0.3 fF on top of its 20 fF.
Nnia1 ac in nac vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ ck-path NAND2: clock input next to the output (faster edge)
Nnia2 nac cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ static enable at the bottom
Npia1 ac in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ 2 fins: drives one inverter of 2/2
Npia2 ac cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ holds ac high while cal_en is low
Nnib ic ac vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ inverter into the buffer dl_stage; 2 fins: sharp edge into a starved stage
Npib ic ac vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ as Nnib
Nnja1 ad in nad vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ d-path NAND2, a copy of the ck-path one
Nnja2 nad cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ copy
Npja1 ad in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ copy
Npja2 ad cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ copy
Nnjb id ad vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ copy
Npjb id ad vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ copy

* --- local bias nets, gated by cal_en -------------------------------------------------
Nncb caleb cal_en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ cal_en inverter: static control, minimum
Npcb caleb cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ as Nncb
Nntn vbn cal_en vbn_r vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ TG vbn -> vbn_r (n half): passes the ~0.47 V level
Nptn vbn caleb vbn_r vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ TG (p half): keeps the on-resistance low at mid-rail
Nnpd vbn_r caleb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n    $ off: vbn_r to vss, every starving nmos and the PI DACs off
Nntp vbp cal_en vbp_r vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ TG vbp -> vbp_r (n half)
Nptp vbp caleb vbp_r vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n    $ TG (p half)
Nppu vbp_r cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ off: vbp_r to vdd, every starving pmos off
Cdbn vbn_r vss {2f*cap_scale}                     $ local hold for the stages' kicks (the main decap is in bias)
Cdbp vbp_r vdd {2f*cap_scale}                     $ as Cdbn

* --- ck path: buffer stage, replica stage, pi(r) ------------------------------------
Xbc ic bc vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage                 $ buffer stage: gives the replica stage a line-like input edge
Xrs bc rs vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage                 $ the replica stage (T_rep ~ T/8)
Xpc rs vbn_r vbp_r b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 pc vdd vss pi           $ replica trim, code r
* dummy loads so that bc and rs each see a dl_stage input and a PI input, as a line tap
Nndpc xbc bc vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ PI-input dummy on bc (the PI's input is one 2/2 inverter)
Npdpc xbc bc vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n      $ as Nndpc
Xddr rs xrs vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage               $ next-stage dummy on rs

* --- d path: matched buffer stage, pi at mid code -----------------------------------
Xbd id bd vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage                 $ matched buffer stage
Xpd bd vbn_r vbp_r b0 b1 b2 b3 tlo tlo tlo tlo tlo tlo tlo thi pd vdd vss pi   $ dummy PI at code 128 (c7 = 1)
Xddb bd xbd vbn_r vbp_r b0 b1 b2 b3 vdd vss dl_stage               $ next-stage dummy on bd (bc drives Xrs)

* --- tie cells for code 128 ---------------------------------------------------------
Nntd ttl ttl vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ diode: ttl sits at vss, gate of the tie-high
Npth thi ttl vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ tie-high: thi = vdd through a channel
Nntl tlo thi vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n      $ tie-low: tlo = vss through a channel

* --- output gates: NAND2(pi out, cal_en) -> inverter -> ck / d -----------------------
Nnoc1 oc pc noc vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ ck gate NAND2, PI output at the output side
Nnoc2 noc cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ static enable at the bottom
Npoc1 oc pc vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ 2 fins: drives one 2/2 inverter
Npoc2 oc cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ holds oc high (ck low) while cal_en is low
Nnoi ck oc vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ drives bbpd's ck (inverter + TG of 2 fins, ~0.4 fF)
Npoi ck oc vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n        $ as Nnoi
Nnod1 od pd nod vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ d gate, a copy of the ck gate
Nnod2 nod cal_en vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ copy
Npod1 od pd vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n       $ copy
Npod2 od cal_en vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ copy
Nndi d od vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n         $ drives bbpd's d (inverter + TG of 1 fin)
Npdi d od vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n         $ as Nndi

* --- wire loads: 0.15 fF on every net this file drives (the stages' and PIs' outputs
* carry their own tap / p-wire loads inside dl_stage and pi) -------------------------
Cwac  ac   vss {0.15f*wire_scale*cap_scale}
Cwnac nac  vss {0.15f*wire_scale*cap_scale}
Cwic  ic   vss {0.15f*wire_scale*cap_scale}
Cwad  ad   vss {0.15f*wire_scale*cap_scale}
Cwnad nad  vss {0.15f*wire_scale*cap_scale}
Cwid  id   vss {0.15f*wire_scale*cap_scale}
Cwxbc xbc  vss {0.15f*wire_scale*cap_scale}
Cwttl ttl  vss {0.15f*wire_scale*cap_scale}
Cwthi thi  vss {0.15f*wire_scale*cap_scale}
Cwtlo tlo  vss {0.15f*wire_scale*cap_scale}
Cwoc  oc   vss {0.15f*wire_scale*cap_scale}
Cwnoc noc  vss {0.15f*wire_scale*cap_scale}
Cwck  ck   vss {0.15f*wire_scale*cap_scale}
Cwod  od   vss {0.15f*wire_scale*cap_scale}
Cwnod nod  vss {0.15f*wire_scale*cap_scale}
Cwd   d    vss {0.15f*wire_scale*cap_scale}
Cwcb  caleb vss {0.15f*wire_scale*cap_scale}
Cwbn  vbn_r vss {0.15f*wire_scale*cap_scale}
Cwbp  vbp_r vss {0.15f*wire_scale*cap_scale}
.ends replica_clk
