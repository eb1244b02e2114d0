# Jitter bench: PWL charge kicks moved unkicked edges by 0.24 ps

**Seen in:** benches/jitter.py, the line deck's kicked transient, tt, 2026-12-20.

**Symptom:** charge kicks written as PWL current pulses (0.5 ps ramps, 1 ps flat) gave
edge shifts of +-0.2 ps at the reference buffer's nodes with no pattern over the kick
times. The same deck with every kick at zero charge (same PWL corners) moved the t3 edge
of those cycles by up to 0.24 ps and of the stage's cycles by up to 0.05 ps, against
under 1e-6 ps between unkicked cycles.

**Cause:** with the OSDI BSIM-CMG model the step stays at the largest step (5 ps): trtol=1
and reltol=1e-4 changed neither the step count nor the offsets. Every PWL corner is a
breakpoint, after which ngspice cuts the step and grows it again, so the time grid of
that cycle is shifted against the reference cycle's until the next clock breakpoint.
The buffer's 6-15 ps edges, sampled every 5 ps, then land at other grid phases.

**Fix:** each kick is a behavioural current source, a Gaussian pulse of 3 ps sigma, which
sets no breakpoint. At 0.6 of the largest step its charge integrates exactly on any grid
phase. The shifts then agree within 0.04 ps with the difference between a kicked run and
its zero-charge twin (the other remedy, at twice the run time).
