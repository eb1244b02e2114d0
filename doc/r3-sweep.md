# Start-up sweep over the reference range

The sweep checks that no start ends in a harmonic or stuck lock anywhere in the
specification's reference range. At each corner it measures the blocks as bench `model`
does, then runs the edge-level start-up (`model/edges.py`) for every reference from 0.70
to 1.20 GHz in 10 MHz steps, from every band code at each control rail (0.20 and
0.50 V): 51 x 16 x 2 = 1632 cold starts a corner. Run it with

    python3 benches/model.py --sweep --corner tt

(`make r3-sweep` runs the three corners). It needs `$PDK_ROOT` and prints one line for
each reference, then the starts that failed with the end of their sequencer log.

## Results

Hand runs of `benches/model.py --sweep` at tt, ss and ff on the working tree as this page
was written, while the line stage, charge pump and PFD were still being retuned
(schematic blocks, model start-up). Rerun the sweep after any change to a block.

| corner | starts | end at D = T | harmonic or stuck | no lock declared | bands locked in | latest lock | CPU s |
|---|---|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 1632 | 1632 | 0 | 0 | 3-10 | 1.601 us (0.70 GHz) | 138 |
| ss (0.665 V, 125 C) | 1632 | 1632 | 0 | 0 | 0-5 | 1.601 us (0.70 GHz) | 142 |
| ff (0.735 V, -40 C) | 1632 | 1632 | 0 | 0 | 9-15 | 1.601 us (0.70 GHz) | 130 |

The latest lock is set by the three preset waits of 64 logic cycles, which scale with the
reference period. Adding calibration, 1666 logic cycles, a cold start at 0.70 GHz takes
1.60 + 9.52 = 11.1 us, and at 1.20 GHz 0.93 + 5.55 = 6.5 us, against 40 us.

Every start of a corner and reference ends in the same band with the same lock time.
The sequencer's reset presets vctrl and searches from the top, so the start band and
rail matter only through the preset's settling, and 64 logic cycles are at least ten
preset time constants (tau 16.7 ns at tt, 20.1 ns at ss, 9.8 ns at ff). At ff the
references up to 0.88 GHz lock in band 15, the slowest, so ff has no band to spare at the
low end.
