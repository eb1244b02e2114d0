# Bench pi over its CPU budget

The CI budget gives bench pi 3 CPU-minutes (180 CPU-s) a corner. Figures are the bench's own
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

## Both temperature ends (2026-12-21)

The CI budget now gives bench pi 8 CPU-minutes (480 CPU-s) a corner for both
temperature runs together. Figures are the bench's `cpu_s` through `signoff sim` on the
working tree after commit ac029c5 with the PI of `doc/notes/pi-carry-cold.md` (136
devices), schematic, runs in build/h_pi. The machine was shared (load average 5 to 8
on 8 cores): the same old-PI scratch deck took 8.2 ms a step there (build/h_pi/ts,
base.oldpi2) against the 3.6 ms of the quiet runs above, so quiet figures are about
0.45 of these.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 6 | every code at 0.7 GHz only; the 1.2 GHz span from runs of codes 0 and 255; lock searches with only the PI's input devices as the tap's load | 858 / 853 (tt), 749 / 691 (ss), 764 / 848 (ff) CPU-s at -40 / 125 C: 1,711, 1,439 and 1,612 a corner, roughly 650 to 770 quiet; 450 ns simulated and 95,600 steps a run | pi_tt, pi_ss, pi_ff_m40, pi_ff_125 |
| 7 | as 6, the ramp with four PIs on one bias, each with its own tap stage and a quarter of the codes, no holds | 660 / 640 CPU-s at tt against 655 / 648 for one PI (28,000 steps against 95,600): the cost a step grew with the devices; and the first code of each quarter, reached without a hold, read 0.66 LSB | pi_tt_v3 (and pi_tt_v2 for one PI) |
| 8 | the bias's vbn and vbp held by sources at its operating point (scratch, 35 codes) | 91.4 CPU-s against 120.1, but delays moved 0.4 to 0.8 ps and code steps up to 0.09 ps | ts/held |
| 9 | no hold after a move of 8 LSB or more at 0.7 GHz (scratch) | 104.2 CPU-s against 120.1; in attempt 7 such moves read 0.66 and 1.36 LSB | ts/base_noholds |
| 10 | `.options bypass=1` (scratch) | 88.2 CPU-s against 91.7, the same delays to the last digit: the OSDI devices are not bypassed | ts/bypass.car |

**Cause.** A temperature run is 294 cycles of 0.7 GHz (256 codes, 31 holds after moves of
8 LSB or more, settling and end cycles), about 420 ns at the 5 ps step the step figure
needs, on a deck of 218 BSIM-CMG devices (bias 50, tap stage 28, PI 136, loads 4): about
400 CPU-s on a quiet machine, so two runs take about 800 CPU-s a corner against 480.
Dropping the 1.2 GHz ramp took a run from 693 to 450 ns simulated; the PI's 30 new
devices add about 15 % a step. Holding the bias or leaving out the holds changes the
figures the rows judge; neither was kept.

Open: 8 CPU-minutes a corner for both temperature ends. What would reach it is a
cheaper step (a lighter PI, or a time-step control that follows the edges at less cost
than a fixed 5 ps step) or a budget set on these runs.
