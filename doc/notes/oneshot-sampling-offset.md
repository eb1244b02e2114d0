# oneshot: the first cut sampled its window through a flop that t8 did not pass

**Seen in:** a scratch deck of the first cut at tt, 1.2 GHz (band 3 at vctrl 0.35 V, one
probe at D = 0.96 T, the nodes written out, schematic), 2026-12-21, before the block deck
existed. No flip point was measured for that circuit.

**Cause:** `early` was a kit flop clocked by t8 (through the 2/2-fin input inverter and a
NOR2 with `run`) whose D input was a window, the QN of a second kit flop clocked by the
sampling clock through two inverters. The window fell 105 ps after the sampling clock's
edge and the flop's clock rose 23 ps after t8, so `early` would have flipped about 80 ps
beyond D = T, less the flop's set-up time: near 10 % of T at 1.2 GHz where 2 % is
allowed. A flop's clock-to-output sat in one path only, so the offset would also have
moved with the corner.

**Fix:** both edges now reach an arbiter through the same gates. The sampling clock and
t8 each pass a 2/2-fin inverter (as `pi_load`), a NOR2 with `run` and a kit flop from its
clock to QN, and a cross-coupled NAND2 pair keeps whichever QN rose first. In the same
scratch deck, with t8 now made by a line stage, the two QN outputs rose 89.8 and 90.2 ps
after their edges. The flip points the block deck measured are in the header of
`spice/oneshot.sp`.
