# Replica: a T/4 pulse dies on the loaded replica stage at ss

**Failure.** In the first cut, ea and eb entered the paths through a plain NAND2 and
inverter, so the stages carried edgesel's T/4 pulses (250 ps at 1 GHz). The sweep of
`benches/blocks/replica_tb.sp` at ss (0.665 V, 125 C, band 2, vctrl 0.4285 V, schematic,
run of 2026-12-21 19:27) lost ck from the state rc = 2, r = 255 on: no rising ck edge in
any later state. A scratch deck of the same circuit with r = 255 and rc = 2 held (ss,
5.5 ns) showed the pulse narrowing along the ck path: 246 ps at the input gate's output,
238 ps after the buffer stage, 175 ps after the replica stage, whose output reached only
0.489 V of 0.665 V, and 75 ps after the PI, after which ck stopped. The d path's buffer
output, which carries the coarse dummy, reached 0.499 V. At tt the same effect showed at
rc = 3, r = 255 (T_rep 211.6 ps, where the trend of the lower codes gave about 183 ps).

**Cause.** The coarse bank's load (3.2 fF at rc = 2, 4.8 fF at rc = 3) slows the replica
stage's rising output: 201 ps from its input against 138 ps for the falling edge at ss.
The pulse narrows by that difference, and what is left is shorter than the PI needs to
turn its mixing node around (`cal-replica-pulse-swallow.md`: a PI behind two stages
dropped 250 ps pulses).

**Fix.** The input gate stretches the pulse and leaves its rising edge alone:
ic = NOR(NOR(ea, sce), caleb), where sce is ea through two line stages on the local bias
and the line's band, so ic stays high about T/4 longer than ea. The d path has the same
gate. The rising edge still passes two gates only, and the stretcher's own mismatch moves
only the falling edge. A first try with one stage at band 15 did nothing at ss: that
stage's delay (about 2.7 times the line's) is longer than the pulse, so it swallowed it.
Result (scratch deck, ss, r = 255, rc = 3 held, 4.5 ns): the pulse is 475 ps after the
input gate and 470 ps after the replica stage, which now swings to 0.633 V, and ck and d
rise in every cycle. The sweep at every corner is in the block's header.
