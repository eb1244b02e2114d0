# bbpd: the first cut read "long" only 20 ps late

**Failure.** The first bbpd fed the StrongARM latches with d against its complement made
by one inverter and one transmission gate, and clocked them through an inverter (or a
transmission gate) and a NOR2 window gate. `benches/blocks/bbpd_tb.sp` (vernier of d's
edge across ck's, 1 ps steps, schematic, tt, 2026-12-20) put the decision point at
+19.5 ps (even flop) and +13.5 ps (odd flop): a flop said "long" only when S_k exceeded
T_rep by that much. At 1 GHz the replica PI's span is about 80 ps over 256 codes, so
20 ps would move the replica's 50 % point by about 60 codes, most of the way out of the
middle 75 % that finding R1 asks for.

**Cause.** The clock reached the latch tail through two gates (inverter or transmission
gate, then the NOR2), the data through one, and the StrongARM decides a few ps after
its tail turns on (its aperture).

**Fix.** d goes through the same two stages as ck: an inverter branch and a transmission
gate branch, each into a NOR2 of the clock's NOR2 stack with its second input tied to
vss; the d branches' first stage has 1 fin against the clock's 2, which delays the latch
inputs by about the aperture. Offsets now (same deck): tt +4.0 / +6.5 ps (even / odd),
ss +6.2 / +10.3 ps, ff +3.7 / +4.8 ps. The common part is for the replica trim; the
even-odd part moves only the duty cycle.
