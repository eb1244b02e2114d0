# PI steps: pi_step (at most 0.5 ps) and pi_monotonic (0) missed

Bench pi through `signoff sim` (schematic, 256 codes at 0.7 and 1.2 GHz, 5 ps step), one
corner at a time, 2026-12-20. step_max_ps is the largest |step| of the four curves,
nonmono the wrong-way steps over 0.05 ps. Runs in build/h-pi.

| tree | tt step / nonmono | ss step / nonmono | ff step / nonmono | CPU s a corner |
|---|---|---|---|---|
| CI run of commit ac8404b | 0.555 / 0 | 2.684 / 1 | 0.464 / 0 | 665, 833, 692 |
| (1) lvt diodes and sources, every NMOS switch doubled, BIG_MOVE 8, MIN_FREE 100 ps (prev/) | 0.561 / 0 | 0.585 / 20 | 0.583 / 0 | 623, 521, 616 |
| (2) as (1), one cycle a code only with 120 ps free (pi-ss) | | 0.585 / 0 | | 656 |
| (3) B's PMOS ea switch on mix, B NMOS pair 6 fins, switches of ac8404b, starvers 9/7 (k9d) | 0.521 / 0 | 0.851 / 4 | | 567, 570 |
| (4) as (3), units 5-7's NMOS doubled, starvers 10/8, MIN_FREE 150 ps (k13) | 0.490 / 0 | 0.482 / 0 | | 525, 682 |
| (5) as (4), NMOS starver 7 fins (k15, the tree now) | 0.519 / 0 | 0.534 / 0 | 0.554 / 0 | 540, 670, 532 |
| (6) as (5), w network back to ac8404b sizes, N7n 16 fins (k23) | 0.554 / 0 | | no figure | 571 |

**Causes found and what each change did.**
- (1), ss: 223 -> 224 at 1.2 GHz (2.68 ps in the CI run) came from unit 7's three NMOS
  switches in series with little gate drive at ss; lvt diodes removed it, and doubling
  only units 5-7's NMOS path keeps it away at ss, 1.2 GHz, where the DAC current is
  largest (doc/notes/pi-nmos-switch-size.md). Doubling every NMOS switch made 127 -> 128
  worse at tt and ff (0.56, 0.58 ps).
- (1), every corner: the rising curve bent (slope 1.23 of the mean at the low codes,
  0.91 at the high), so the low codes stepped 0.50 to 0.585 ps at 0.7 GHz: B's PMOS source
  kept discharging its switch nodes into mix while A pulled it down
  (doc/notes/pi-b-dump.md). (3) straightened it (per 32 codes within 1 to 2 % of the mean).
- (1), ss: 20 wrong-way steps at 1.2 GHz with 119 ps from the code change to the next tap
  edge, 4 in (3) with 134 ps: the DAC had not settled. Two cycles a code below 150 ps
  free (the logic holds a code at least four reference periods) gave none in (4) and (5)
  (doc/notes/pi-code-change-settle.md).
- (3), (5), tt and ff: the largest step left is a thermometer carry, 127 -> 128 on rising
  edges: 0.519 ps (tt) and 0.554 ps (ff) on a 0.41 to 0.42 ps mean at 0.7 GHz in (5), while
  the same carry on falling edges is 0.188 ps at tt. Scratch runs (codes held two cycles) gave 0.523 / 0.188 with Nzn at 16 fins,
  0.562 / 0.232 at 8, 0.505 / 0.145 at 32, and 0.502 / 0.264 at 32 with 40 fF on vna
  and vnb: the rising and falling edges see the carry from opposite sides. The diffusion
  on the z and w networks, which moves from vna to vnb at this carry, sets it
  (doc/notes/pi-nmos-switch-size.md): with w back at the sizes of ac8404b and only N7n
  widened (6), the scratch run gave 0.487 ps at tt, but bench pi gave 0.50 to 0.55 ps on
  codes 33 to 92 (alternating around the mean: the wider N7n loads dm6 and dm7, which
  settle within one cycle no longer), and at ff the operating point of one lock run
  needed source stepping after a singular-matrix warning, which the bench then still
  failed (doc/notes/pi-ff-op-singular.md). (5) is kept.
- (5), ss, 0.7 GHz: 127 -> 128 0.534 ps, and codes near the top reached by a 4-LSB move
  read up to 0.14 ps off (245 -> 246: 0.519 ps) with one cycle a code and 350 ps free: A's
  diode carries its least current there and settles slowest.

**Scratch runs** (build/h-pi/scratch, bench pi's deck with the lock points of the runs
above, codes 0-8 and around every carry, each held two cycles; schematic): the rising
curve's bend did not change with 10 fF on vna, vnb, vpa, vpb, with 10-fin ea and eb
inverters, or with lvt or slvt PMOS sources, and eased from 1.23 to 1.17 with 7 fF on
mix. The B cell's switch as one device driven by NOR / NAND gates of n1 and s1, or with
its source at the rail and both switches on mix, made the binary carries light on rising
edges (63 -> 64 0.13 ps on a 0.28 mean). Halving B's NMOS pair to 6 fins took the
falling span's excess over the rising one from 17 % to 11 %, 4 fins to 5.5 %; a 6-fin
PMOS eb switch lowered the rising span instead.

