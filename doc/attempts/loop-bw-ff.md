# Loop bandwidth at ff

The row `loop_bw` asks 12 to 30 MHz at every corner. Attempts 1 to 4 read it from a 20 ps
reference period step with a first-order fit forced through the step; from attempt 5 on it
is the small-signal bandwidth at lock (a 5 ps step read at a 2.5 ps largest step, the
closed loop's -3 dB frequency with the first cycle as measured and the decay fitted from
the second pair).

| attempt | blocks | ff figure | run |
|---|---|---|---|
| 1 | first-cut PI, PFD and cp of the first loop | 31.7 MHz (beta 0.184) | bench loop, hand run on commit e7095b9 (schematic) |
| 2 | PFD with matched squarers, replica-biased cp, PI with band ports | 30.05 MHz (beta 0.175) | CI run of commit ac8404b (schematic) |
| 3 | as 2, with the bias's two Icp bank feeds (`Npc`, `Npx`) at 50 fins where they had 55 | 27.14 MHz (beta 0.160) | `signoff sim` of bench loop, see below (schematic) |

The cause is the charge-pump current at the ff lock point. The NMOS unit sets Icp, and
it follows the starving current through the band-code mirror, so Icp at band 0 is 49 uA
at ff against 32 uA at tt (bench offset, CI run of commit ac8404b). The line's gain
K_DL falls less than Icp rises from tt to ff, and the charge per ps near zero error is
about 1.3 times its value further out (the pulses' overlap), which the small step sees.
The tt and ss figures (26.1 and 16.5 MHz) leave room to trim Icp by about 10 % at every
corner, which would bring ff to about 27 MHz and ss to about 15 MHz.

## Attempt 3: the charge-pump mirror ratio

The PMOS mirror that feeds the Icp bank from the V-to-I (`Npc`, and `Npx` for the
`icp_p` bank, so that the replica amp's tails keep following Icp) went from 55/16 to
50/16 of the V-to-I current, 9.1 % less. The diode banks and their band law are as they
were. Icp falls by less than the ratio where the bank's diode voltage is highest (band 0,
and the low bands that lock at ss): there `Npc` has only 0.10-0.15 V across it, where its
current still follows its drain voltage, and the lower current lowers the diode voltage and
gives it back a little. Operating point of bias alone with a cp NMOS unit at 0.35 V drain (schematic), 55
against 50 fins at each bench loop lock point:

| corner, band, vctrl | Icp 55 fins (uA) | Icp 50 fins (uA) | ratio | `Npc` source-drain (V) |
|---|---|---|---|---|
| tt, 5, 0.398 V | 25.10 | 23.30 | 0.928 | 0.153 -> 0.164 |
| ss, 2, 0.398 V | 20.29 | 19.34 | 0.953 | 0.102 -> 0.111 |
| ff, 12, 0.437 V | 26.35 | 24.13 | 0.916 | 0.226 -> 0.236 |
| ff, 0, 0.35 V | 51.78 | 48.74 | 0.941 | 0.118 -> 0.132 |
| ff, 15, 0.35 V | 18.13 | 16.55 | 0.913 | 0.264 -> 0.272 |

The ratios match the fitted beta's (tt 0.931, ss 0.953, ff 0.911, below). Bench offset,
`signoff sim signoff/tomtapline.toml offset --corner C --out build/h-loop/offset-C`
(schematic); every offset row holds (|offset| at most 2 ps, mismatch at most 3 %, overlap
at most 40 ps):

| corner | Icp band 0 / band 15 at vctrl 0.35 V (uA) | Icp at the 0.425 V, 1.2 GHz point (uA) | static offset (ps) | cp mismatch (%) | overlap (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 30.65 / 11.54 (band 0 was 32) | 33.5 (band 4) | +0.682 | 0.430 | 25.51 | 53.6 |
| ss | 20.03 / 8.51 | 28.0 (band 1) | -0.600 | 1.574 | 36.02 | 48.3 |
| ff | 46.70 / 16.45 (was 49.30 / 17.99) | 36.5 (band 8; was 39.8) | +0.792 | 0.271 | 18.61 | 53.4 |

The earlier figures are from the CI run of commit ac8404b (tt) and from a `signoff sim` run
of bench offset at ff whose bias, cp, line stage and refbuf are those of commit 05ce455
(ff). At ff the charge per ps of phase error at the 1.2 GHz point fell by 8.2 % (0.0365
against 0.0398 fC/ps over the -6 to +10 ps pair).

Bench loop:

| corner | band, preset | beta | bw_mhz | attempt 2 | lock_err_ps | start_err_ps | beta_model | model_err_pct | settled after | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5, fast rail | 0.1435 | 24.18 | 26.13 | 0.645 | 187.7 | 0.1123 | 12.93 | 46 pairs | 1275 |
| ss | 2, fast rail, 4 held cycles | 0.0956 | 15.67 | 16.50 | 1.711 | 131.8 | 0.0654 | 15.55 | 63 pairs | 1711 |
| ff | 12, fast rail | 0.1596 | 27.14 | 30.05 | 0.717 | 157.1 | 0.1354 | 8.53 | 41 pairs | 1222 |

Runs: `signoff sim signoff/tomtapline.toml loop --corner C --out build/h-loop/loop-C`,
the three corners at once, one core each (schematic). No log of the three runs holds an
abort, a `timestep too small` or a singular-matrix warning. The tree was commit 05ce455
with this change to `spice/bias.sp`, and with a sizing change to `spice/pi.sp` in progress
in the working tree (the same at all three corners; the PI's input inverter, the line's
tap load, unchanged). `loop_bw` is met at every corner, and `lock_corners`, `lock_start`
and `model_agreement` still hold.

The ss figure fell by 5 % and the ff figure by 10 %, as Icp at their lock points. ff keeps
2.9 MHz to its limit and ss 3.7 MHz above 12 MHz. The bandwidth at the slow quarter points
is `doc/r7.md`'s.

Open: `Npc`'s small drain voltage in the low bands makes Icp there depend on the bank's diode
voltage, not on the fin ratio alone, so the 1 / (6 + k) law bends where ss locks. A
cascode or a lower diode voltage in the bank would restore it; not tried here
(`doc/notes/cp-bank-feed-headroom.md`).

## Attempt 4: the Icp feeds at 47 fins

Once every tap carried the pfd's and the PIs' loads and t0 came through a line stage,
bench loop at ff locked in band 11 at 433.2 mV with beta 0.1805 and 31.06 MHz (tt 22.66,
ss 16.18 MHz), over the 30 MHz limit (`signoff sim signoff/tomtapline.toml loop --corner
C`, tree of commit ac029c5 with those changes, build/me/loop3_C, schematic). The feeds
`Npc` and `Npx` in `spice/bias.sp` went from 50 to 47 fins, 6 % less Icp at every corner.
With them bench loop gave 21.41 MHz (tt) and 15.64 MHz (ss) in the clean-clone CI run of
commit 9683105, and 29.05 MHz at ff (beta 0.1699, band 11, 433.1 mV) in `signoff sim`
on commit 5a24985: met at every corner, ff with 0.95 MHz to spare. Bench offset still meets its rows: zero-charge phases
-1.19 to -0.35 ps (tt), -1.83 to -0.88 ps (ss), -0.18 to +0.82 ps (ff) (build/me/offset4_C).

## The 20 ps step read the loop slow

The pump's charge per ps of error rises as the error falls, and the first cycle after a
step removes only 7 to 10 % of it (the edge in flight sees part of the correction), so a
20 ps step fitted with e_n = -dT (1 - beta)^n from the first cycle read the loop slower
than it is at lock. Bench loop now reads `bw_mhz` from a 5 ps step (commit b67d642). On the
circuit of attempt 4 (feeds 47/16, Cloop 500 fF) it gave, schematic, `signoff sim
signoff/tomtapline.toml loop --corner C` (ff at 125 C with `--at temp=125`):

| corner | band | decay a cycle | `bw_mhz` | transform of the response | 20 ps step, CI run of commit 2f46e91 |
|---|---|---|---|---|---|
| tt | 5 | 0.8022 | 33.55 | 34.45 | 20.8 |
| ss | 1 | - | not read: the run was stopped for memory at 69 ns (every node kept, 4.2 GB, eight runs on the machine) | - | 15.5 |
| ff | 11 | 0.7332 | 45.72 | 47.41 | 28.3 |
| ff, 125 C | 10 | 0.7901 | 35.63 | 36.55 | - |

`loop_bw` fails at tt and ff. The lock deck now keeps only the five vectors it reads.

## Attempt 5: the Icp feeds at 35 fins

`Npc` and `Npx` from 47 to 35 fins (0.745). Icp fell to 0.76 of itself in band 15 and to
0.81 (ff), 0.83 (tt) and 0.86 (ss) in band 0 (bench offset, `icp_b0_ua`, `icp_b15_ua`):
`Npc`'s small drain voltage in the low bands gives some of it back, so the slow corner,
which locks in band 1, loses less than the fast one (band 11).

| corner | `bw_mhz` | transform | lock error (ps) | static offset (ps) | cp mismatch (%) |
|---|---|---|---|---|---|
| tt | 26.76 | 27.25 | 1.735 | -0.666 | 0.511 |
| ss | 20.27 | 20.41 | 2.627 | -1.971 | 1.994 |
| ff | 34.01 | 35.39 | 1.254 | -0.545 | 0.295 |
| ff, 125 C | 27.95 | 28.49 | 1.221 | - | - |

ff still misses. The ss static offset moved from -1.905 to -1.971 ps against its -2 ps
limit (the worst point, 0.275 V at 0.7 GHz), so the feeds go no lower.

## Attempt 6: Cloop 650 fF with the feeds at 35 fins

Cloop in `spice/cp.sp` from 500 to 650 fF lowers beta by the same 0.77 at every corner
without moving the zero-charge phase. Schematic, `signoff sim signoff/tomtapline.toml
BENCH --corner C`:

| corner | band | decay a cycle | `bw_mhz` | transform | lock error (ps) | settled after | static offset (ps) | cp mismatch (%) | overlap (ps) | rj (ps) | CPU of bench loop (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.8758 | 20.53 | 20.68 | 1.853 | 69 pairs | -0.666 | 0.511 | 24.12 | 2.133 | 2649 |
| ss | 1 | 0.9003 | 16.25 | 16.30 | 2.953 | 92 pairs | -1.971 | 1.994 | 33.99 | 2.685 | 3154 |
| ff | 11 | 0.8448 | 25.81 | 26.44 | 1.387 | 61 pairs | -0.545 | 0.295 | 19.08 | 1.998 | 2371 |
| ff, 125 C | 10 | 0.8687 | 21.74 | 21.94 | 1.375 | 66 pairs | - | - | - | - | 2507 |

`loop_bw` is met at tt, ss, ff and ff at 125 C; bench pfd's rows hold at every corner.
The CPU figures are from eleven runs sharing the machine's eight cores.
