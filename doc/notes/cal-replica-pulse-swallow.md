# The replica swallows clk_out's pulses

**Failure.** The replica as planned (Tomtapline architecture, "Blocks": ck path buffer,
replica stage, pi(r), gate; d path buffer, pi at mid, gate) takes clk_out, a 4 GHz clock
with 125 ps (T/8) half-periods, through current-starved stages and phase interpolators.
Neither passes a pulse that short: ck and d stay stuck, and no BBPD decision is made.

Runs (schematic, tt, 2026-12-20, line bias at band 4, vctrl 0.285 V, where the line's
stage is 120.6 ps):
- `benches/blocks/replica_tb.sp`, run 1 (4 GHz input, 125 ps pulses, 200 ohm / 15 ps
  source): from 1.5 ns on, ck and d sit at 0.70 V, and the replica stage's output `rs` stays
  between 0.69 and 0.71 V. The buffer dl_stage (driven by a sharp CMOS edge) still passes;
  the replica stage behind it (driven by the buffer's starved edge) does not.
- Scratch runs of the same deck at 2 GHz (250 ps pulses): both
  dl_stages pass, but pi's output stays high behind two stages (ck path) while it passes
  behind one (d path); at 1.33 GHz (375 ps pulses) everything passes.
- The cal bench's chain deck (refbuf, line, eight pi, combiner, replica, bbpd; band 4,
  vctrl 0.35 V): clk_out made 15 edges in 4 ns, ck 2 and d 3, all at start-up.

**Cause.** A stage whose delay is T/8 can't pass a pulse T/8 wide: its inner node needs
about the stage delay to cross half the supply, so a pulse of that width reverses it
before the next inverter switches. pi is worse (its mixing node ramps over Delta ~ T/16
plus its insertion delay). The line itself never sees this: it carries the reference,
with T/2-wide pulses. This is structural, not a sizing problem: the replica stage must be
a copy of the line's stage, or T_rep does not track T/8.

**The replica works on wide pulses.** `replica_tb` run 2 feeds the same replica 1 GHz
(500 ps pulses) and steps r by PWL: ck - d (rising edges) is 79.3, 98.4, 119.0, 139.3,
160.0 ps at r = 0, 64, 128, 192, 255, about the line's 120.6 ps stage: two-sided, as
finding R1 asks. With bbpd's offsets (even +4.0 ps, odd +6.5 ps, `bbpd_tb`, tt), the 50 %
points would sit near r = 120 (even) and 113 (odd), 47 % and 44 % of the range (linear
between the measured codes). That is a block-level estimate with a bench source in place
of clk_out, not the `cal` bench's figure.

**Fix (proposed; it changes ports).** Select one clk_out edge per reference
cycle before the replica, and turn it into a wide pulse whose rising edge is that
clk_out edge: a flop on each path, clocked by clk_out (rising for even k, falling for odd
k; matched clocking as in bbpd), D = a window that opens for one edge. The ck path then
carries edge k, the d path edge k+1, both as rising edges of pulses about T/2 wide, which
the stages and PIs pass; every T_rep is a rising-edge delay, like the line's taps. The
window must be timed by the taps, not by the ref/4 logic: this is the analog window block
that the second review already asks for (spice/bbpd.sp, open point). Ports: replica gets
the two window inputs (or a window block gets clk_out and a k select from the logic and
drives the replica), and bbpd needs only one flop then (ck rising samples d; its sign as
now if the d path delivers the inverted pulse). Until then the `cal` bench exits non-zero
at its pulse check and prints the counts above.

**Prototype of the fix** (scratch decks, not in spice/: it changes ports;
schematic, tt, 2026-12-20). `replica_w` = this replica with its input
gates replaced by four kit flops (DFFASRHQNx1, reset by cal_en) clocked by clk_out's
rising and falling edges through a transmission gate and an inverter, each retiming a
window from a bench source, and two kit NAND2s ORing them into the ck and d paths; the
bbpd unchanged (its even flop used; q_e = 1 then reads "short", since d is the later
edge's pulse). A 4 GHz clk_out source (200 ohm, 15 ps) with its high time stepped from
105 to 145 ps over 24 reference cycles, windows alternating k = 0 and k = 1:
- every selected edge passes: 24 ck and 24 d edges for 24 cycles;
- every decision agrees with the measured margin m = d - ck at the bbpd's pins: "short"
  for m <= 7.1 ps, "long" for m >= 10.8 ps (rising d, even flop), so the flop's offset
  for this edge pair is about +9 ps;
- but the replica path has strong intersymbol interference: with k alternating, the
  ck edge of k = 0 moved 3.5 ps earlier for each 3.5 ps that the previous pulse (k = 1,
  which starts at the falling edge) moved later. Most likely the gap: the k = 1 pulse
  ends 350 to 390 ps before the k = 0 pulse starts, about the shortest pulse or gap that
  pi passed in the runs above (250 ps failed, 375 ps passed). The same with the bias-net gating taken out (8 cycles),
  so it is not the gating. A calibration that rotates k changes that gap every decision,
  so T_rep would depend on the previous k: the window block must keep the pulses short
  and the gaps long and equal (e.g. a fixed pulse width, well under T/2, at 1.2 GHz too),
  and the bench must show T_rep independent of the previous k.

**Simulation cost:** the whole cal chain (about 1,500 BSIM-CMG
devices) runs at about 27 s per simulated ns with a 2 ps step on one core, plus about
12 s for the operating point (source stepping; gmin stepping fails on these decks and
costs 35 s more unless `gminsteps=-1`). One decision per reference cycle leaves room for
about ten decisions in the bench's 5 minutes: the R1 sweep and the R2 flips need a
replay split (clk_out per code state from the chain, then replica and bbpd alone, about
400 devices) or a longer budget.
