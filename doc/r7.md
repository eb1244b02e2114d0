# Loop bandwidth at the quarter points

The loop's gain follows the starving current's gm/I, so its bandwidth moves with the lock
point. The band search puts every lock point inside the middle half of the control
window, between the slow quarter point (5.5/14 vdd) and the fast quarter point
(8.5/14 vdd). This page gives the bandwidth and the lock error near both ends of that
half, at every corner, from the whole transistor deck at a 1 GHz reference. The limits are
the specification's `loop_bw` (12 to 30 MHz) and `lock_corners` (5 ps).

## How the runs are made

`make r7` runs bench loop with `--quarters` at tt, ss and ff. At each corner the bench
probes the line (its first released edge, with the line's tap loads, on the bias) to find
two bands:

- the slowest band that is early at the fast quarter point, which locks just below it;
- the fastest band that is late at the slow quarter point, which locks just above it.

Each band then gets a lock run of bench loop. The lock run presets vctrl, releases the
line, and runs until the mean line error of the last five cycles lies within 0.5 ps of
the five before. Then the reference period steps by 20 ps, and the response
e[n] = -dT (1 - beta)^n gives beta and the bandwidth. The first band is the one that
bench loop's own search picks, so a fast-quarter row can come from bench loop's sign-off
run at that corner. `--quarters slow` runs the second band alone.

## Results

Schematic figures, ASAP7 models, stated wire loads, PI codes at mid scale. The bandwidth
is taken at the stepped reference, 0.98 GHz. The bias feeds the Icp bank with 50/16 of the
V-to-I current (`doc/attempts/loop-bw-ff.md`, attempt 3); the last column gives the
bandwidth of the same lock point with the earlier 55/16.

| corner | lock point | band, preset | vctrl at lock (mV) | lock error (ps) | beta | bandwidth (MHz) | run | 55/16 (MHz), run |
|---|---|---|---|---|---|---|---|---|
| tt | fast quarter | 5, fast rail | 397.9 | 0.65 | 0.144 | 24.2 | E | 26.1, A |
| tt | slow quarter | 2, fast quarter | 283.3 | 0.40 | 0.161 | 27.4 | F | 30.3, B |
| ss | fast quarter | 2, fast rail | 397.6 | 1.71 | 0.096 | 15.7 | E | 16.5, A |
| ss | slow quarter | 0, fast quarter, 4 held cycles | 278.8 | 1.71 | 0.111 | 18.3 | F | 22.9, C |
| ff | fast quarter | 12, fast rail | 436.9 | 0.72 | 0.160 | 27.1 | E | 30.1, A |
| ff | slow quarter | 6, fast quarter | 297.3 | 2.72 | 0.238 | 42.4 | F | 46.6, D |

Each row names the run that made it. The commit is the one whose tree held the files as
the run used them; where no commit holds that tree, the row says so and names the nearest
one. Every run has the PFD and charge pump as they stood in the working tree at the time.

| run | command | commit | what it gave |
|---|---|---|---|
| A | `signoff sim signoff/tomtapline.toml loop --corner CORNER` at tt, ss, ff | ac8404b: the PFD with matched input squarers and the replica-biased charge pump of 6b3e4bc, the PI that takes the band code, Icp at 55/16 | the fast quarter points with 55/16 |
| B | `python3 benches/loop.py --corner tt --quarters slow` | none: the working tree of 2026-12-20 on e7095b9, before the PI took the band code, with the PFD, the charge pump and `benches/loop.py` in change (`--quarters` is first in ac8404b) | the tt slow quarter point with 55/16 |
| C | `python3 benches/loop.py --corner ss --quarters slow` | none: the working tree on 9905205, with an earlier PFD and charge pump in change and `benches/loop.py` in change (`--quarters` is first in ac8404b) | the ss slow quarter point with 55/16 |
| D | `python3 benches/loop.py --corner ff --quarters slow` | ac8404b, as A | the ff slow quarter point with 55/16 and its error ratios (below) |
| E | `signoff sim signoff/tomtapline.toml loop --corner CORNER --out build/h-loop/loop-CORNER` at tt, ss, ff | none: 05ce455 with the `spice/bias.sp` that 61b4fb1 records (Icp at 50/16) and a sizing change to `spice/pi.sp` that no commit holds | the fast quarter points (1,222-1,711 CPU-s a corner) |
| F | `SIGNOFF_DIR=build/h-loop/r7-CORNER-slow python3 benches/loop.py --corner CORNER --quarters slow` at tt, ss, ff | none: the tree of E | the slow quarter points (1,789 CPU-s at ss, 1,399 at tt, 1,099 at ff) |

## What the runs show

With the bias at 50/16 (runs E and F), tt and ss keep both ends inside 12 to 30 MHz: tt
24.2 to 27.4 MHz (1.13 to 1), ss 15.7 to 18.3 MHz (1.17 to 1). At ff the fast quarter
point is inside (27.1 MHz) and the slow quarter point far above the limit (42.4 MHz): the
bandwidth moves by 1.56 to 1 there, the lower end at the fast quarter point, where the
starving devices' gm/I is lowest. Over the six lock points of runs E and F the bandwidth
spans 15.7 to 42.4 MHz, 2.7 to 1, against the stretch goal of 1.5 to 1. The lock error
stays under 3 ps in runs E and F (2.72 ps at the ff slow quarter point, 1.95 ps there with
55/16 in run D).

With 55/16 (runs A to D) the tt slow quarter point lay just over the limit (30.3 MHz),
the ff fast quarter point at it (30.1 MHz) and the ff slow quarter point at 46.6 MHz; run
C reached 4.3 ps of lock error, its PFD and charge pump leaving the line 3.4 ps early at
ss. Scaling Icp down by one share at every corner cannot bring the ff slow quarter point
under 30 MHz (0.71 of it) without taking the ss fast quarter point under 12 MHz (0.76 of
it): the spread over the window, not the level, is what R7 asks to reduce.

The step responses are not first order (runs A to D). The first cycle after the step
removes less of the error than the later ones: at tt 10 % against about 20 %, and at the
ff slow quarter point 12 % against 30 to 60 % (run D's error ratios 0.88, 0.73, 0.70,
0.67, 0.63, 0.60, 0.49). The fitted beta lies between the two, and the fit leaves 0.2 to
1.4 ps rms. The charge pump acts on the line through the bias block, whose nodes lag the
pump by part of a cycle, and at the ff slow quarter point the loop gain is high enough
that this lag shapes the whole response.
