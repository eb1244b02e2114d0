# bbpd: the latch stalled when d rose during its decision

**Failure.** The first cut of the single flop kept the two-flop block's StrongARM as it
was: full-swing inputs dp = d and dn = /d on the input pair, and no other path from the
output nodes to the tail. In `benches/blocks/bbpd_tb.sp` (schematic, tt, 2026-12-21, the
first cut of the deck with PULSE sources and a 1 ps largest step), the first cycle that
read long had d rising 17 ps after ck. There `on` fell to 0.33 V and stayed there, and
`op` stayed at 0.66 V, for the whole 250 ps of the ck pulse. q crossed half the supply
220 ps after ck, only because the hold latch's NAND gate crept over on's level. In the
cycle before, the short decision took 107 ps to bring `op` through half the supply.

**Cause.** With full-swing inputs the input pair acts as two switches. A long decision
is taken just before d rises, so the side that wins (`on`, through the dn device) loses
its only path to vss when dn falls a few ps later. The cross-coupled pair is then left
with both sides part-way down, and nothing finishes the swing until the clock falls.
Every decision the calibration takes sits near the flip, so this is the normal case,
not a corner of the vernier.

**Fix.** An NMOS between the input pair's drains (`Nnsh`, gate on `en`), as in the
sense-amplifier flip-flop of "Improved sense-amplifier-based flip-flop: design and
measurements" (IEEE Journal of Solid-State Circuits, 2000). After the input changes, the low side keeps
a path to vss through the bridge and the other input device, so the latch finishes its
swing whatever d does after the decision. Same deck after the fix: both sides resolve
to the rails, the decision takes 55 to 58 ps at the flip and 36 ps away from it, and q
follows ck after 120 ps with the NAND hold latch of the time
(`doc/notes/bbpd-decision-memory.md` replaced that latch).
