# Logic: a replica code at a rail raised no flag

**Failure.** Bench `logic`'s case `replica_beyond_range` (T_rep 40 ps long at 1 GHz,
where r reaches +-31 ps) ended with "no trim_range in 2000 cycles, r 0": the replica
code ran to 0 and stayed there, every decision read short, the tap codes did not move,
and the calibration froze its untrimmed codes with `trim_range` low.

**Cause.** `rtl/lms.sv` counted rotations at a rail for the eight tap codes only. With r
at a rail every sign is the same, so the ternary error s_k - s_k-1 is zero and no tap
code reaches a rail either (the review of the corners, the model and the logic, G2).

**Fix.** r has its own rail count: r at 0 or 255 for 16 rotations raises `trim_range`
and the codes hold, as for a tap code. The case now passes (flag after 190 calibration
cycles, r 0). `model/lms.py` still counts tap codes only.
