# Loop: the period step that did not come

**Failure.** With 40 pairs recorded after the step, bench loop at tt, ff and ff 125 C
stopped after settling with "t0 edges do not follow the reference source's edges"
(`signoff sim signoff/tomtapline.toml loop --corner C`, 2026-12-23, schematic). The
reference period had stayed 1 ns: the step was never applied.

**Cause.** ngspice answered the bench's `alter @vref[pwl] = [ ... ]` with "alter: too many
args." and left the source as it was. The bench passed every reference edge left in the
source, up to the end of its cycle bound (150 settling and 40 stepped cycles): 1,128
values where the ff run settled after 53 pairs. The 14 pairs recorded before had kept
the vector under that limit (608 values after the ss run's 92 pairs).

**Fix.** The altered vector holds only the edges the run still reaches (44 cycles, 354
values), and a bench error is raised on "too many args" in any ngspice answer.
