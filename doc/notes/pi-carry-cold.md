# PI: the top thermometer carry steps the wrong way at ss, -40 C

**Seen** (design review, finding G6; reproduced with `benches/blocks/pi_carry_tb.sp`, run
as `python3 benches/blocks/run.py pi_carry ss`, which sets -40 C itself; schematic): in
band 1 the current DAC's 223 -> 224 step in I_B is +0.61 LSB at vctrl 0.385 V, -2.37 LSB
at 0.400 V and -9.89 LSB at 0.425 V. At ss 125 C and at tt the same step is about +1 LSB,
and no sign-off corner runs ss at -40 C, so bench pi never saw it.

**Cause.** The three thermometer MSBs were decoded by series switches: unit 7 reached vnb
through N7n, N6n and Nwn, three slvt NMOS in series whose gates sit at vdd and whose
sources sit near vnb, about 0.42 V, so each had about 0.25 V of drive at ss, -40 C. At
code 224 and vctrl 0.425 V the stack needed 0.22 V: unit 7's drain rose to 0.638 V of the
0.665 V supply, its source left saturation and gave 3.02 uA instead of 4.87 uA, so B
gained about 20 LSB where the binary units gave up 31. A higher vctrl raises the DAC current
and vnb, which is why the step grows worse from 0.385 to 0.425 V.

**Fix.** Every thermometer unit now passes exactly one switch to A and one to B, both
driven by one static thermometer line t1l..t7l (t4l is c7 itself), decoded inside the
PI from c5..c7 by single-fin static gates: a NOR2 and a NAND2 of c6 and c7, an AOI and
an OAI gate that share their c7 device with those two, an inverter after each of these
four, and a NAND2 and a NOR2 of c5's complement with the first two for t1l and t7l. Two
details came out of the runs:

- Polarity. A first version drove the units from the inverted lines (the NMOS switch on
  A, the PMOS on B) and had no inverters. Its DC carries read 0.90 to 1.19 LSB, but in bench pi at
  tt, 0.7 GHz every carry except 127 -> 128 (unit 4, driven by c7 with the binary units'
  polarity) read 1.2 to 1.5 LSB on rising edges: 223 -> 224 gave 0.642 ps at -40 C. With
  every unit's PMOS switch on A and its NMOS on B, as the binary units have them, a short
  ramp at tt, -40 C gave 223 -> 224 at 0.95 LSB on rising edges instead of 1.47 and
  31 -> 32 at 1.06 instead of 1.27.
- Binary switches. The binary units' NMOS switches to B had one fin per 8 LSB: at ss,
  -40 C the 16 LSB unit then sat 0.10 V above vnb and gave 4 % less current at B than at
  A, which made the upper carries heavy in I_B, up to 1.96 LSB at 223 -> 224 and 0.425 V.
  They now have one fin per 4 LSB, as the thermometer's NMOS switches.

The PI now has 136 devices (106 before): 14 switches, 7 sources and 36 decode devices in
the thermometer part, against 20 switches and 7 sources before.

**DC test** (band 1, ss, -40 C; each carry 32k - 1 -> 32k as a step of B's share of the
DAC current, I_B / (I_A + I_B), over its mean step (s(255) - s(0)) / 255, and in brackets
the step of I_B alone over its mean; +1 is ideal):

| carry | old, 0.385 V | old, 0.400 V | old, 0.425 V | new, 0.385 V | new, 0.400 V | new, 0.425 V |
|---|---|---|---|---|---|---|
| 31 -> 32 | 0.96 (1.08) | 0.96 (1.11) | 0.97 (1.16) | 1.03 (1.07) | 1.03 (1.07) | 1.03 (1.07) |
| 63 -> 64 | 0.85 (0.89) | 0.84 (0.91) | 0.84 (0.94) | 1.03 (1.06) | 1.02 (1.06) | 1.02 (1.06) |
| 95 -> 96 | 1.21 (1.31) | 1.22 (1.35) | 1.25 (1.43) | 1.02 (1.05) | 1.02 (1.05) | 1.01 (1.05) |
| 127 -> 128 | 0.57 (0.38) | 0.55 (0.36) | 0.51 (0.32) | 1.02 (1.04) | 1.01 (1.04) | 1.01 (1.04) |
| 159 -> 160 | 1.32 (1.58) | 1.34 (1.66) | 1.39 (1.83) | 1.01 (1.03) | 1.01 (1.03) | 1.01 (1.03) |
| 191 -> 192 | 0.99 (1.09) | 1.00 (1.13) | 1.00 (1.19) | 1.02 (1.02) | 1.01 (1.02) | 1.01 (1.01) |
| 223 -> 224 | 0.93 (0.61) | 0.27 (-2.37) | -1.38 (-9.89) | 1.02 (1.00) | 1.02 (1.00) | 1.01 (0.98) |

At code 224 and 0.425 V unit 7's drain now sits at 0.447 V, 24 mV above vnb, and gives
4.87 uA; at code 0 the units sit 18 mV above vna.
