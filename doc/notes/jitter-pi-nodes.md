# Jitter bench: stopped at every corner on the reworked PI's nodes

**Seen in:** benches/jitter.py in the CI run after the reworked PI (spice/pi.sp with band
ports and the mix node driving `out` through one inverter), tt, ss and ff.

**Symptom:** `ngspice failed in pi_ref: ... no such vector xp.a1`, before any figure.

**Cause:** the bench's PI node list was written by hand from the first-cut PI (nodes
`a1` and `o1`, a two-inverter output). The reworked PI has neither: its edge runs n1, ea,
s1, eb, mix and out. The input loads were written by hand too: the next stage's input
pair as rvt/lvt nfin=8 where dl_stage.sp now has slvt 6/6.

**Fix:** the PI's kicked nodes are n1, ea, s1, eb, mix and out (ea is now the A cells'
own switch edge and is kicked, not held). Every deck checks its nodes against the cell's
nets in the netlist before any run and stops naming the missing ones. The loads on a
tap (the PI's input inverter, the next stage's input pair) and on the PI's output (the
combiner's input inverter) are copied from the netlist's devices on those ports, with
the junction rule.
