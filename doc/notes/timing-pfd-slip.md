# PFD: an RC slip threshold missed the 150 ps error at ss

**Failure.** With the slip threshold set by an RC on ui and di (65 kohm, 2 fF) and a
kit flop to hold it, slip did not set at ss for a line 150 ps late (bench `pfd`, phase C),
though it did at tt and ff.

**Cause.** The RC grows 1.44 times at ss, and the detecting NAND needs its RC node well
above mid-rail, so the threshold came to about 245 ps against a 251 ps flop pulse; the
short detector pulse that remained was also too short for the flop's clock.

**Fix.** A ten-inverter chain (one fin, twice minimum length) sets the threshold, so it
moves with the corner as the flops' pulse does: 130 ps at tt, 204 ps at ss and 85 ps at
ff, against 71, 101 and 50 ps of flop pulse in lock and 221, 251 and 200 ps at a 150 ps
error. A NAND latch replaces the flop, so even a short detector pulse sets it.
