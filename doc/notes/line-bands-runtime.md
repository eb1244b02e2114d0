# Bands bench: over its 3-minute run-time budget

**Seen** (2026-12-20, `signoff sim signoff/tomtapline.toml bands --corner tt`, this
machine with five other simulations running): both temperatures together took 6.6 min
of wall time and 11.6 min of CPU, i.e. ~5.8 min of CPU per corner-temperature against
the 3 minutes a corner (both temperatures) of the plan; ss took longer.

**Cause.** The line with its dummy stage, the PI-input loads and the bias is ~350
BSIM-CMG instances at ~8.5 us an evaluation, ~3.3 Newton iterations a time point. The
model gives ngspice no truncation-error estimate, so the step sits at the largest step
allowed (5 ps) wherever the circuit is quiet too. Each of the 16 operating points (one a
band) cost 1,000-3,000 iterations, and some failed and were re-run by another route.
Five control voltages in four bands and three in the rest made 56 edges.

**Fix** (`benches/bands.py`):
- No operating point: three transients start from rest (`uic`, `.ic` on the line and
  the bias's main nodes) and settle for 0.6 ns; the band code steps inside a run, while
  the whole line is high, so that no switched capacitor takes charge.
- Three runs: band 0 (its windows from a guess slower than any corner), band 15 (band 0
  times 4.6), bands 1-14 (windows from the chord between them, 1.04 x + 30 ps). A late
  edge lengthens its window and re-runs that run, at most twice.
- The quarter points only (the figures need nothing else): 32 edges. The quarter points'
  order alternates from band to band, so that half the steps change the band alone and
  need no bias settling (`line-bands-settling.md`).
- Largest step 10 ps (5 ps for a run that fails): D reads at most 0.75 % long.

Result (the final sizes, schematic, six other simulations sharing the machine): CPU per
corner, both temperatures, tt 118 s, ss 142 s, ff 95 s (39-73 s a run, against 217 s a
run for tt -40 C with the same stage on the bench before); no run failed or re-ran. The
wire-load study at ss re-ran band 0 once with a longer window before its first guess was
raised to 0.9 / 1.4 ns.
