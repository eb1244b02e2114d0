# Delay line: NMOS-only band switches made the delay depend on the line's history

**Seen** (2026-12-20, first cut of `spice/dl_stage.sp`, schematic, tt 0.70 V 25 C):
`benches/blocks/delay_line_tb.sp` drives the line with a 1 GHz train (band 5, vctrl 0.35 V).
The first rising edge from rest took 1.073 ns from t0 to t8 (the figure the bands bench
measured), every later rising edge 0.909 ns, and every falling edge 1.154 ns. In band 0
(no band capacitor switched in) all three agreed within 0.5 % (0.627, 0.628, 0.605 ns).

**Cause.** Each band capacitor hung on the inner node `mid` through an NMOS switch (gate at
the bit, vdd). An NMOS passes `mid` only up to about vdd - Vt (~0.5 V for slvt with its
body effect), so in a running train the capacitor tops out near 0.5 V, but while the
line sits still with `mid` high it creeps to vdd through the switch's subthreshold
current. The next falling edge on `mid` then carries the whole capacitor from 0.7 V
instead of from 0.5 V. The loading therefore differed between rising and falling edges
and between the first edge after a pause and the edges of a running clock: the band
search (single gated edges after a pause) and the locked loop would have seen different
lines, and the duty cycle grew by ~25 % of T along the line.

**Fix.** Transmission-gate switches (nmos_slvt + pmos_slvt, binary fins), the bit
complements made inside `dl_stage` (its ports stay b0..b3), and the off-state keeper
changed to a one-fin NMOS to vss driven by the complement. The capacitor now follows
`mid` over the full swing, so every edge sees the same load. Check: the same deck
after the change (figures in `line-bands.md`).
