# PI: charge sharing and tail headroom bent the low codes flat

**Seen** (2026-12-20, `spice/pi.sp` with the fight removed, schematic, tt, 1 GHz, scratch
runs): the first 32 codes moved the rising delay by -1.6 to +0.9 ps instead of about
8 ps; a code step near 0 could go the wrong way. Mix dropped 60 to 100 mV within a few
picoseconds at each cell's edge.

**Cause.** Each cell had its current source at the rail and its switch at mix. While a
cell was off, the node between the two sat at the rail, and at the edge it shared its
charge with mix: a step of 0.06 V for A and 0.07 V for B, on top of the ramp. At low codes
the ramp before B plus both steps took mix to the output threshold right at B's edge, so
the crossing was pinned to that edge. The sources also lost saturation as mix fell toward
mid-rail, because the switch's drop sat below them.

**Fix.** Sources on mix, switches at the rails: the internal node now sits on the rail
side and is discharged by the switch, not by mix, and each source keeps nearly all of
mix's voltage as its own drain voltage. Each diode gets an always-on switch of the same
drop, so the sources copy the diodes exactly. Result in the same runs: every step
positive, 7.2 to 9.3 ps per 32 codes rising.
