# Bench loop over its CPU budget

**Seen in:** bench loop's hand runs with this change, on a machine shared with five
other simulation jobs. The architecture gives the bench 12 CPU-minutes a corner.

| run (schematic, bench loop) | band, preset | lock run | time points | CPU |
|---|---|---|---|---|
| tt, hand run, no model comparison | 2, fast rail | 61.2 ns, 47 cycles to settle | 13,105 | 1,316 s |
| tt, `signoff sim`, PI before the band code | 5, fast rail | 49.2 ns, 37 cycles | 10,523 | 1,217 s |
| ss, the same | 2, fast rail, 4 held cycles | 80.2 ns, 65 cycles | 17,179 | 1,930 s |
| ff, the same | 12, fast rail | 51.2 ns, 39 cycles | 10,953 | 1,276 s |
| tt, `signoff sim` (run A of `doc/r7.md`) | 5, fast rail | 55.2 ns, 43 cycles | 11,813 | 1,465 s |
| ss, the same, 4 held cycles | 2, fast rail | 75.2 ns, 60 cycles | 16,104 | 1,798 s |
| ff, the same | 12, fast rail | 50.2 ns, 38 cycles | 10,738 | 1,400 s |

Besides the lock run, the line probes and block decks of the `signoff sim` runs simulated
31 to 67 ns (at ss every probe needed the longer hold of `loop-power-up-hold.md`), at a
fraction of the whole deck's cost per ns.

**Cause.** The whole deck holds about 13,000 circuit equations (every BSIM-CMG instance
brings internal nodes, the kit cells their extracted nets). A Newton iteration costs
about 20 ms, 84 % of it in device evaluation, and a time point about four iterations. The
steps are set by the 5 ps largest step (4.7 ps on average), not by truncation error.
The replica and BBPD, powered down in this run, are a fifth of the devices, and a device
costs the same whether it switches or not. So a simulated ns of the whole deck costs
17-21 CPU-s, and a lock run needs 50-80 ns: the start (at least 100 ps early), 37-65
cycles to pass the settling test, and 10 cycles after the step.

**Done.** The bench holds the line empty for one reference cycle before the release,
where the first loop held it for three. The step falls in the very next period once the
settling test passes, and 10 cycles follow it. The band probes stop after the first line
edge, about 2 ns of the line and its tap loads each. The largest step is 5 ps, where the
first loop needed 3 ps.

**Tried.** An 8 ps largest step with a 300 ps supply ramp cost 22 % less per ns (tt, 5 ns
of the deck: 712 time points and 3,364 iterations against 1,081 and 4,401) and ran the
5 ns it was given, too short to trust for a 60 ns run. A 10 ps largest step lost Newton
within 0.1-4 ns in every variant (`loop-timestep.md`).

**Open.** Every analog block stays transistors, so the levers left are outside this
bench: the lighter PI (the eight PIs are 43 % of the devices), and Newton limiting in the
device model, which would let the largest step grow to 8-10 ps.

**Later.** Newton limiting in the device model (`device-limiting.md`) lets the whole deck
run at 8-10 ps, but a limited evaluation costs at least 20 % more, so 10 ps saves about a
fifth of the CPU at tt and 4 % at ff, and 10 ps moves the line's edges by up to 2.67 ps
against a 2.5 ps run (5 ps: 0.42 ps). It is not used.
