# fl_detect: a level set by a rising edge was lost at once

**Seen in:** the first run of the reworked detector in bench falselock's case deck (tt,
1.2 GHz, band 2, vctrl 0.38 V, line at D = T), 2026-12-21.

**Symptom:** every level rose and fell again within 15 ps (l0: up at 0.854 ns, down at
0.869 ns) and the code read 0000 in true lock.

**Cause:** the rising-edge pulse that sets a latch was three inverters wide (about 21 ps
at tt), shorter than the latch's own loop: the set pulse ended before the NAND3 had
pulled its side low, so the latch fell back.

**Fix:** five inverters in each pulse (and in the clear), wider than the latch's two-gate
loop at every corner; the gates are own devices, sized beside them in
`spice/fl_detect.sp`.
