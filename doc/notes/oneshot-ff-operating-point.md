# oneshot block deck: no operating point at ff with run low

**Seen in:** `python3 benches/blocks/run.py oneshot ff`, 2026-12-21, first full run of
`benches/blocks/oneshot_tb.sp` (schematic). The runs at 0.7 GHz (band 7) and the 1.2 GHz
run with `run` high went through. Every 1.2 GHz run with `run` low (band 2) stopped at
its first time point: "Transient solution failed", every node NaN, "trouble with node
xbias.pa". The same deck cut to 0.3 ns failed the same way with `gminsteps=-1`.

**Cause:** not followed to the device. The notes on the refbuf, bbpd and pi decks at ff
(`comb-ff-op-nan.md`, `cal-bbpd-ff-op.md`) describe the same kind of failure: series
nodes between two off devices at -40 C, in refbuf with `gate` high and in the kit flops.

**Fix:** the deck holds `run` high for the first 0.1 ns and lowers it before the first
reference edge, so the operating point is solved with `gate` low, as in the runs that
converged. `gminsteps=-1` goes straight to source stepping: the cut deck then found its
point in 4.7 s instead of 22 s, and the log no longer carries the "gmin stepping failed"
warnings on which `run.py` exits 1 (they had made the tt run exit 1 with every case
right).
