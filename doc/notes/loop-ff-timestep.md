# Loop: time-step aborts at ff with every tap loaded alike

**Failure.** After fl_detect took its taps through inverters and t0 and the odd taps got
those inverters' copies (doc/notes/loop-detector-tap-load.md), bench loop at ff stopped on the time step: four of its six line
probes (`line_b7_fast_quarter`, `line_b11_fast_quarter`, `line_b13_fast_quarter`,
`line_b11_slow_quarter`) and the lock run 3.06 ns into the run, each with "Timestep too
small ... trouble with node gate", after singular-matrix warnings on internal nodes of the
pfd's kit flops (`xtop.xpfd.xarm.n_d_3`, `xtop.xpfd.xfdn.n_m14_g`) (`signoff sim
signoff/tomtapline.toml loop --corner ff`, tree of commit b9a9093 with the Icp feed at
47 fins; schematic). The same bench ran through at ff on the tree before the tap buffers.

**Cause.** Not found. The kit's BSIM-CMG has no Newton limiting, and a runaway iterate
at one time point makes every shorter step fail from it (doc/notes/device-limiting.md);
which device starts it here was not followed.

**Fix.** The tap buffers were taken out again, which is the tree on which bench loop ran
through at ff before. A line probe that stops on the time step now runs once more at a
2 ps largest step, and a lock run once more from the start at 2.5 ps; the bench says so
on its progress lines. The lock run's retry costs about twice its CPU.
