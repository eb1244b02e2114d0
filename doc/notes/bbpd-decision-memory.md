# bbpd: the flip point moved with the last decision

**Failure.** With the NAND hold latch (qs = NAND(on, qb), qb = NAND(op, qs, en)) driven
straight from the StrongARM's outputs, the flip point depended on which way the last
decision went. A fine vernier, 0.1 ps steps of d across ck (scratch deck with the sources
of `benches/blocks/bbpd_tb.sp`, schematic, tt, 2026-12-21), read the first long cycle at
d - ck = 12.47 ps walking up from short decisions, and the first short cycle at 11.97 ps
walking down from long ones: about 0.4 ps of hysteresis. That is more than the 0.3 ps
that the period error budget gives decision noise and k-dependent detector offset
together.

**Cause.** q is the only state that the block carries from one decision to the next
(every StrongARM node is precharged, and d and ck are low between pulses). The NAND
gates load `on` and `op` through their gate-drain capacitance, and which NAND output is
high depends on q. So after a long decision the two sides of the latch see different
loads from those after a short one.

**Fix.** `on` and `op` each drive one equal inverter (`sn`, `sp`), whose outputs are low
at every decision instant whatever q holds, and a NOR latch behind them holds q
(qb = NOR(sn, qx), qx = NOR(sp, qb, enb), q = /qb). The same fine vernier then read the
first long cycle at 12.37 ps and the first short at 12.27 ps, so what remains is below
the 0.1 ps step. The block deck's two verniers (1 ps steps) find the same flip point
in both directions at tt, ss and ff.
