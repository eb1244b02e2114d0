# Bands bench: over its 3-minute run-time budget

**Seen** (2026-12-20, `signoff sim signoff/tomtapline.toml bands --corner tt`, this
machine with five other simulations running): both temperatures together took 6.6 min
of wall time and 11.6 min of CPU, i.e. ~5.8 min of CPU per corner-temperature against
the architecture's 3 min; ss took longer (its delays are ~40 % longer).

**Cause.** The line with its dummy stage, the PI-input loads and the bias is ~360
BSIM-CMG instances; the model costs ~7 us per instance per Newton iteration, ~3.3
iterations per time point, and the largest step must stay at 5 ps (longer steps lose
Newton at the bias node pa: `line-op-convergence.md`). Each operating point costs 1,000-
3,000 iterations (gmin stepping is always needed with this model). 16 bands x 3 to 5
control voltages x (delay + 0.3 ns) is 110-200 ns of transient.

**Done so far.** One transient and one operating point per band (vctrl stepped by a PWL
source, 0.25 ns of settling per step, each step ~1.08 x the expected delay from the two
bands before); the rails 0.50/0.20 V only in bands 0, 5, 10 and 15; the transmission-gate
band switches removed the need to precondition the line. **Open:** a further 2x. Ideas,
none tried yet: find the model's Newton trouble at pa so that 10 ps steps hold (halves
the time points); split the 16 bands over two processes (CI has the cores, but signoff
already runs the two temperatures side by side).
