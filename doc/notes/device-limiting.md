# Newton limiting in the device model

**Seen in:** the whole transistor deck of bench loop loses Newton at an 8-10 ps largest
step (`loop-timestep.md`). Reproduced on a scratch copy of the tt lock deck that a
`signoff sim` run of bench loop wrote at 17:15 UTC on 2026-12-20 (parent files equal to
commit 05ce455's; schematic), cut to a plain `.tran 5p 5n 0 10p uic` with the same 50 ps
supply ramp, and on the ff lock deck of the same run, cut to 8 ns. Hand runs, one thread,
folder `build/h-dev/` (not kept).

## What was seen

| deck | model | largest step | result |
|---|---|---|---|
| tt, 5 ns | kit | 10 ps | `Timestep too small; time = 4.31998e-09, timestep = 1.25e-23: trouble with node "gate"`, after `singular matrix` at `xtop.xpfd.xfdn.n_7_18`, `xtop.xpfd.xarm.n_d_3`, `xtop.xpfd.xfdn.n_m14_g` |
| ff, 8 ns | kit | 10 ps | the same message at 34.9 ps, in the supply ramp |
| ff, 8 ns | kit | 8 ps | the same at 38.9 ps, after `singular matrix` at `n.xtop.xfl.xf1.nm24#t` |
| tt, 5 ns | kit | 8 and 5 ps | ran |
| ff, 8 ns | kit | 5 ps | ran |

## Cause

The kit's BSIM-CMG Verilog-A reads its terminal voltages with no `$limit`, so nothing
holds Newton's iterates near the last solution, and ngspice does not recover from an
iteration that runs away.

Shown with a build of the kit's source that prints every evaluation with a gate or
junction voltage beyond 1.2 V or non-finite, and limits nothing (the same compiler and
flags as the kit's `.osdi`; an unpatched build gives the kit's DC currents bit for bit).
On the tt deck at 10 ps it aborts at the same 4.31998 ns with the same warnings. On the
step to 4.32998 ns:

- 4,471 evaluations saw a voltage beyond 1.2 V, growing from one evaluation to the next:
  one device of the PFD's up flop went from 1.2 V gate to drain to 30 V, its drain to
  source on to -69 V, 281 V and 1.8e9 V, its junctions to 6e16 V;
- then 2,229 evaluations at non-finite voltages, and `singular matrix`;
- the retries at 4.32123, 4.32014, 4.32000, 4.31999 and 4.31998 ns each evaluated about
  2,200 devices at non-finite voltages before their own `singular matrix`, and failed
  alike; no evaluation in them was finite and far out.

A retried step starts from the last iterate: ngspice's OSDI interface hands every model
`CKTrhsOld` (`osdiload.c`, `prev_solve`) in every mode, where ngspice's built-in MOSFETs
take their voltages at the start of a step from the accepted points (`MODEINITPRED`). Once an iterate is non-finite, no step is short
enough. Earlier, at 1.99 and 2.20 ns, the same run had 378 and 310 evaluations far out
(to -267 V) that converged again. The deck, the node ngspice names and the instant are
where the first runaway turned non-finite: hence an abort that moves with any change.

## Fix: the kit's model with limiting

`devices/bsimcmg-limit.patch`, applied to the kit's source and compiled by OpenVAF
(`devices/build.sh`, `devices/README.md`): `fetlim` (0.25 V) on gate to source and gate to
drain, `pnjlim` (thermal voltage, 0.6 V) on the two junctions, in each device's own
polarity; `vds` is the difference of the limited gate voltages. A first build also had
`limvds` on `vds`; it holds a reverse `vds` at -0.5 V, flags a limited step on every
iteration, and lost the whole deck's first time point (cause and fix: that function left
out).

The same device: `devices/compare.py` (and `tests/test_device_limiting.py`, 15 s) runs DC
sweeps of nmos and pmos rvt, lvt, slvt at tt, ss and ff (gate -0.3 to 1.0 V, drain -0.2 to
1.0 V in 50 mV steps, bulk -0.1, 0, 0.1 V, device polarity, two fins with junctions) and an
inverter pair's transient, with both models. Worst drain, gate or bulk current deviation:
0.09e-6 of currents over 2 uA, 1.5 pA below (bound: 1e-6 of the current, and 2 pA below
2 uA); transient outputs within 1.0 nV (bound 1 uV). The pA floor is the kit model's own resolution: with its drain
sweep run downwards it differs from itself by up to 1.0 pA (1.6e-4 of currents over 1 nA),
while at reltol 1e-9 against 1e-6 it gives the same currents to the last digit. On the
whole tt deck at 5 ps, the limited build's tap and output edges match the kit's within
0.001 ps and `vctrl` within 0.4 uV over 5 ns; at 8 ps within 0.002 ps and 0.04 uV.

