# Closing the loop: behavioural blocks first, then the transistors

What was run, in order, with `benches/loop.py` at tt and a 1 GHz reference (hand runs,
2026-12-20). The behavioural stand-ins are in `benches/behavioural/`.

1. **All behavioural** (`--behavioural all`, band 10, from the fast rail): the first try
   did not finish, because the XSPICE flip-flops of the behavioural PFD stalled the time
   step (doc/notes/behavioural-xspice-pfd.md). With the PFD rewritten as analog state
   nodes the loop locked: 262 ps early at the start, 6.3 ps after 60 cycles and -3.5 ps
   (one cycle at +20.5 ps, a missed pulse of the behavioural PFD) after 90, output
   3.995 GHz. `tests/test_loop_bench.py` runs this case.
2. **All transistors, first try** (band 4, 2 ps largest step, before the charge pump's
   replica and with the first-cut blocks): the lock run took over 10 minutes of CPU for
   9 ns. Two causes were found and fixed: the dense default solver (KLU cut a 0.3 ns run
   from 215 s to 25 s) and the PI loads of the band search's line runs (eight 102-device
   PIs where one inverter each stands for their input).
3. **All transistors, from zero** (band 5, 5 ps step): the operating point failed
   (doc/notes/loop-operating-point.md); the run now powers up from zero with `uic`.
   It then stopped at 4.5875 ns on a collapsed time step.
4. **Swapping back to find the block**, each run to 3 cycles after the release: with
   behavioural PI and combiner, or a behavioural combiner alone, the deck ran through;
   with stand-ins for the replica and BBPD, for the detector and divider, for the PFD, or
   with a behavioural PI alone, it still stopped. So the swap that broke the run was the
   combiner's, in the loop; its own block deck runs clean (doc/notes/loop-timestep.md).
   Fix: a 3 ps largest step.
5. **The whole deck locks** (band 5, from the fast rail, 3 ps largest step, 45 cycles):
   -142.9 ps at the first pair, -2.4 ps at cycle 44, output 3.9996 GHz. With the charge
   pump's replica-biased form swapped in instead, the same run settled at -13.3 ps: that
   swap broke the lock limit, and the first-cut cp stays
   (doc/notes/timing-cp-updn-mismatch.md).

Step by step swaps with a full lock run at each (`make behavioural`, the script
`benches/behavioural/swap.py`) were not all run: a transistor lock run costs about half
an hour of CPU, and the time went to the whole deck. The script stays as the way to do it.
