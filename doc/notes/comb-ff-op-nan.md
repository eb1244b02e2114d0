# Block decks fail at ff: operating point NaN with floating stack nodes

**Failure.** At ff (0.735 V, -40 C) the refbuf deck aborted at the operating point: every
node NaN, "gmin stepping failed, source stepping failed". The kit's own flop did the same:
`benches/blocks/selftest_tb.sp` (one INVx1 and one DFFHQNx1) failed at ff and passed at tt.
The combiner deck (no kit flop, no floating node) runs at ff.

**Cause.** With `gate` high, refbuf has series stack nodes between two off transistors
(the rline NAND2's middle node, the latch keeper's); the kit flops have the like. At -40 C
their leakage conductance is so small that the Newton iterations of the OSDI BSIM-CMG
drive them to NaN; gmin, gminsteps, srcsteps and itl options did not help (hand runs
at ff). At ff with `.temp 25` the flop converges.

**Fix.** `.option rshunt=1e9` (1 Gohm from every node to ground, 0.7 nA at 0.7 V, far
below every current in these blocks) makes both the refbuf deck and the flop converge at
ff; `uic` also works for the flop. The project now sets it for every deck: the block decks'
header (benches/lib/kit.py) and the sign-off configuration's `[spice] options`. A deck
with the charge pump's Cloop should check that 1 Gohm on vctrl is harmless there (0.35 nA
at 0.35 V into 500 fF is 0.7 mV/us).
