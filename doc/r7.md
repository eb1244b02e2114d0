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
is taken at the stepped reference, 0.98 GHz.

| corner | lock point | band, preset | vctrl at lock (mV) | lock error (ps) | beta | bandwidth (MHz) | run |
|---|---|---|---|---|---|---|---|
| tt | fast quarter | 5, fast rail | 397.9 | 0.62 | 0.154 | 26.1 | A |
| tt | slow quarter | 2, fast quarter | 283.1 | 0.67 | 0.176 | 30.3 | B |
| ss | fast quarter | 2, fast rail | 397.6 | 1.81 | 0.100 | 16.5 | A |
| ss | slow quarter | 0, fast quarter | 279.7 | 4.32 | 0.137 | 22.9 | C |
| ff | fast quarter | 12, fast rail | 437.0 | 0.67 | 0.175 | 30.1 | A |
| ff | slow quarter | 6, fast quarter | 297.2 | 1.95 | 0.258 | 46.6 | D |

Runs, each with the PFD and charge pump as they stood in the working tree at the time:

- A: `signoff sim signoff/tomtapline.toml loop --corner CORNER` on the tree that commits
  6b3e4bc and ac8404b then recorded (the PFD with matched input squarers, the
  replica-biased charge pump, the PI that takes the band code).
- B: `python3 benches/loop.py --corner tt --quarters slow`, before the PI took the band
  code.
- C: `python3 benches/loop.py --corner ss --quarters slow`, on commit 9905205 with an
  earlier PFD and charge pump.
- D: `python3 benches/loop.py --corner ff --quarters slow`, the tree of A.

## What the runs show

Only ss keeps both ends inside 12 to 30 MHz: the bandwidth moves by 1.4 to 1 there (16.5
to 22.9 MHz), the lower end at the fast quarter point, where the starving devices' gm/I
is lowest. At tt the slow quarter point (run B) lies just over the limit (30.3 MHz). At
ff the fast quarter point sits at the limit (30.1 MHz) and the slow quarter point far
above it (46.6 MHz, run D). Over the six runs the bandwidth spans 16.5 to 46.6 MHz, 2.8
to 1, against the stretch goal of 1.5 to 1. The lock error stays under 2 ps in every run
on the latest PFD and charge pump, and reached 4.3 ps in run C, whose PFD and charge pump
left the line 3.4 ps early at ss.

The step responses are not first order. The first cycle after the step removes less of
the error than the later ones: at tt 10 % against about 20 %, and at the ff slow quarter
point 12 % against 30 to 60 % (run D's error ratios 0.88, 0.73, 0.70, 0.67, 0.63, 0.60,
0.49). The fitted beta lies between the two, and the fit leaves 0.2 to 1.4 ps rms. The
charge pump acts on the line through the bias block, whose nodes lag the pump by part of
a cycle, and at the ff slow quarter point the loop gain is high enough that this lag
shapes the whole response.
