# Logic: a lock at a control rail with less error than slip is not seen

**Failure.** Bench `logic`, two cases with the band override (tt block figures, RTL
around the model), each declared lock in a band that cannot reach T:

- `past_reach`: band 6 forced, T = 917.5 ps, 10 ps shorter than band 6 at the fast
  rail. The loop runs to the fast rail and the logic declares lock 131 cycles later at
  D/T 1.011.
- `slow_rail_lock`: band 2 forced at 0.7 GHz. Band 2 reaches only 1341 ps at the slow
  rail, so the line stays 87.5 ps short (D/T 0.939), and the logic declares lock 135
  cycles after the start.

Both errors lie under the PFD's slip threshold (154 ps) and inside the true-lock
window of `fl_detect`, D/T from 8/9 to 8/7. Bench `logic` lists both cases as known
misses under the pending key `logic-lock-at-rail`; while that key stands they do not
count in `logic.failures`.

**Cause.** The logic sees only `slip` and the detector code. The lock test of
`model/edges.py` also counts PFD pulses wider than 20 ps, which the logic has no input
for.

**Fix, in part.** After a failed attempt the logic runs the band search again on the
side the code gives instead of stepping one band, so every lock attempt after a search
starts in a band whose lock point lies between the quarter points. A start with the band
override skips the search and stays exposed (Control logic and registers, CTRL); so does
a reference that drifts slowly past the band's reach in lock. A lock test on the pulse
width needs a second, narrower pulse-width flag from `pfd` and an input for it in
`tomtapline_ctrl`.
