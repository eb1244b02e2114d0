# Bench falselock: the first line edge was lost after a power-up ramp

**Seen in:** bench falselock's lock search, tt, 0.7 GHz, band 7 (`signoff sim
signoff/tomtapline.toml falselock --corner tt`), 2026-12-21.

**Symptom:** `line run 070_a: 3 edges passed the line, 4 expected`; t8 rose at 0.89 ns,
before the first edge had entered the line, and the first edge never reached t8.

**Cause:** the runs started from zero with the supply ramped in 50 ps; each stage's
output glitches while its inner node charges, the glitches run down the line, and the
first reference edge, 0.25 ns and then 1.0 ns after the ramp, met a stage still
recovering.

**Fix:** the line runs start from their operating point, and the case runs from the
line's operating point (`.ic`, `uic`), so the line is at rest when the first edge enters.
