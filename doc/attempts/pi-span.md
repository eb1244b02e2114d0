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
