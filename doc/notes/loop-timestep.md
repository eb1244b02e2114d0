# The lock run's time step collapses

**Seen in:** the first lock runs of the whole transistor deck (`benches/loop.py`): at tt
with a 5 ps largest step (`Timestep too small; time = 4.5875e-09`), and at ff, band 12
from the fast rail, even with a 3 ps largest step (`time = 5.7075e-09, timestep =
3.75e-24: trouble with node "ref_in"`, 1.8 ns after the release), each time after a few
`singular matrix: check node ...#t` warnings. The ff case was reproduced on the tree of
that run (commit f47fd9d) before this note was written.

**What the messages say, and what they don't.** The node that ngspice names as in
trouble is the first node, in the order of the deck, that failed to converge. The bench's
own source nodes come first (`ref_in`, `gate`, `en`, `rst`, `b0`), so they are named
whatever goes wrong: swapping the refbuf for its behavioural stand-in moved the name from
`gate` to `rst`. The `#t` nodes are not thermal nodes. For a BSIM-CMG instance written with
four terminals, ngspice labels the internal drain node `#t` and the internal source node
`#di`: one device with `d` at 0.469 V and `s` at 0.1 V printed `n1#t = 0.469` and
`n1#di = 0.1`, and the same device with its fifth terminal wired printed `#di = 0.469`,
`#si = 0.1` and the currents to the last digit (`.op`, ff, -40 C). The singular columns
moved from run to run: the replica's TG (`nptn`), a line stage's band TG (`ntm1`), the
PFD's start flop, the divider's flop, bias nodes `fa` and `sl`.

**What was tried** (hand runs, whole deck, schematic):

| run | result |
|---|---|
| ff, f47fd9d tree, 3 ps, replica or BBPD as stubs | the same abort at 5.7075 ns |
| ff, f47fd9d tree, behavioural PI | abort at 4.3575 ns, node b0 |
| ff, f47fd9d tree, behavioural combiner | ran to the end (9.9 ns) |
| ff, behavioural PI, `.options itl4=100` | the same abort at 4.3575 ns |
| tt, tree of this change, 10 ps | abort at 65 ps, during the 50 ps supply ramp |
| tt, 10 ps, 300 ps supply ramp | abort at 4.207 ns, node gate |
| the same with refbuf, combiner, PI, replica and BBPD, or detector and divider behavioural, one at a time | aborts at 1.29, 2.18, 2.35, 2.49, 2.16 ns |
| the same with the PFD behavioural | ran to the end (5 ns) |
| the same with `method=gear` | abort at 3.31 ns |
| the same with `cshunt=1e-17` (10 aF on every node) | abort at 1.35 ns |
| the same with the kit cells' 123 resistors under 0.1 ohm (down to 1e-5 ohm) set to 0.1 ohm | the same abort at 4.207 ns |
| tt, 8 ps, 300 ps ramp | ran to the end (5 ns) |
| tt, 5 ps, 50 ps ramp, this change's bench | 61 ns lock run, no abort |

DC sweeps of every device type at ff, -40 C, gate -0.3 to 1.0 V, drain -0.2 to 1.0 V,
bulk -0.1 to 0.1 V, gave no non-finite current, and slow transient ramps of the drain
through the source voltage (five device types, gate 0 to 0.735 V, source 0.05 to 0.6 V)
showed no step in drain or gate current where the model swaps drain and source.

**Cause.** The abort is not one node or one block. An abort instant moves with any change
anywhere in the deck (a powered-down stub moves it by 2 ns), more iterations do not help,
added capacitance does not help, and the rate of aborts grows with the largest time step
and at ff, -40 C, where the subthreshold exponentials are steepest. That is the mark of a
Newton iteration that leaves the model's range: the BSIM-CMG Verilog-A of the kit has no
`$limit` calls, so ngspice applies no voltage limiting to these devices; an iterate that
overshoots at a fast edge is evaluated far outside the rails, the exponentials overflow,
the matrix holds non-finite entries (the `singular matrix` warnings name whatever column
KLU met them in first), and every shorter step retried from there fails the same way.
No block was shown to cause it: the one stand-in that let the 10 ps run through (the
PFD's) is a single run, and the kit cells' milliohm resistors, the first suspect for an
ill-conditioned matrix, made no difference.

**Fix.** No block change removes it, and none was made. On the tree of this change the ff
case no longer aborts: every lock run since, at tt, ss and ff, ran through with a 5 ps
largest step and the 50 ps supply ramp, among them the sign-off runs of bench loop at all
three corners (runs A of `doc/r7.md`) and four quarter-point runs. So the bench keeps 5
ps, where the first loop needed 3 ps at tt and failed at ff with it; that tells nothing
of the cause, which is still there at 8 to 10 ps.

The fix at the cause is Newton limiting in the device model: the kit's `bsimcmg.va`
compiled with OpenVAF (installed here) after wrapping its gate, drain and junction
voltage accesses in `$limit(...)`, and loaded for every bench through the sign-off
configuration's `[spice] osdi`. That changes the device model of every bench, so it is
left to a change of its own; it was not tried here.

**Later: cause shown.** `device-limiting.md` shows the runaway on the tt deck at 10 ps
with a build of the kit's model that prints every evaluation far outside the rails:
iterates grow to 1e9 V and then to non-finite values, and ngspice retries every shorter
step from that last iterate, so none converges. The kit's model with `$limit` added
(`devices/`) runs the tt and ff decks through at 8 and 10 ps where the kit's model aborts,
and gives the kit's currents. Bench loop keeps the kit's model at 5 ps: the edges need
that step (0.42 ps against a 2.5 ps run; 2.67 ps at 10 ps), and there the limited model
costs more CPU than it saves.
