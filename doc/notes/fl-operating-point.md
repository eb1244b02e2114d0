# fl_detect: the case deck found no operating point

**Seen in:** bench falselock's case deck (line, bias, refbuf and the reworked detector),
tt, 2026-12-21.

**Symptom:** `Transient op failed, timestep too small`; dynamic gmin, true gmin and source
stepping all failed, also with the bias nodeset and without the d_cosim decoder (9 CPU-
minutes on one attempt).

**Cause:** the detector's four NAND latches and the kit flops have no state fixed by DC
(as in the whole deck's lock run, the note on the loop's operating point).

**Fix:** `en` low now also holds the clear low, so every latch sits cleared while the
detector is off; and each case starts from the line's own operating point (the line
alone has one) with `uic`, the detector's nodes settling from zero while `en` is low,
before the first reference edge.
