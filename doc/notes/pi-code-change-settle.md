# PI bench: code changes too close to the next edge gave wrong-way steps

**Seen in:** benches/pi.py, first runs on the real bias and line stage, 2026-12-20, tt.

**Symptom:** `nonmono = 8`, all on rising edges, at codes 9, 17, 25, 33, 49, 65, 161, 225
(-0.05 to -0.30 ps), each right after a too-large step (0.96 ps into code 8, 16, 32...);
falling edges clean. A scratch run holding each code two cycles showed the first cycle
after a change off by up to 0.6 ps (code 8) and the second settled.

**Cause:** the bench changed codes just after the latest falling output edge, which left
only ~100 ps before the next rising A edge inside the PI: the line stage's falling delay
(172 ps) is longer than its rising (125 ps) and the PI's output comes 265-330 ps after its
tap, so that window is short. A code change kicks the DAC's diode nodes by ~10 mV (unit
drain nodes move between the A and B diode voltages); they settle with a time constant of
~40 ps, and 100 ps was not enough.

**Fix:** the bench measures where the edges fall (two short probe runs, codes 0 and 255),
marks for each polarity the span from the tap edge to GUARD (60 ps) after the latest
output edge, and puts the change at the start of the longest free gap: at tt after the
latest rising output edge, 158 ps before the falling tap edge (about 190 ps before the
PI's B edge). A code then holds from that point for one cycle, and is measured on the
falling edge of that cycle and the rising edge of the next; the bench fails if a change
comes within 30 ps of a measured edge. The settling cycles hold code 1, so code 0 is also
measured just after a change. Result at tt: `nonmono = 0`.

**Still open:** at ss (line near T by band choice at vctrl 0.35 V) the PI's output comes
350-440 ps after its tap, so the two polarities' transitions overlap and no gap of a cycle
is free (19 ps). The bench then holds each code two cycles and measures the second, which
doubles the run time (over the 5-minute budget). A shorter insertion delay (a faster mix
ramp, at some cost in linearity: 6 fF on mix gave 12:4 steps against 1.5:1 at 12 fF) or a
faster DAC settle (more bleed current, smaller diode nodes) would let one cycle do.

**Later** (2026-12-20, bench pi, schematic): with the PI's insertion delay shorter, ss at
1.2 GHz has a gap of 119 to 139 ps. One cycle a code there gave 20 wrong-way steps at
119 ps (falling edges, low codes) and 4 at 134 ps (rising), while 141 to 169 ps at tt and
ff gave none. The bench now holds each code two cycles where the gap is under 150 ps
(`MIN_FREE`); the logic itself changes a code at most once a logic cycle (four reference
periods). At ss, 0.7 GHz (350 ps free, one cycle a code) the codes reached by a 4-LSB
move near the top of the range still read up to 0.14 ps off (245 -> 246: 0.519 ps on a
0.382 mean): at high codes A's diode runs at its least current and settles slowest.

