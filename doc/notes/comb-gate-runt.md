# refbuf: gating rline with a plain AND would put a misplaced edge on t0

**Failure (found in design, before simulation).** With rline = ref AND NOT gate (as the
behavioural refbuf has it), a release of `gate` while ref_in is high raises rline at once,
mid-pulse. The logic's flops switch a clock-to-output delay after a reference rising edge,
that is while ref_in is high, so the band search's single released edge would start at a
time set by the logic's delay, not by the reference edge; raising `gate` while ref_in is
high would clip that pulse.

**Cause.** The gate signal comes from the logic's clock domain (ref / 4, rising edges of
ref) and so changes in the high half of the reference.

**Fix.** `en` = not gate through a latch that is transparent while ref_in is low and holds
while it is high. A change of `gate` at any point of the cycle now acts from the next
rising edge. Bench `benches/blocks/refbuf_tb.sp` (schematic, tt, ss, ff) releases and
raises gate in both halves of the cycle: rline stays under 1.6 mV while gated, and the
first edge after each release has the free-running delay (27.7 ps at tt). A release less
than about 40 ps before a rising edge still delays that edge (0.7 ps at 40 ps, 9 ps at
30 ps), and under 25 ps holds it back cleanly (hand runs, tt); the logic releases gate
hundreds of ps away from a rising edge.
