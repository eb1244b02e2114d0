# Start-up sweep over the reference range

The sweep checks that no start ends in a harmonic or stuck lock anywhere in the
specification's reference range. At each corner it measures the blocks as bench `model`
does, then runs the edge-level start-up (`model/edges.py`) for every reference from 0.70
to 1.20 GHz in 10 MHz steps, from every band code at each control rail (0.20 and
0.50 V): 51 x 16 x 2 = 1632 starts a corner. A start runs its first lock attempt in its own
band with vctrl at its rail (no preset, no search), so the detector's code, the rail tests
and the timeout decide what happens next; the band search runs only after that attempt
fails, on an empty line with the PFD off. The detector's code follows its sampling law
(spice/fl_detect.sp, `edges.fl_code`). Run it with

    python3 benches/model.py --sweep --corner tt

(`make r3-sweep` runs the three corners). It needs `$PDK_ROOT` and prints one line for
each reference, then the starts that failed with the end of their sequencer log.

## Results

`benches/model.py --sweep` at each corner, as `make r3-sweep` runs it, on commit 737808b, blocks
measured at each corner on the schematic, start-up in the model:

| corner | starts | end at D = T | harmonic or stuck | no lock declared | bands locked in | latest lock | CPU s |
|---|---|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 1632 | 1632 | 0 | 0 | 0-13 | 2.001 us (0.70 GHz) | 277 |
| ss (0.665 V, 125 C) | 1632 | 1632 | 0 | 0 | 0-7 | 2.064 us (0.70 GHz) | 327 |
| ff (0.735 V, -40 C) | 1632 | 1632 | 0 | 0 | 1-15 | 1.989 us (0.70 GHz) | 264 |

How each start's first attempt, in its own band from its rail, ended (same runs):

| corner | locked there | harmonic code | stuck code | up held (rail) | dn held (rail) |
|---|---|---|---|---|---|
| tt | 761 | 421 | 0 | 364 | 86 |
| ss | 421 | 515 | 118 | 572 | 6 |
| ff | 1081 | 106 | 0 | 71 | 374 |

So the band-code and rail axes are exercised: at every corner a third to three quarters
of the starts fail their first attempt, by a harmonic or stuck code or at a rail, and
every one of them recovers to D = T. No start ended on the lock timeout. The latest lock
comes from a failed first attempt followed by the search and its preset waits, which
scale with the reference period; the specification's cold start is 40 us.
