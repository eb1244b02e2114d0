# A long 1 GHz PULSE source aborts ngspice with "Timestep too small"

**Seen in:** the first cut of the starved-inverter sizing deck (sizing/sweep_starved.sp.in),
2026-12-20, tt, a transient of 16 ns.

**Symptom:** `doAnalyses: TRAN: Timestep too small; time = 1.61e-08, timestep = 2.5e-24:
trouble with node "vdrv#branch"`, `run simulation(s) aborted`; ngspice 45 then exited
with code 1 in batch mode (this deck had no `.control` block).

**Cause:** the abort falls exactly on an edge of the periodic source
`PULSE(0 {vdd} 100p 15p 15p 485p 1000p)` after many periods, with a time step of
2.5e-24 s: two breakpoints a rounding error apart. A scratch deck with only that source,
200 ohm and one inverter reproduced it (at 18.1 ns with a 2 ps largest step; 16.0 ns
with a zero delay). It depends on the exact numbers: 20 ps edges, a 200 ps delay, or a
5 ps largest step each ran through in that scratch deck. So the cause is most likely
ngspice's breakpoint arithmetic for PULSE periods; it was not traced in the source.

**Fix:** the deck drives its 1 GHz copy with a PWL of four periods and then holds it,
so it has a bounded number of breakpoints; the run completes. Long periodic stimuli in
other benches may meet the same abort: check the log (the script here fails the run on
`aborted` or `timestep too small`).
