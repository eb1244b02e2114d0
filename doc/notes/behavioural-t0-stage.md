# Behavioural loop: stalls off lock once t0 comes from a line stage

**Failure.** The loop closed on behavioural blocks (`make behavioural`, and the test
`test_behavioural_loop_settles`: band 10 from the fast rail, tt) settled 3.0 ps off lock
with t0 straight from refbuf. Once t0 comes from a line stage (`Xs0` in
`spice/tomtapline.sp`, doc/notes/loop-first-stage-edge.md) the line error moves in steps
of whole picoseconds and holds each for several cycles: -36, -14, then -12.00 ps for ten
cycles while vctrl fell 2.5 mV, and the settling test passes at -12.00 ps (2 ps largest
step; at 1 ps the run holds -8.00 ps). The test is kept as a listed miss (`xfail`).

**Cause, as far as it was followed.** The behavioural stage switches its output current on
a comparison of its input with vdd/2, which the simulator resolves on its time points, so
every behavioural stage adds a time-point quantisation to the edge, and with t0's own stage
both PFD inputs now come through such stages. The transistor loop has no such
quantisation: bench loop locks at every corner with the same parent. The behavioural
blocks are a development aid and no sign-off row uses them.

**Fix.** Not made. A behavioural stage with a continuous switching law (a smooth
tanh of the input) would remove the quantisation.
