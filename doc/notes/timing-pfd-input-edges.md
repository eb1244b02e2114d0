# PFD: t0 and t8 edges of different rates gave 13 ps of offset

**Failure.** `t0` comes from refbuf with a 10-16 ps edge (20-80 %), `t8` from a starved
stage with a 40-110 ps edge. A dl_stage copy in front of each flop makes both clock edges
line-like, but the copy's own delay depends on its input edge: 90.4 ps from a refbuf
edge against 103.5 ps from a line edge (tt, band 0, vctrl 0.35 V; 14.5 ps at 0.275 V,
11.9 ps at 0.425 V; scratch deck, schematic). The loop would then settle with t8 13 ps
early. Kit inverters, or rvt inverters with a balanced threshold, lag the slow edge by
about 21 ps for a 113 ps edge.

**Cause.** A gate switches when its input passes its own threshold and its output has
slewed; a slow input reaches both later than its 50 % point does. No series arrangement
of gates cancels this, since the first gate always sees the two different edges.

**Fix.** Each input gets a squarer whose first inverter has a low threshold (nmos_slvt
2 fins against pmos_rvt 3 fins), so the slow edge is seen about as early, from its 50 %
point, as the fast one; its second inverter gives both flops fast, equal clocks. Scanned
at the bench's lock points with the flops as load (tt, ss, ff; scratch deck), the delay
difference stayed within -1.8 to +0.2 ps for this sizing, against +0.3 to +3.6 ps for
3:3 fins and -3.6 to -1.7 ps for lvt 3:2. A second squarer on each input clocks the start
flop (a dummy on fb), so both inputs and both flop clocks carry equal loads. The residue
is part of bench `offset`'s figure.
