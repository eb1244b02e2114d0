# The model's beta at small signal

The own row `beta_ratio` (0.85 to 1.15) holds the model's beta, K_DL (dQ/de) / Cloop from
block decks at bench loop's lock point, to the beta of a first-order fit to the
transistors' response to bench loop's reference period step. Since that step is 5 ps (the
small-signal bandwidth, `doc/attempts/loop-bw-ff.md`) the model's beta reads 14 to 27 %
under the transistors'.

| attempt | what | figure | run |
|---|---|---|---|
| 1 | dQ/de from the pfd deck 5 ps either side of zero error, where it was 10 ps (`blockfig.measure_beta`, `gain_e`) | `beta_ratio` 0.861 (tt), 0.751 (ff), 0.827 (ff, 125 C) with the Icp feeds at 47/16 and 500 fF; 0.814 (tt), 0.773 (ss), 0.733 (ff), 0.790 (ff, 125 C) at 35/16 and 500 fF; 0.786 (tt), 0.718 (ss), 0.705 (ff), 0.753 (ff, 125 C) at 35/16 and 650 fF | `signoff sim signoff/tomtapline.toml loop --corner C` on commit b67d642 (ff at 125 C: 9e00cc8) and on it with 35-fin feeds (schematic) |
| 2 | the pfd deck (pfd into cp on bias, vctrl held) at 1, 2, 3, 5 and 10 ps either side of zero, 3 ps and 1 ps steps; ff, band 11, 432.4 mV, 47/16 | dQ/de 31.9 (2 ps), 31.4 (3 ps), 29.7 (5 ps) uA at 3 ps steps; 33.8 uA at 1 ps either side at 1 ps steps (21.2 at 3 ps steps); at 2 ps either side and 1 ps steps a kit flop stopped the run on the time step | decks written by `blockfig.pfd_deck` with the gain step and the time step changed, run by hand (not committed) |
| 3 | the same decks with vctrl free on the cp's own Cloop (no holding source), errors of -5 to +5 ps in single cycles between zero-error cycles; the change of vctrl over each pulse cycle less that of the zero-error cycles, times the 401.8 fF bench loop measured | 27.9 to 34.1 uA at 2 ps steps over errors of 1 to 5 ps either way; at 3 ps steps 6.3 to 42.5 uA, where the zero-error cycles moved vctrl +0.017 and -0.034 mV a cycle at the two steps | as attempt 2, by hand |

In the lock run itself (bench loop at ff, 47/16, 500 fF, 2.5 ps steps) vctrl moved
0.4065, 0.3852, 0.3148, 0.2434, 0.2112 and 0.1809 mV over the pulses of the pairs at
-4.89, -4.41, -3.44, -2.66, -2.05 and -1.54 ps from the lock error: 33.4, 35.1, 36.8,
36.8, 41.4 and 47.2 uA of charge per second of error on 401.8 fF, where every block deck
above reads 28 to 34 uA. The line's delay moved 2.39 ns/V over the first of those pairs
against 2.229 ns/V from the line deck. So the charge per cycle in the loop rises steeply
under 3 ps of error, which no block deck with 15 ps source edges into the PFD shows; the
block decks' own spread between 1, 2 and 3 ps time steps at those errors is as large as
the gap. Not found yet: whether the loop's line-like edges into the PFD, the line's taps
pulling the bias as the pump acts, or the time step itself makes the difference. The row
stays pending with these figures.

## Read from a settled loop

Most of the gap came from the transistors' side. Bench loop stepped with about 1 ps of
the start still left on the step's side and fitted its first-order beta against the mean
of the five errors before the step, which read the transistors' beta fast. Since it fits
the settled error and what is left of the start (`doc/attempts/loop-bw-ss.md`),
`beta_ratio` reads 0.999 at tt, 0.981 at ss and 0.839 at ff (`signoff sim
signoff/tomtapline.toml loop --corner C` on commit 0862959 with the settled fit and Cloop 550 fF;
model against schematic). ff stays pending: there the model's block decks still
read less charge per ps of error than the loop shows under 3 ps, as above.
