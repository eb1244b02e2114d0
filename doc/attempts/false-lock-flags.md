# False-lock flags on transistors

The row `false_lock_flags` counts forced false states that bench falselock's transistor
detector, decoded by the RTL, fails to flag (at most 0). Figures are from the schematic,
`signoff sim signoff/tomtapline.toml falselock --corner C`: attempts 1 and 2 on the tree
of commit fca2670, on a machine shared with loop runs; 3 and 3a on the commits named.

| attempt | what was tried | missed | cases | run |
|---|---|---|---|---|
| 1 | the detector of the sampling law (spice/fl_detect.sp): levels set and reset by rising tap edges through own pulse gates and NAND latches, the extension fed by a latch set at t8 and reset at e2 (doc/notes/fl-extension-pulse.md), kit flops sampling on ref through two line stages | 0 (tt), 1 (ss), not measured (ff) | 9 (tt), 8 (ss) | tt, ss, ff |
| 2 | as 1, the sampling clock's stand-in for the pulse gate a NAND with en (commit f5b0da0), to keep the kit flops still while off | 2 (ss): stuck_120_500 as before, and harm_120_17 (D/T 1.68, 1.2 GHz) read 1001 then 0001 | 8 (ss) | ss, tt and ff started; ss as given, ff as above; taken out again |
| 3 | the extension's latch set one gate after t8's input buffer, x = NOT(xm AND (tb8 OR w8d)), so e2's pulse ends it whatever t8 does; ck1 and ck2 loaded as line taps (doc/notes/fl-extension-late.md); bench: successive samples, a harmonic line that loses its pulses before t8 read at the stage table's D | 0 (ss); 3 (tt) and 3 (ff): every stuck case read 0100, because the latch's 2-fin reset lost the race with e2's pulse and x stayed high (doc/notes/fl-extension-reset.md) | 9 (tt), 8 (ss), 9 (ff) | commit 084d12f, tt, ss, ff |
| 3a | as 3, the latch's reset devices at 4 fins and xm's pull-up at 2 | 0 at tt, ss and ff; 0 of 4 true locks flagged at each; every code the law's, but for ff harm_120_20, whose line passes no edge to t8 (0011, line long) | 9 (tt), 8 (ss), 8 (ff: the two harmonic aims at 0.7 GHz fall back to one state) | commit 634f534, tt, ss, ff |

The rows false_lock_flags, false_lock_cases and false_lock_alarm are met at every corner
in the runs of attempt 3a, and left the pending list.

**Miss at ss.** Case stuck_120_500: 1.2 GHz, fast rail, band 0, the shortest line the rail
gives at ss, D/T 0.820. The law reads 1000 (line short) below D/T 8/9, where e2 (index 11)
resets L2 before the sampling instant; the circuit read 0100 (true lock). The boundary
sits at about 0.82 instead of 0.889, so e2's reset acts about 0.078 T, some 65 ps, later
than the law's line-like timing: the tap input inverter, the extension's input latch and
the reset's pulse gates are kit-speed delays that ss slows, and the sampling clock's
path does not carry them. A line resting at the fast rail 18 % short of T is the state a
mispaired PFD settles in (finding R8), so this state matters even though the
specification's stuck state is 0.5 T or less.

**ff.** The bench stopped on the time step ("Timestep too small" at 1.32 ns) in case
stuck_070_200 (0.7 GHz, slow rail, band 0). With a retry at 2 ps (commit 50cf970) that
case and harm_120_17 ran, and the bench stopped at harm_120_20: the line passed none of
its edges to t8 at 1.2 GHz, D about 1.95 T, because a harmonic line narrows its high
pulses stage by stage (run on commit f5b0da0, whose detector change touches neither the
line nor the taps).

Attempt 3 took up the first: e2 starts one gate after t8's input buffer. No case stopped
on the time step at ff in attempts 3 and 3a, so the retry at 2 ps was not used. The
harmonic case whose line loses its pulses is read at the stage table's D (bench
falselock, run_case).
