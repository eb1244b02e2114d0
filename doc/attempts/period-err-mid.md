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
| 4 | as 2, and fl_detect reworked: its only load on a tap is one 2/2-fin inverter (a PI input's copy), with the same copy on t0 and the odd taps | 2.838 (tt) | -0.10, -1.48, +1.85, -1.28, +0.98, -1.02, +2.17, -1.13 | `signoff sim ... loop --corner tt` on the working tree after commit 6fa34fe, the detector's working copy with its tap inputs as committed in fca2670 |
| 5 | as 4, and PI0 takes t0 (a line edge since t0 comes through a line stage) with t8 carrying a PI input's copy: p0 then leaves in the same launch as p1..p7, and the loop's static offset no longer enters the period from p0 to p2 | 1.612 (tt), 1.421 (ss) | +0.58, -1.78, +1.90, -1.26, +1.09, -1.18, +1.99, -1.34 | `signoff sim ... loop --corner tt` on the working tree after commit fca2670 with that change (committed as dd9f57c); ss on the working tree after dd9f57c, the detector's working copy differing inside (its tap inputs as committed) |

**Cause of what is left.** Attempt 4 took the detector's unequal load off the taps (the
odd and even edges now sit within about 1 ps of their means), and the period error grew,
because p0 (from t8) then stood alone: the loop settles with t8 1.45 to 1.55 ps off
t0 + T, and PI0 carried that offset into the periods on both sides of p0. With PI0 on t0
(attempt 5) p0 is an edge of the same launch as the others, and what is left is the
even/odd split of the combiner's rising and falling paths (duty 48.9 %), which moves
no period, and about 1 ps of spread among the even edges.

Attempt 5 is the kept tree. At ff no lock run of it has ended yet: it stopped on the time
step and ran again at 2.5 ps (doc/notes/loop-ff-timestep.md); the ff figure comes from
the next CI run.

## At a 2.5 ps step, and with the detector enabled

From commit b67d642 bench loop runs its lock run at 2.5 ps at every corner. On the loop
gain of commit 96a3c22 (Icp feeds 35/16, Cloop 650 fF), `signoff sim
signoff/tomtapline.toml loop --corner C` (schematic) read 1.542 (tt), 1.328 (ss) and
1.916 ps (ff) with fl_detect held in reset, as the bench runs it. The same bench with
fl_en high, as the logic holds the detector in lock, read 1.486 (tt), 2.568 (ss) and
1.805 ps (ff): the detector's switching in each cycle moves the ss edges by over half a
picosecond. Neither set is signed: no convergence run yet shows that 2.5 ps gives edges
good to 0.1 ps (pending `period_err_mid`).