The runaway is caught: the limited build on the tt deck at 10 ps limited 4,972 device
evaluations, 218 of them beyond 1.5 V (at 2.59 ns, 185 devices of the combiner with gate
voltages to -427 V and junctions to -460 V), and the run went through.

| deck | model | step | result | time points (rejected) | iterations | CPU |
|---|---|---|---|---|---|---|
| tt, 5 ns | kit | 10 ps | abort at 4.32 ns | 507 (26) | 2,911 | 64.5 s |
| tt, 5 ns | limited | 10 ps | ran | 581 (14) | 2,963 | 71.8 s |
| tt, 5 ns | kit | 8 ps | ran | 712 (0) | 3,397 | 80.9 s |
| tt, 5 ns | limited | 8 ps | ran | 712 (0) | 3,327 | 74.2 s |
| tt, 5 ns | kit | 5 ps | ran | 1,081 (0) | 4,463 | 86.2 s |
| tt, 5 ns | limited | 5 ps | ran | 1,081 (0) | 4,460 | 120.1 s |
| tt, 5 ns | kit | 2.5 ps | ran | 2,079 (0) | 7,541 | 148.1 s |
| tt, 20 ns | limited | 10 ps | ran | 2,264 (54) | 11,835 | 276.0 s |
| tt, 20 ns | limited | 8 ps | ran | 2,782 (0) | 13,280 | 316.5 s |
| ff, 8 ns | kit | 5 ps | ran | 1,717 (0) | 7,853 | 122.3 s |
| ff, 8 ns | limited | 10 ps | ran | 935 (37) | 6,226 | 181.0 s |
| ff, 8 ns | limited | 8 ps | ran | 1,142 (19) | 6,856 | 174.7 s |
| ff, 8 ns | gate limiting only | 10 ps | ran | 962 (46) | 8,083 | 180.0 s |
| tt, 5 ns | gate limiting only | 10 ps | ran | 581 (14) | 2,970 | 58.8 s |

CPU is user time of one ngspice on a machine with 4 to 6 other simulations running; the
same 1.5 ns run took 24.8 to 36.5 s with the kit's model over five repeats, so compare
iterations, not seconds.

## What it does not give: the larger step does not pay

- **Cost of an evaluation.** Each `$limit` adds derivatives and right-hand-side terms to
  the compiled model. Over 0.25 ns of the tt deck at 5 ps (267 iterations with each
  build, callgrind), the model's `eval` ran 10.07 G instructions with the kit's build,
  14.12 G with the limited one (+40 %) and 12.20 G with the gate limiting only (+21 %);
  the whole run 21.42, 25.59 and 23.61 G: at least +20 % and +10 % an iteration. Over a
  DC sweep (nmos, tt, 6,075 device points) `eval` ran +42 % and +23 %.
- **Iterations.** At tt the limited build at 10 ps takes 593 iterations a simulated ns
  against 893 for the kit's at 5 ps (-34 %), at 8 ps 665 (-26 %); at ff 778 at 10 ps and
  857 at 8 ps against 982 (-21 % and -13 %). With the dearer iteration that is about
  -20 % CPU at tt and -4 % at ff at 10 ps, -10 % and +6 % at 8 ps (the tt 20 ns run at
  10 ps measured 13.8 CPU-s a ns against 17.2 for the kit's 5 ns at 5 ps). The gate
  limiting alone is cheaper an iteration, but at ff it needs 1,010 iterations a ns at
  10 ps, more than the kit's model at 5 ps.
- **Accuracy.** Against a 2.5 ps run (kit, tt, 5 ns), the largest edge-time error of the
  line taps `t0`, `t8` and of `clk_out` is 0.42 and 1.70 ps at 5 ps, 1.30 and 4.44 ps at
  8 ps (kit; the limited build within 0.002 ps of it), 2.67 and 8.83 ps at 10 ps (limited
  build). Row `lock_err_ps` allows 5 ps.

So bench loop keeps its 5 ps largest step and the kit's model: a 10 ps step would save
about a fifth of the CPU at tt and almost nothing at ff, for five to six times the edge
error; the collapse has not occurred at 5 ps in any lock run so far
(`loop-timestep.md`); and the limited build at 5 ps costs a fifth more an iteration for
the same result. The build stays as the fix at the cause, for a deck that collapses at
the step it needs.

Not run: the limited build through a whole lock run (50-80 ns) or at ss; the loop's
figures from a limited run.
