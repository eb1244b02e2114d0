# Replica: the trim cannot lengthen T_rep far enough

**Failure.** Under threshold mismatch T_rep has sigma_rep 22.7 ps and a mean 23.2 ps
short of the line's stage delay (`doc/replica-mismatch.md`: tt, ten seeds, schematic,
run of 2026-12-21 20:25 UTC). The trim must then lengthen T_rep by up to 114 ps from
its start (rc = 2, r = 128), but rc = 3 and r = 255 reach only 62.2 ps above it at tt,
69.1 ps at ss and 53.5 ps at ff (`python3 benches/blocks/run.py replica CORNER`, same
tree). For a normal distribution with that mean and sigma, about 4 % of parts at tt
and 9 % at ff would rail r at 255 with rc at 3 and raise `trim_range`.

**Cause.** The reach above the start is one coarse step plus half of r's span, 255
codes of r (about 63 ps at tt), because the logic starts rc at 2 of 0..3
(`RcStart = 2`, taken for a T_rep that is most often long). The mismatch run puts the
mean short instead, and sigma_rep is larger than the 15 ps the plan took for three
stages: the paths also hold two PIs, the coarse bank and four gates, and the stages in
this run carry the line's full tap loads.

**Fix (not built, it changes the logic).** A third coarse bit: rc 0..7 with 128-code
steps, started at 3, reaches 639 codes above the start (about 158 ps at tt) and 512
below (about 127 ps). The coarse bank needs a four-unit bit, which loads the replica
stage further, so the stretcher's pulse margin at ss must be run again. Starting rc at
1 instead reaches only about 95 ps above. Cutting sigma_rep with larger devices in the
replica would help both sides, but its stages are the line's cell, so a larger replica
stage must keep the line stage's share of T. Split sigma_rep into its stages, PIs and
gates first, and run more seeds to pin down the mean offset.
