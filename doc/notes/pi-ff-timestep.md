# PI bench aborts at ff with a 5 ps step

**Seen in:** benches/pi.py, 2026-12-20, ff (0.735 V, -40 C); tt and ss ran at 5 ps.

**Symptom:** `doAnalyses: TRAN: Timestep too small; time = 4.875e-10, timestep =
6.25e-24: trouble with node "b0"`, in the first probe run, at the PI's first rising output
edge. The same deck ran at a 3, 2 and 1 ps largest step; at 4 ps it aborted at 0.489 ns;
gear instead of trap, trtol=1, gmin=1e-15, rshunt 1e8 instead of 1e9 did not help. With
the PI taken out, or with the dl_stage replaced by a plain inverter driving the PI, 5 ps
ran (hand runs in the bench's run folder build/pi/ff).

**Cause:** not found. The abort needs the dl_stage tap and the PI together, at -40 C, and
a step above ~3 ps; b0 (a band bit, 200 ohm from a level) only names where Newton gave up.
Scratch decks with a PULSE reference aborted the same way at tt with 8 and 10 ps steps,
and the bench (PWL reference) at tt with 8 ps (20.16 ns, node b0 again).

**Fix (workaround):** the bench runs each transient at 5 ps and, on this abort only,
repeats it once at 2 ps (`RETRY_STEP`) and says so on a `# pi:` line. The ff run then
costs more time. The later ff runs of bench pi (the CI run of commit ac8404b and the runs
in build/h-pi, 2026-12-20) needed no repeat.
Open: the cause. A fixed smaller step at every corner would avoid the repeat at the cost
of run time at tt and ss (not run).
