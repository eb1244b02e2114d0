# Bench pi: carries in a counting ramp left the DAC unsettled at 1.2 GHz

**Seen** (2026-12-20, `benches/pi.py`, tt, 1.2 GHz, codes 0 to 255 in order, one cycle a
code with 141 ps from the code change to the next tap edge): +0.82 ps at the 127 -> 128
step and -0.41 ps at the next one, +0.61 / -0.07 ps at 15 -> 16 -> 17; the falling edges
and the 0.7 GHz run (339 ps free) were clean there.

**Cause.** A carry moves many DAC units at once (127 -> 128 moves all twelve), and their
drain nodes jump between the A and the B diode voltages; the diode and source nodes need
longer than the gap to settle.

**Fix.** The ramp steps the codes in an order that moves one DAC unit a change: the five
binary bits in Gray order, reflected at every thermometer step, and the curve is sorted by
code before its steps are taken. That alone left the codes after a move of a 32-LSB unit
0.4 to 1.3 ps off (rising edges, 1.2 GHz), after a 16-LSB unit 0.44 ps and after an 8-LSB
unit 0.28 to 0.56 ps, against 0.17 ps for the smaller units (residuals from a smooth fit
of the tt run). A change that moves 8 LSB or more therefore holds its code one more cycle
before it is measured: 31 of the 256 changes, about 12 % more run time.
