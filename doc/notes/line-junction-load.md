# Delay line stage: junction areas made the fast end fail at ss

**Seen** (schematic, tt, `benches/blocks/dl_stage_tb.sp` as it then was): with junction
areas and perimeters on every device (the per-fin rule of `spice/README.md`), the stage
at vctrl 0.35 V slowed from 70 to 96 ps in band 0 and from 257 to 303 ps in band 15.
Scratch stage-chain runs of that cut (three stages a band, each band on its own bias,
vctrl at the quarter points; not kept) gave a band-0 stage of 129 ps at ss 125 C and
0.425 V, i.e. fout_high ~3.9 GHz against the 4.8 GHz row.

**Cause.** The junctions added most of their load to the fixed part of the stage's
capacitance, which sets band 0. On `mid` sat the drains of the first inverter's
8 + 8 fins, the gates of the second's 8 + 8, and the band bank's 30 transmission-gate
fins, off or on; on `out` the second inverter's drains and the next stage's gates. The
cut also carried fixed capacitors (0.5 fF on `mid`, 1.0 fF on `out`) that had been
sized to set the first band step before the junctions were counted. Band 15 grew by
less (its bank capacitors dominate), so the band range shrank as well.

**What was tried** (the same stage-chain runs, ss 125 C unless stated):
1. Fixed capacitors out and a 4 + 4-fin switching pair (rvt/lvt): band 0 at 0.425 V
   86 ps, but the delay ratio between the quarter points in band 0 fell from 1.36 to
   1.28 and the overlap of bands 0 and 1 to 23 %. The ratio against the switching fins
   (rvt/lvt, no fixed capacitors): 8 fins 1.357, 6: 1.327, 4: 1.281, 3: 1.244, 2: 1.186.
   A small switching device limits the current during the early, low-Vgs part of a
   starved input edge, and that part does not scale with the bias current.
2. Starving device next to the output, switch at the rail (so that no charge sharing
   at `sn`/`sp` starts the edge): twice slower, ratio unchanged at 1.28. Dropped.
3. slvt switching pair: 4 fins 73 ps with a ratio of 1.39; 6 fins 83 ps, 1.45; 8 fins
   95 ps, 1.49. Six fins keep ~25 % of speed in hand at ss.
4. Bank unit 0.85 -> 0.6 fF, so that C0 is again about six units (the first band step
   ~17 %, overlap >= 50 %) with enough range for ff's slow end. Each bit's own switch,
   keeper and wire weigh about 0.1 fF, so the bit capacitors are 0.6, 1.37, 2.9 and
   6.0 fF: the band steps at tt 25 C, 0.35 V are 12.2-13.3 ps (`dl_stage_tb`; `line-bands.md`).

**Fix.** `spice/dl_stage.sp`: switching pair nmos_slvt / pmos_slvt 6 fins at minimum
length, no fixed capacitors, bank as in (4); starving devices unchanged (1:1 with the
bias diodes, twice minimum length). The stage keeps its 28 devices and has two
capacitors fewer. Figures: `line-bands.md`.
