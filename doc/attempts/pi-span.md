# PI span: pi_span (at least 6.6 % of T) missed at ss

Bench pi through `signoff sim` (schematic), 2026-12-20; span_t_pct is the least of the
four curves (rising and falling edges at 0.7 and 1.2 GHz). Trees as in
doc/attempts/pi-step.md; runs in build/h-pi.

| tree | tt | ss | ff | least curve at ss |
|---|---|---|---|---|
| CI run of commit ac8404b | 6.782 | 6.510 | 6.591 | 0.7 GHz rising |
| (1) lvt diodes, NMOS switches doubled | 6.762 | 6.424 | 6.609 | 1.2 GHz rising |
| (3) B's PMOS ea switch on mix, starvers 9/7 | 7.051 | 6.417 | | 1.2 GHz rising |
| (4) as (3), starvers 10/8 | 6.328 | 5.673 | | 1.2 GHz rising |
| (5) as (4), NMOS starver 7 (the tree now) | 6.804 | 6.289 | 6.940 | 1.2 GHz rising |

Curves of (5): tt 1.2 GHz 7.12 / 6.80 % (rising / falling), 0.7 GHz 7.33 / 6.92 %; ss
1.2 GHz 6.29 / 6.35 %, 0.7 GHz 6.82 / 6.63 %; ff 1.2 GHz 7.43 / 6.97 %, 0.7 GHz 7.48 /
6.94 %.

**Cause.** Before (3) a share of the span came from the bend of the rising curve (the
discharge of B's PMOS switch nodes into mix, doc/notes/pi-b-dump.md). With a straight
curve the span is the mixing law's 255 / 351 of Delta, so Delta had to grow: starvers
of 9/7 fins against the line's 8/6 reach 6.6 % at tt but not at ss. Delta / T at ss
comes out 8 to 12 % below tt in every run (1.2 GHz rising: 6.42 against 7.05 in (3), 6.29
against 7.12 in (5)), and at 0.7 GHz the steps bound the span from above: a span of
7.4 % gives a mean step of 0.41 ps, and the largest step (a thermometer carry) is about
1.25 of the mean. Scaled from (5), not run: a Delta large enough for ss (about 5 % more)
would take tt's 0.7 GHz rising span to about 7.7 % and its 127 -> 128 step to about
0.55 ps.

**Tried.** Starvers 9/7 (3), 10/8 (4), 10/7 (5). A bleed of 32 instead of 48 LSB (scratch,
ss 0.7 GHz, starvers 11/9: rising 5.95 %, falling 6.78 %) raises the span by widening the
code's share of the current, at the cost of A's diode current at code 255, where the
settling is already slowest; not taken further. Cmix 7 or 8 fF: less span.

Open: why Delta / T falls at ss. The B stage is one starved inverter with the line's
band bank and lvt / rvt switches, the line stage two with slvt switches; how each part's
delay moves with the corner was not separated.

## Both temperature ends (2026-12-21)

Runs as in the last section of doc/attempts/pi-step.md (schematic, build/h_pi). Span as
% of T, rising / falling; the 1.2 GHz figures come from runs of codes 0 and 255 (code 255
measured 1.5 cycles after its change), the 0.7 GHz figures from the code ramp.

| corner, temperature | 1.2 GHz | 0.7 GHz | span_t_pct |
|---|---|---|---|
| tt, -40 C | 7.42 / 6.92 | 7.78 / 7.32 | 6.919 |
| tt, 125 C | 6.19 / 6.01 | 6.71 / 6.45 | 6.008 |
| ss, -40 C | 7.31 / 6.95 | 7.97 / 7.44 | 6.954 |
| ss, 125 C | 6.25 / 6.31 | 6.60 / 6.37 | 6.252 |
| ff, -40 C | 7.37 / 6.84 | 7.44 / 6.96 | 6.837 |
| ff, 125 C | 6.36 / 6.13 | 6.63 / 6.30 | 6.130 |

**Cause.** The span falls by 12 to 15 % from -40 C to 125 C at every corner, and Delta
(ea -> eb) falls with it: at tt, 1.2 GHz Delta is 9.2 and 10.8 % of T at -40 C against
8.3 and 9.6 % at 125 C for the two edges (scratch runs, build/h_pi/span). Every hot end
misses 6.6 %, every cold end meets it. A Delta large enough for 125 C (about 10 % more)
would raise the cold 0.7 GHz mean step from 0.41 to 0.45 ps to 0.45 to 0.49 ps, and the
falling carries (1.1 to 1.24 LSB, doc/attempts/pi-step.md) then exceed 0.5 ps: the two
rows can't both be met while Delta / T moves this much with temperature.

**Tried** (scratch, lock points and end-code runs only, tt): slvt switches in the B
stage, as the line has (Npid, Nnid), in case their threshold set the temperature
dependence: span 7.08 / 6.87 % at -40 C and 5.91 / 6.01 % at 125 C at 1.2 GHz, the same
ratio of 1.14 as with lvt / rvt switches (6.92 / 6.01). With 9 / 6 starver fins as well:
8.07 / 7.47 and 6.71 / 6.46 %, ratio 1.16. Not kept.

Open: what in the B stage against the line stage moves Delta / T by 12 % over
temperature. The B stage is one starved inverter driven by a sharp edge (ea) with a
restoring rvt inverter; the line stage two starved inverters driven by starved edges.
