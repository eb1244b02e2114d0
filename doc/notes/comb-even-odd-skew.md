# Combiner: even edges later than odd edges (first sizing)

**Failure.** In the first sizing of the combiner (window NOR2 PMOS nfin=4), the delay from
an even tap to the rising clk_out edge was 75.1 ps and from an odd tap to the falling edge
68.8 ps at tt: the output high time was 118.7 ps of 250 ps (47.5 %). Schematic, hand runs
of the combiner deck at 1 GHz in, tt.

**Cause.** The even edge rises through the window NOR2's two series PMOS; the odd edge has
one more inverter (restoring the odd tap) but then falls through a single NMOS. The series
pull-up was the slower of the two by 6.3 ps.

**Fix.** Window NOR2 PMOS nfin=7 (swept 4, 6, 8: even minus odd +6.3, +2.1, -0.9 ps),
then, with every window device doubled for matching, nfin=14. Now 64.2 / 63.9 ps at tt,
90.4 / 90.5 ps at ss, 47.4 / 46.6 ps at ff, duty 49.7-50.1 % (bench
`benches/blocks/combiner_tb.sp`, schematic). A leftover even/odd offset moves only
the duty cycle, which the calibration's half-period equalisation trims.
