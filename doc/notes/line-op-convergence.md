# Delay line and bias decks: operating points and long steps that did not converge

**Seen** (2026-12-20, ngspice 45 with the BSIM-CMG OSDI model, schematic decks of the line
and bias):
1. With the band capacitors' far plates floating behind off switches, the operating
   point failed outright ("Transient op failed ... trouble with node vbp").
2. With every node defined, operating points still failed at some bias points and not
   at the next (tt -40 C, vctrl 0.20 V; tt -40 C band 14, vctrl 0.425 V), always at the
   bias's node `pa` (the V-to-I's load diode). Removing almost any one device, adding
   `rshunt`, a `.nodeset` or `noopiter` made that case converge, and another one fail.
3. Transients with a largest step of 20 ps (and some with 10 ps) stopped with "timestep
   too small ... trouble with node xbias.pa" at a step-grid instant, not at an edge.
4. Even two plain inverters need ngspice's gmin stepping for their operating point with
   this model (the direct Newton start never converges), so every operating point costs
   1,000-3,000 iterations on the line deck: about as much as 4 ns of transient.

**Cause.** (1) is a real floating node. (2)-(4) are the simulator's: the OSDI BSIM-CMG model
has no Newton step limiting in ngspice, so Newton's first steps from a poor start can
overshoot; the failures move with unrelated changes, which is the mark of that.

**Fix.** (1) a keeper on each band capacitor's far plate (a one-fin device that holds it
at a rail while its bit is off); no node of dl_stage or bias floats, the ladder of the
presets included (its enable switch is at the top only, so the ladder pulls its taps to
vss when off). For (2)-(4), `benches/bands.py` now computes no operating
point at all: each of its three transients starts from rest (`uic`) with `.ic` values on
the line and the bias's main nodes, and a run that fails at the 10 ps largest step is
re-run at 5 ps (`line-bands-runtime.md`); the block decks `dl_stage_tb` and
`delay_line_tb` start the same way or from a `.nodeset`. The fix in the circuit is the
decoupling capacitor on `pa` and no floating node.
