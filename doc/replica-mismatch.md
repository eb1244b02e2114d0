# Replica mismatch: sigma_rep and the offset

The calibration compares each half-period of the output with T_rep, the delay of the
replica's ck path less that of its d path (`spice/replica.sp`). Threshold mismatch moves
T_rep away from the line's own stage delay, and the replica's trim, r with its coarse
step rc, must reach 4 sigma_rep plus the systematic offset on either side of its start
(rc = 2, r = 128). This page gives the seeded run and compares it with the reach that
the block deck measured.

## The run

Every figure on this page comes from one run (schematic, tt, 0.70 V, 25 C, one core,
815 CPU-seconds for the whole deck on a machine shared with other simulations). You
repeat it with:

    python3 benches/blocks/run.py replica tt

It ran on 2026-12-21 at 20:25 UTC on an uncommitted working tree, with the files
`spice/replica.sp` and `benches/blocks/replica_tb.sp` as they are delivered with this
page, and every leaf block in `spice/` as in commit e9225b2. A run at 20:05 of the same
circuit, before comments in the deck were edited, gave the same figures.

The deck holds the bias and the delay line at the 1 GHz lock point (band 4, vctrl
0.3793 V), every tap loaded as in the whole deck, and the replica with its ea and eb
inputs driven by 250 ps pulses once a period (15 ps edges through 200 ohm, eb 125 ps
after ea). A kit inverter on ck and one on d stand for the bbpd's inputs. After the
nominal sweep of r and rc, an ngspice control loop runs seeds 1 to 10 (`setseed`). In
each, every own device of the replica (593 devices: both paths' gates, the nine
dl_stages (four of them in the stretchers), both PIs, the coarse bank and its dummy, the tap loads, ties and bias
gates) gets `delvtrand` drawn from a normal distribution with sigma = 1.2 mV um /
sqrt(nfin x 70.5 nm x L). The line, the bias and the kit inverters stay nominal. Each
transient starts with the supply ramping from zero (uic) and measures T_rep = (ck - ea)
- (d - eb) on the rising edges of the third cycle, at r = 128 and rc = 2. The nominal
circuit gives 124.3 ps there and 124.6 ps in the sweep's later cycle at the same codes,
so the third cycle has settled.

The offset is T_rep less the line's stage delay, (t8 - t1) / 7 on a running edge of the
same deck: 125.6 ps.

## Results

| seed | T_rep, ps | offset, ps |
|---|---|---|
| 1 | 101.1 | -24.5 |
| 2 | 132.6 | +7.0 |
| 3 | 111.4 | -14.1 |
| 4 | 69.6 | -56.0 |
| 5 | 137.4 | +11.8 |
| 6 | 82.8 | -42.8 |
| 7 | 95.0 | -30.6 |
| 8 | 115.1 | -10.5 |
| 9 | 75.1 | -50.4 |
| 10 | 103.9 | -21.7 |

| figure | value |
|---|---|
| mean T_rep | 102.4 ps |
| offset of the mean against the line's stage | -23.2 ps |
| offset of the nominal circuit | -1.0 ps |
| sigma_rep (ten seeds, n - 1) | 22.7 ps (18 % of T/8) |
| 4 sigma_rep plus the offset's size | 114.0 ps (11.4 % of T) |

With ten seeds the mean is known only to about 7 ps (sigma_rep / sqrt(10)). The mean
lies 22 ps below the nominal circuit's T_rep, about three times that, and on the short
side. Starved stages lengthen on average under mismatch (`doc/line-mismatch.md`), and
the ck path holds one stage more than the d path, which would move it long. Its cause was not
found, and a longer run of seeds was not made.

## Reach against the mismatch

The reach comes from the nominal sweep of the same deck at each corner (the header of
`spice/replica.sp`): the lowest T_rep (rc = 0, r = 0) and the highest (rc = 3, r = 255)
against the start. The offset is short, so the trim must lengthen T_rep by up to
4 sigma_rep plus 23.2 ps = 114.0 ps and shorten it by up to 4 sigma_rep less 23.2 ps =
67.7 ps. The mismatch run was made at tt only; the comparison uses its figures in ps at
every corner, because the line's stage is 125 ps at each corner's lock point. At ss and
ff this is an assumption that no run has checked.

| corner | reach below the start | needed | reach above the start | needed |
|---|---|---|---|---|
| tt | 91.7 ps | 67.7 ps | 62.2 ps | 114.0 ps |
| ss | 106.9 ps | 67.7 ps | 69.1 ps | 114.0 ps |
| ff | 71.3 ps | 67.7 ps | 53.5 ps | 114.0 ps |

4 sigma_rep plus the offset does not lie inside the reach above the start at any
corner: the trim falls 45 to 61 ps short. Below the start it lies inside the reach at
every corner if the offset is taken with its sign, and outside at every corner if
114 ps is asked on both sides. `doc/notes/replica-reach.md` has the cause and the fixes.
