# Logic: a lock at a control rail with less error than slip is not seen

**Failure.** Seen in the band curves of the logic bench's case file (tt), not in a bench
run. At 1 GHz, band 0
held at the slow rail leaves the line 103 ps early (model curves, tt) and band 9 at the
fast rail 85 ps late. Both are below the PFD's slip threshold of 155 ps, and both lie
inside the true-lock window of `fl_detect` (D/T from 1 - dA/T to 4/3, 0.72 to 1.33 at
tt, 1 GHz), so the logic would declare lock with that error.

**Cause.** The logic sees only `slip` and the detector code. The lock test of
`model/edges.py` also counts PFD pulses wider than 20 ps, which the logic has no input
for.

**Fix, in part.** After a failed attempt the logic runs the band search again on the
side the code gives instead of stepping one band, so every lock attempt starts in a band
whose lock point lies between the quarter points. A start with the band override skips
the search and stays exposed (`doc/registers.md`); so does a reference that drifts
slowly past the band's reach in lock. A lock test on the pulse width needs a second, narrower
pulse-width flag from `pfd` and an input for it in `tomtapline_ctrl`.
