# Loop: time-step aborts at ff with every tap loaded alike

**Failure.** After fl_detect took its taps through inverters and t0 and the odd taps got
those inverters' copies (doc/notes/loop-detector-tap-load.md), bench loop at ff stopped on the time step: four of its six line
probes (`line_b7_fast_quarter`, `line_b11_fast_quarter`, `line_b13_fast_quarter`,
`line_b11_slow_quarter`) and the lock run 3.06 ns into the run, each with "Timestep too
small ... trouble with node gate", after singular-matrix warnings on internal nodes of the
pfd's kit flops (`xtop.xpfd.xarm.n_d_3`, `xtop.xpfd.xfdn.n_m14_g`) (`signoff sim
signoff/tomtapline.toml loop --corner ff`, tree of commit b9a9093 with the Icp feed at
47 fins; schematic). The same bench ran through at ff on the tree before the tap buffers.

**Cause.** Not found. The kit's BSIM-CMG has no Newton limiting, and a runaway iterate
at one time point makes every shorter step fail from it (doc/notes/device-limiting.md);
which device starts it here was not followed.

**Again without the buffers.** In the clean-clone CI run of commit 9683105 the ff lock
run settled after 42 pairs and stopped on the time step during the period step, after
singular-matrix warnings on the thermal node of a device in fl_detect's first kit flop
(`n.xtop.xfl.xf0.nm30#t`). Its retry at 2.5 ps from the start could not end inside the
bench's 100 minutes and was stopped. Those flops sample the taps on a delayed reference
edge, and near lock a tap edge can fall close to that clock edge.

**Fix.** Bench loop holds fl_detect in reset (`fl_en` low) for the whole lock run and
its line probes: nothing in the lock run reads the detector's code, its taps keep their
loads, and its own bench is to judge it. A line probe that stops on the time step runs
once more at a 2 ps largest step, and a lock run once more from the start at 2.5 ps; the
bench says so on its progress lines. The tap buffers were taken out again.

**Again with the reworked detector.** With fl_detect reworked (levels from rising tap
edges, kit flops sampling on ref through two line stages) and held in reset, the ff lock
run stopped on the time step 10.3 ns into the run, after singular-matrix warnings on the
thermal node of a device in one of its sampling flops (`n.xtop.xfl.xs1.nm12#t`), and ran
again at 2.5 ps (`signoff sim signoff/tomtapline.toml loop --corner ff`, working tree
after commit dd9f57c; schematic). In reset those flops still took their clock from ref.

**Tried.** The sampling clock's stand-in for the pulse gate as a NAND with en, so that
the kit flops get no clock while the detector is off (working tree of commit f5b0da0):
the ff lock run then stopped 23 ns in, after singular-matrix warnings on the thermal node
of a band-bank device in t0's own line stage (`n.xtop.xs0.ntm3#t`), and bench falselock
at ss read one more case wrong (harm_120_17, D/T 1.68 at 1.2 GHz: samples 1001 then
0001), because the NAND moved ck later. Taken out again (commit after f5b0da0). The
runaway iterate is the kit model's and can start in any device at ff; the bench's retry
at 2.5 ps stands, at about twice the lock run's CPU.

**Since.** The ff lock run stopped on the time step at 5 ps in all three ff runs of
2026-12-21 on the reworked detector (two `signoff sim` runs and the closing CI run), each
time wasting 10 to 25 minutes before its retry. Bench loop now starts the ff lock run at
2.5 ps, and its time-out is 115 minutes.
