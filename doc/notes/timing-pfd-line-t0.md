# PFD: the offset that refbuf's sharp edge had hidden

**Failure.** Once t0 came through a line stage (doc/notes/loop-first-stage-edge.md), bench
offset, with t0 built the same way, read the zero-charge phase late at every lock point:

| corner | 0.275 V, 0.7 GHz | 0.35 V, 1.0 GHz | 0.425 V, 1.2 GHz |
|---|---|---|---|
| tt | +2.61 ps | +2.28 ps | +3.03 ps |
| ss | +2.59 ps | +3.08 ps | +3.31 ps |
| ff | +1.14 ps | +1.26 ps | +2.64 ps |

(`signoff sim signoff/tomtapline.toml offset --corner C`, commit ac029c5 with t0's stage;
schematic), against the own rows' +-2 ps.

**Cause.** The dn side of the pfd's output gate has one inversion more than the up side,
and `Ndxp`'s strength had been chosen (6 fins) while t0 still came sharp from refbuf, whose
earlier crossing of the squarers' low threshold made up about 2.5 ps of the difference.
With equal line-like edges on both inputs nothing made it up.

**Fix.** `Ndxp` at 4 fins starts the dn pulse later. Bench offset then gave these
zero-charge phases (same runs, in a copy of the tree with only that change):

| corner | 0.275 V | 0.35 V | 0.425 V | cp mismatch | overlap |
|---|---|---|---|---|---|
| tt | -1.19 ps | -0.39 ps | -0.36 ps | 0.43 % | 24.2 ps |
| ss | -1.81 ps | -1.17 ps | -0.90 ps | 1.57 % | 34.2 ps |
| ff | +0.75 ps | +0.78 ps | -0.20 ps | 0.27 % | 19.0 ps |

5 fins gave +0.68 to +1.84 ps. The lock error shifts every output period: with the line
off by e, the period that spans t8 to t2 is 3e/4 short and the others e/4 long, so a
centred offset also keeps the period error at mid codes down.
