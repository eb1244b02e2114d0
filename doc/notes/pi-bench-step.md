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

**Later study** (2026-12-20, hand runs in build/h-pi/scratch: bench pi's ramp deck at tt,
0.7 GHz, band 11, vctrl 0.4245 V, 20 codes from 0 to 255 in 31 ns, with the PI as it was
before doc/notes/pi-b-dump.md, compared with the same deck at a 1 ps largest step,
94.8 CPU-s; schematic):

| largest step, options | CPU s | delay error, max | code-step error, max |
|---|---|---|---|
| 5 ps | 25.2 | 0.09 ps | 0.04 ps |
| 10 ps | 11.9 | 1.33 ps | 1.15 ps |
| 20 ps | 11.3 | 5.65 ps | 5.07 ps |
| 20 ps, chgtol 1e-18, trtol 1 | 60.7 | 0.10 ps | 0.03 ps |
| 20 ps, chgtol 1e-18, trtol 3 | 35.6 | 0.31 ps | 0.10 ps |
| 20 ps, chgtol 1e-18 | 27.8 | 2.03 ps | 0.88 ps |
| 20 ps, chgtol 1e-16 | 14.5 | 2.19 ps | 3.30 ps |
| 20 ps, chgtol 1e-17 | 17.4 | 2.91 ps | 1.71 ps |
| 5 ps, KLU | 21.5 | 37 ps | 7.05 ps |

The truncation-error control is not switched off. The likely reason it never limits the
step: the wire loads and Cmix are ideal capacitors whose charge (0.15 fF at 0.7 V,
1e-16 C) sits far below ngspice's `chgtol` (1e-14 C); with `chgtol=1e-18` it does limit,
and the step then follows the edges, but at more CPU than a fixed 5 ps step for the same
accuracy. KLU gave delays 8 to 37 ps off, with singular-matrix warnings naming thermal
nodes (not traced). The step_max figure (limit 0.5 ps, measured 0.46 to 0.53 ps) bears a
code-step error of a few hundredths of a picosecond: the 5 ps step stays.

**CPU.** Bench pi through `signoff sim`, one thread, the tree of doc/attempts/pi-step.md
(5): tt 540 CPU-s (693 ns simulated, 149 000 steps), ss 670 (906 ns: two cycles a code at
1.2 GHz), ff 532 (698 ns), about 0.78 CPU-s a simulated nanosecond, 3.6 ms a step for a
deck of about 190 BSIM-CMG devices (bias, a line stage, the next stage's input pair, the
PI, the combiner's input). The ramps are 95 % of it; the band search, the lock runs and
the probes the rest. One cycle a code for 256 codes at both frequencies is 579 ns, about
450 CPU-s at this step, so the 3 CPU-minutes of the plan's bench table cannot be met by
this bench with every code at both frequencies and a real tap, bias and load; the holds
it adds (two cycles after a move of 8 LSB or more, 31 of 256 codes; two cycles a code where the
gap is under 150 ps, ss at 1.2 GHz) are where the DAC has been seen not to settle.

