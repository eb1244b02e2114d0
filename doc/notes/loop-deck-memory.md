# Loop: the lock run stopped for memory

**Failure.** Bench loop at ss, its lock run at a 2.5 ps largest step, ended with "ngspice
ended during 'resume'": the kernel had stopped ngspice for memory, at 4.2 GB after 69 ns
(2026-12-22, commit b67d642) and again at 3.5 and 6.2 GB with five to seven lock runs
sharing the machine (2026-12-23, bench loop with 40 pairs after the step).

**Cause.** The run kept every node of the 13,000-equation deck at every time point. The
deck's `.save` of the five vectors the figures read did not help: before each stop the
bench cleared the last one with `delete all`, which also deletes the `.save` entries,
since ngspice keeps them in the same list as its stops (`status` lists both). Run by hand,
bench loop's tt lock deck held 1.79 GB 0.3 ns into the run with the `.save` cleared, and
70 MB after 3 ns with it kept.

**Fix.** The bench deletes only the last stop, by the number `status` gives it, and
checks at each stop that the five `.save` entries are still listed
(`loop.debug_number`, tests in `tests/test_loop_bench.py`).
