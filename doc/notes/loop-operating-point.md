# The whole deck's operating point did not converge

**Seen in:** the first lock run of the whole transistor deck (`benches/loop.py --corner
tt`, band 5), 2026-12-20.

**Symptom:** `Transient op failed, timestep too small ... trouble with node "ref_in"`;
dynamic gmin, true gmin and source stepping all failed, with singular-matrix warnings on
inner nodes of the PFD's kit flip-flops (`xtop.xpfd.xarm.n_13_9`, `xtop.xpfd.xfdn.n_qn_7`)
and of a PI. The same flops alone converge with the 1 Gohm shunt (doc/notes on the ff
operating point).

**Cause:** a latch's stored state is not fixed by DC: a flop's two stable states and the
metastable one are all operating points, and with some forty flops and latches in the
deck the Newton iterations found none of them.

**Fix:** the lock run starts from zero with `uic`: the supply and every control ramp up in
50 ps, the presets, resets and the held `gate` put each block in its start state during
the three reference cycles before the release, and `vctrl` starts at its preset value
(`.ic`). That is the IP's own power-up. The line-only runs of the band search still use an
operating point (no flop in them).
