# Bench pi over its CPU budget

The plan gives bench pi 3 CPU-minutes (180 CPU-s) a corner. Figures are the bench's own
`cpu_s` (schematic, one thread): all 256 codes at 0.7 and 1.2 GHz with a line stage, the
bias, the next stage's input pair and the combiner's input as loads.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | one transient a reference end, one cycle a code, 5 ps largest step | 665 / 833 / 692 CPU-s at tt / ss / ff | CI run of commit ac8404b |
| 2 | a 10 or 20 ps largest step | 12 CPU-s instead of 25 on a 31 ns ramp, but code-step errors of 1.15 and 5.07 ps against a 0.5 ps row | hand runs (`doc/notes/pi-bench-step.md`) |
| 3 | a 20 ps largest step with `chgtol` 1e-18 so that truncation error sets the step (`trtol` 1 and 3) | 0.03 and 0.10 ps code-step error at 60.7 and 35.6 CPU-s, more than the 25.2 of a fixed 5 ps step | hand runs (`doc/notes/pi-bench-step.md`) |
| 4 | KLU at 5 ps | 21.5 CPU-s, delays up to 37 ps off | hand runs (`doc/notes/pi-bench-step.md`) |
| 5 | the PI of this change, holds only where the DAC has been seen not to settle | 511 / 671 / 543 CPU-s at tt / ss / ff | CI run of commit 61ff33f |

**Cause.** One cycle a code for 256 codes at both reference ends is 579 ns of simulated
time, and at the 5 ps step the step figure needs, a deck of about 190 BSIM-CMG devices
costs about 0.78 CPU-s a simulated ns: about 450 CPU-s before any hold, band search or
lock run. The budget can't be met by this bench with every code at both frequencies and
a real tap, bias and load.
