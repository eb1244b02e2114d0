# Bench loop over its CPU budget

The CI budget gives bench loop 18 CPU-minutes (1,080 CPU-s) a corner (12 before the shares were set on measured costs). Figures are the bench's own
`cpu_s` (schematic, whole transistor deck, one thread).

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | the first loop: three held reference cycles before the release, a 3 ps largest step, a fixed-length run | about 33 CPU-minutes a corner at tt; ff aborted | first loop's hand runs (`doc/notes/loop-cpu.md`) |
| 2 | one held cycle, the step in the period right after the settling test passes and 10 cycles after it, line probes stopped after the first line edge, a 5 ps largest step | 1,375 / 1,814 / 1,313 CPU-s at tt / ss / ff | CI run of commit ac8404b |
| 3 | an 8 ps largest step with a 300 ps supply ramp, kit's model | 22 % less CPU a simulated ns over 5 ns; a 10 ps step lost Newton within 0.1-4 ns | hand runs of the tt deck (`doc/notes/loop-cpu.md`, `doc/notes/loop-timestep.md`) |
| 4 | Newton limiting in the device model, 8 and 10 ps largest steps | runs through at 8 and 10 ps, but an evaluation costs 20 % or more extra: 10 ps saves about a fifth at tt and 4 % at ff, and moves the line's edges by up to 2.67 ps against a 2.5 ps run (5 ps: 0.42 ps) | hand runs of the tt and ff decks (`doc/notes/device-limiting.md`) |
| 5 | Icp trimmed 9 % (for the bandwidth); the same bench | 1,179 / 1,600 / 1,150 CPU-s at tt / ss / ff | CI run of commit 61ff33f |
| 6 | the PI's carries reworked (136 devices a PI, against 106), t0 through a line stage, t1..t7 with the pfd's fb load: a deck of 2,606 devices, the eight PIs 1,088 of them | 2,592 / 3,474 / 2,672 CPU-s at tt / ss / ff (55, 79, 52 ns of lock run) on a machine shared with up to eight other simulations; a lock run that stops on the time step now runs again at 2.5 ps (doc/notes/loop-ff-timestep.md) | build/me/loop3_C, tree of commit ac029c5 with those changes |

**Cause.** The deck holds about 13,000 circuit equations; a Newton iteration costs about
20 ms, 84 % of it in device evaluation, and a time point about four iterations. The
step is set by edge accuracy at 5 ps, so a simulated ns costs 17-25 CPU-s, and a lock run
needs 50-80 ns (the start at least 100 ps early, 37-65 cycles to pass the settling test,
10 cycles after the step). The replica and BBPD, powered down in this run, are a fifth of
the devices and cost as much as when they switch. Every analog block stays transistors,
so the levers left are a lighter PI (the eight PIs are 43 % of the devices) and fewer
cycles to settle (a wider loop bandwidth at ss, which the bandwidth row bounds).
