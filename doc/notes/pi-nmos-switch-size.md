# PI: NMOS steering switches at ss against the diffusion they hang on vna and vnb

**Seen** (2026-12-20, bench pi, CI run of commit ac8404b, ss, schematic): a 2.68 ps rising
step (1.98 falling) at 223 -> 224 at 1.2 GHz, where unit 7 moves to B through three NMOS
switches in series (N7n, N6n, Nwn).

**Cause.** At ss (0.665 V, 125 C) an NMOS switch passing vnb has little gate drive, and at
1.2 GHz the band is low (band 1), so the DAC carries its largest current: the series
switches took the unit's source out of saturation.

**The other side.** The switches' diffusion is part of the capacitance on vna or vnb, and
the decode moves whole networks between them: at 127 -> 128 the z network (units 1-4)
and the w network (units 5-7) move from vna to vnb. The mix edge kicks vna and vnb through
the sources' gate-drain capacitance, and the node carrying more diffusion is kicked less,
so the carry reads heavy on rising edges and light on falling edges. Wider switches on z
or w make it worse.

**Runs** (scratch decks as in doc/notes/pi-b-dump.md, each code held two or three cycles;
rising 127 -> 128 at tt 0.7 GHz on a 0.411 ps mean, 223 -> 224 at ss 1.2 GHz on a 0.21 ps
mean; schematic):

| NMOS switches | 127 -> 128, tt 0.7 GHz | 223 -> 224, ss 1.2 GHz |
|---|---|---|
| all doubled (one fin per 4 LSB), bench pi, earlier PI | 0.56 ps | 0.12 ps |
| as ac8404b, bench pi (one cycle a code) | 0.465 ps | 0.85 ps |
| Nwn, N6n, N7n, N5n6, N5n5 doubled | 0.523 ps | 0.200 ps |
| those, and Nzn at 8 / 32 fins | 0.562 / 0.505 ps | |
| as ac8404b, N7n at 8 fins | 0.474 ps | 0.494 ps |
| as ac8404b, N7n at 8, N6n at 16 | 0.513 ps | 0.287 ps |
| as ac8404b, N7n at 16 fins | 0.487 ps (bench pi: 0.50 to 0.55 ps on codes 33-92) | 0.416 ps |

40 fF on vna and vnb moved the rising carry by 0.01 ps and the falling one from 0.19 to
0.30 ps; lvt diodes and sources on vna, vnb (lower node voltages, more gate drive for
the NMOS switches) removed the 2.68 ps step at 223 -> 224 together with every change above.

**Fix.** lvt diodes and sources; units 5-7's NMOS path to B (Nwn, N6n, N7n, N5n6, N5n5)
at one fin per 4 LSB, every other switch at one fin per 8 LSB. The last row's sizing
(only N7n widened) was run in bench pi at tt and gave alternating steps of 0.28 to 0.55 ps
over codes 33 to 92, where unit 7 reaches A through N7n: the wider switch loads dm6 and
dm7, which then do not settle within one cycle; it was not kept.

**Still open.** The rising 127 -> 128 carry stays about 0.1 ps heavy: 0.519 ps at tt and
0.554 ps at ff at 0.7 GHz in bench pi (the tree now), against the 0.5 ps limit.
31 -> 32 is light at ss 1.2 GHz (0.017 ps on a 0.21 mean): unit 1 reaches A through three
PMOS switches in series (N1p, N2p, Nzp).
