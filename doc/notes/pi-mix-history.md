# PI: mix did not finish its swing in slow bands

**Seen** (2026-12-20, scratch runs, tt, band 15, 1.5 ns reference): with the DAC current
tied to the line's current alone, successive cycles at one code gave delays 70 ps apart,
and the falling span collapsed to 2 ps.

**Cause.** Delta follows the band's load, but the mix ramp followed only the line's
current, so in slow bands the ramp was slow against the period: mix ended each half period
short of the rail and started the next edge from a level that depended on the previous
code and cycle.

**Fix.** The DAC reference is divided by a diode bank of 6 + k units switched by the band
code, the law bias uses for Icp, so each DAC fin carries the line's current over the
band's load and the mix ramp tracks T in every band. Mix must cross after B's edge at code
0 and still swing fully within half a period, which leaves a narrow window for the mix
capacitance: 4 fF plus the devices' 7 fF at tt.
