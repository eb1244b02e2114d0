# PI: a slow B edge started the B cell at its threshold, not at Delta

**Seen** (2026-12-20, scratch runs, tt, 1 GHz): Delta measured 71 ps between the 50 %
points of ea and eb, yet mix showed B's current about 30 ps after A's edge, and the
delay curve was nearly flat at low codes.

**Cause.** The B cell was driven straight from the starved stage, whose output with the
band bank on it rises over 200 ps. The cell's slvt switches conduct from about 0.2 V, so B
turned on early and gradually, and the effective Delta followed the switches' threshold,
not the stage's delay.

**Fix.** An inverter after the starved stage (`Nneb`, `Npeb`) gives the cell a sharp edge
at the stage's midpoint; the stage is driven from ea, so the polarity of A and B matches.