Open: the 127 -> 128 carry on rising edges (tt and ss), and the settling at the top codes
at ss.

## One switch a carry, both temperature ends (2026-12-21)

Bench pi through `signoff sim ... pi --corner C --at temp=-40,125` (schematic), on the
working tree after commit ac029c5 with the PI of `doc/notes/pi-carry-cold.md`: every
thermometer unit through one switch a side, all units with the binary units' switch
polarity, the binary NMOS switches at one fin per 4 LSB. The bench now ramps every code
at 0.7 GHz only and takes the 1.2 GHz span from runs of codes 0 and 255. Runs in
build/h_pi (pi_tt, pi_ss, pi_ff_m40, pi_ff_125); step_max_ps is the largest |step| of
the two 0.7 GHz curves, nonmono the wrong-way steps over 0.05 ps.

| corner, temperature | step_max_ps | where (edge, code) | nonmono | mean step r / f |
|---|---|---|---|---|
| tt, -40 C | 0.507 | falling, 31 -> 32 | 0 | 0.436 / 0.410 ps |
| tt, 125 C | 0.435 | falling, 47 -> 48 | 0 | 0.376 / 0.361 ps |
| ss, -40 C | 0.498 | falling, 239 -> 240 | 0 | 0.447 / 0.417 ps |
| ss, 125 C | 0.448 | falling, 223 -> 224 | 0 | 0.370 / 0.357 ps |
| ff, -40 C | 0.502 | falling, 47 -> 48 | 0 | 0.417 / 0.390 ps |
| ff, 125 C | 0.434 | falling, 63 -> 64 | 0 | 0.371 / 0.353 ps |

**What the two versions of the PI did.** The first version (units driven from the
inverted thermometer lines, NMOS switch on A, PMOS on B; build/h_pi/pi_tt_v2) gave
0.642 ps at tt, -40 C: every carry but 127 -> 128 read 1.25 to 1.47 LSB on rising edges,
and 127 -> 128, the one unit driven by c7 with the binary units' polarity, 0.97. With
every unit's polarity as the binary units' the rising carries read 0.95 to 1.06 LSB.

**Cause of what is left.** The cold ends miss or nearly miss, because the span in ps is
largest there (a mean step of 0.41 to 0.45 ps at 0.7 GHz): the largest steps are now on
falling edges, where every thermometer carry reads 1.06 to 1.24 LSB (heaviest at the low
codes: 31 -> 32 1.24, 63 -> 64 1.19 at tt, -40 C) and the binary carries at bit 4
(47 -> 48, 79 -> 80) up to 1.17; the same carries on rising edges read 0.89 to 1.06. The
DAC's DC carries are within 1.01 to 1.03 LSB (`benches/blocks/pi_carry_tb.sp`), so the
excess is in the transient, on the edge driven by the PMOS copies of the diodes (vpa,
vpb). Not traced further.

**Tried** (scratch ramps at tt, -40 C, codes around 32, 48, 128 and 224 each held one
cycle as in the bench, build/h_pi/ts; falling steps in LSB):

| thermometer NMOS switch to B | binary NMOS to B | 31 -> 32 | 47 -> 48 | 127 -> 128 | 223 -> 224 | largest other, codes 29-49 |
|---|---|---|---|---|---|---|
| 8 fins (the tree) | one fin per 4 LSB | 1.19 | 1.09 | 1.07 | 1.07 | 1.14 (29 -> 30) |
| 16 fins | one per 4 LSB | 1.14 | 1.09 | 1.03 | 1.03 | 1.15 |
| 32 fins | one per 4 LSB | 1.05 | 1.10 | 0.99 | 0.98 | 1.18 |
| 16 fins | one per 2 LSB | 1.18 | 1.09 | 1.07 | 1.07 | 1.15 |

A wider thermometer NMOS switch lightens the falling carries (and makes the DC carries
heavier: 1.04 to 1.05 LSB at 16 fins), but the binary steps at the low codes stay at
1.10 to 1.18 LSB: the falling curve is steeper at the low codes as a whole, so the
largest step would move, not shrink. Not kept.
B's NMOS pair (Nnib, Nncb) at 4 fins instead of 6 took the falling steps at the low
codes to 1.06 to 1.12 LSB, but bent the rising curve (0.87 LSB a step at the low codes,
1.13 to 1.21 at the top, rising span 20 % up); at 9 fins the rising curve bent the other
way (1.21 to 0.80) and the falling steps rose to 1.15 to 1.21. The 6-fin pair stays.
B's PMOS switches (Npib, Npcb) at 8, 9 and 10 fins instead of 12 straightened the
falling curve at the low codes (steps 1.03 to 1.15 LSB) but raised the falling span by 8,
5 and 3 % and made the top codes heavier (up to 1.18 LSB at 8 fins): the largest falling
step in ps stayed 0.49 ps (10 fins) or grew (0.51 ps at 9 fins). At 18 fins the falling
span fell 6 % and the low-code steps rose to 1.21 LSB. The 12-fin switches stay.

Open: the falling curve's slope at the low codes (0.507 ps at tt, -40 C and 0.502 ps at
ff, -40 C).
