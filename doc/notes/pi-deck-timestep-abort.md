# PI block deck aborted at a 2 ps time step

**Seen in:** benches/blocks/pi_tb.sp, first version, 2026-12-20, tt.

**Symptom:** `doAnalyses: TRAN: Timestep too small; time = 1.605e-08, timestep = 2.5e-24:
trouble with node "vc7#branch"`, `run simulation(s) aborted`. The same deck ran at a 1, 3,
4 and 5 ps largest step; with the code edges at 20 ps instead of 10 ps and with rshunt
it still aborted at 2 ps, at the same instant.

**Cause:** most likely the breakpoint arithmetic of a long periodic PULSE source, as in
doc/notes/sizing-pulse-breakpoint.md (a long 1 GHz PULSE source aborts ngspice with
"Timestep too small"): the deck drove its reference with `pulse(... 1n)` for 18 periods,
and the abort fell on a code change 150 ps before a pulse edge. Not traced in ngspice's
source.

**Fix:** the deck and the sign-off bench (benches/pi.py) drive the reference with an explicit
PWL, one segment per edge, and the bench fails on `aborted` or `timestep too small` in the
log (run.py fails on `aborted`). The deck now runs at 1 ps and the bench at 5 ps, both
clean; the PWL deck was not re-run at 2 ps, so whether the PULSE source was the whole
cause is not shown. Scratch decks that kept the PULSE source aborted the same way at 8
and 10 ps (time 3.17 ns, trouble with node "rin", the source's node).
