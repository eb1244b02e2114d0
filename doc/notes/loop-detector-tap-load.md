# Loop: fl_detect's flops loaded the even taps unequally

**Failure.** With t0 through a line stage and every PI at mid code, bench loop still read
2.78 ps (tt) and 2.70 ps (ff) of period error at mid codes against the own row's 2 ps,
with the rising edges p0 and p4 1 to 2 ps early against p2 and p6 (`signoff sim
signoff/tomtapline.toml loop --corner tt|ff`, tree of commit ac029c5 with t0's stage and
the reworked PI; schematic).

**Cause.** A hand deck of the whole output path with vctrl held at the tt lock point
(refbuf, t0's stage, the line, pfd, the eight PIs, tap loads, combiner, band 5,
0.4207 V) gave these stage delays, stage 1 first:

| fl_detect | stage delays (ps) |
|---|---|
| kit flops on t2, t4, t6, t8 | 122.1, 127.4, 123.6, 125.9, 123.5, 127.1, 123.5, 125.9 |
| left out | 122.1, 122.9, 122.4, 121.8, 122.3, 122.6, 122.3, 121.2 |
| a 2/2 inverter before each flop, the same inverter on t0 and the odd taps | 124.2, 125.1, 124.7, 124.1, 124.5, 124.9, 124.6, 123.2 |

A kit flop's D input draws a different charge depending on where the tap's edge falls in
the flop's clock phase, so the stages into the detector's taps were 3 to 5 ps slower, and
not by the same amount.

**Fix tried, not kept.** fl_detect took each tap through a 2/2 inverter pair, and the
parent put the same inverter (`pi_load`) on t0 and on the odd taps. The stage delays then
lay within -1.2 to +0.7 ps of their mean, and bench loop read 2.13 ps at tt. But at ff four
of the six line probes and the lock run stopped on the time step
(doc/notes/loop-ff-timestep.md), and the lock run's retry at a 2.5 ps step had not passed
13 ns after 12 minutes, which CI's time cannot hold. The buffers were taken out again. The
detector's rework, with its own bench, must give each tap one state-independent gate load
that runs at ff.
