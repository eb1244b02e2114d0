# Bench pi: a time step above 5 ps was inaccurate or aborted

**Seen** (2026-12-20, `benches/pi.py`, tt, code ramps of 30 cycles at 0.7 GHz compared
with a 1 ps run): the PI delay agreed within 0.2 ps at a 5 ps largest step, differed by up
to 2.2 ps at 10 ps, and by 2.7 ps at 20 ps even with `trtol=1` or 2; code steps went the
wrong way by up to 1.2 ps. At 25 ps the transient stopped with "timestep too small ...
trouble with node b0" at the tap's first rising edge.

**Cause.** The step is not limited by truncation error in these decks, so the largest step
sets the accuracy of every edge: the OSDI BSIM-CMG devices do not seem to add to ngspice's
truncation-error control (a lower `trtol` changed nothing). Not traced further.

**Fix.** The bench keeps a 5 ps largest step and repeats a run that aborts at 2 ps. The
step count is then set by the period, about 180 steps a cycle at 1.2 GHz and 305 at
0.7 GHz, so the bench costs about 9 CPU-minutes a corner against the 3 budgeted.
