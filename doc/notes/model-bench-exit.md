# Model bench: a non-zero exit lost every figure

**Failure.** At ss (bench model, first cut, with the charge pump then in the tree) no
start declared lock, the bench printed no `cold_start_us` and exited with 1. The
sign-off tool then reported all three rows as not measured, `false_locks` included,
which had been printed.

**Cause.** The tool drops a command's figures when it exits non-zero, which is meant for
a failed simulation, not for a figure that misses its row.

**Fix.** The bench exits non-zero only when a simulation or a measurement fails. A cold
start that never locks leaves `cold_start_us` unprinted and says why, so that row fails
while the others are judged.
