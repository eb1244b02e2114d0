# Period error at mid codes

The own row `period_err_mid` holds the largest |output period - T/4| at 2 ps, every PI at
mid code and no mismatch, so that systematic edge errors do not eat the PIs' trim range.
Bench loop reads it from the rising clk_out edges of the ten whole reference cycles before
the period step. Figures are from the schematic, `signoff sim signoff/tomtapline.toml loop
--corner C` on a machine shared with other simulations.

| attempt | what was tried | period_err_mid_ps | edge errors p0..p7 at tt (ps) | run |
|---|---|---|---|---|
| 0 | PI0 on refbuf's t0, taps loaded unequally | 11.3 (tt), from the edges of the CI run's lock waveforms | -5.9, -1.9, +5.4, -1.8, +4.9, -2.4, +4.4, -2.7 | CI run of commit e1a1ff0 |
| 1 | PI0 on t8; t1..t7 carry the pfd's fb load (`tap_load`) | 1.965 (tt) | +4.21, -4.98, +2.58, -3.82, +3.13, -3.18, +4.00, -1.95 | tree of commit 0bc6b7f, build/me/loop_tt |
| 2 | as 1, and t0 through a line stage (stage 1 on refbuf's edge ran 2.0 / 7.4 / 1.1 ps fast at tt / ss / ff, which would leave about 6 ps at ss); the pfd's dn drive retimed; the PI of commit cb1979f | 2.781 (tt), 1.705 (ss), 2.704 (ff) | +2.07, -3.61, +4.11, -3.22, +3.13, -3.26, +4.02, -3.24 | tree of commit ac029c5 with those changes, build/me/loop3_C |
| 3 | as 2, and fl_detect's flops behind tap buffers with the same inverter on t0 and the odd taps; Icp feed at 47 fins (taken out again: the deck then stopped on the time step at ff, doc/notes/loop-ff-timestep.md) | 2.131 (tt) | +0.24, -1.25, +1.91, -1.31, +1.19, -1.13, +1.72, -1.37 | tree of commit b9a9093 with the Icp change, build/me/loop4_tt |

**Cause of what is left.** On the kept tree (attempt 2 with the Icp feed at 47 fins) the
even taps carry fl_detect's kit flops, whose D inputs slow the stages into t2..t8 by 3 to
5 ps and not by the same amount (doc/notes/loop-detector-tap-load.md). With them behind
buffers (attempt 3) two smaller parts were left at tt: the loop settles with the line
0.74 ps early, which makes the period from t8 (p0) to t2 three quarters of that long, and
the stage into t8 runs 1.2 ps faster than the mean of the others in a hand deck with
vctrl held, for a reason not found.

Open: a detector load that is the same on every tap and runs at ff, the last stage's
delay, and a static offset nearer zero at the lock point.
