# Loop: the first stage ran fast on refbuf's edge

**Failure.** With every PI at mid code and no mismatch, bench loop at tt read the eight
clk_out edges at lock (ten whole reference cycles before the period step, PI0 on t8, every
tap loaded alike) as +4.21, -4.98, +2.58, -3.82, +3.13, -3.18, +4.00, -1.95 ps against an
even T/8 grid. The errors of the rising edges (p0, p2, p4, p6) and of the falling edges
(p1, p3, p5, p7) each climb along the line and fall back at p0 and p1: the period error at
mid codes was 1.97 ps against the 2 ps own row (`signoff sim ... loop --corner tt`, commit
ac029c5 with tap_load; schematic).

**Cause.** Stage 1 is driven by refbuf's rline, a 9 ps edge at tt, while every other stage
is driven by a starved stage's edge. A starved inverter is faster on a sharp input, so
stage 1 delays less than the others, and the loop, which holds t8 at t0 + T, spreads the
difference over stages 2 to 8. A hand deck of refbuf and four stages, each tap loaded as in
the whole deck, gave the stage delays below (rising edges, lock-point bands and vctrl).

| corner | stage 1 on refbuf's edge | stages 2, 3 on a stage's edge | difference |
|---|---|---|---|
| tt (band 5, 0.419 V) | 120.9 ps | 122.8, 123.1 ps | 2.0 ps |
| ss (band 3, 0.400 V) | 139.6 ps | 147.1, 146.8 ps | 7.4 ps |
| ff (band 6, 0.420 V) | 91.4 ps | 92.4, 92.7 ps | 1.1 ps |

At ss the ramp would leave about 6 ps of period error at mid codes.

**Fix.** t0 now comes from refbuf through one more line stage (`Xs0` in
`spice/tomtapline.sp`, on the line's bias and band), so stage 1 sees a line edge, and t0
carries a PI input copy (`spice/pi_load.sp`) beside the pfd's ref squarers, as every
other tap carries a PI and the pfd's fb load (`spice/tap_load.sp`). The pfd then compares
two line-like edges of equal load. The extra stage moves with vctrl as the line does, so a
correction also moves t0; that adds about beta/8 to the loop gain (1.4 % at beta 0.11).
Bench loop's line probe and bench offset build t0 the same way.
