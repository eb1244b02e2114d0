# Edge selector: the flop's reset ended the pulse on a clock edge

**Failure.** In the first cut of `edgesel` each pulse ended when the reset window
x_e = t_(e+3) high and t_(e+5) low pulled the flop's RESETN low, and ea, eb were the flops'
QN through an inverter. With the two flop clocks matched to 1.1 ps
(`edgesel-clock-skew.md`), the rising-edge flop's pulse was still 296.2 ps wide and the
falling-edge flop's 304.3 ps (tt, 1.2 GHz; hand run of a single-k cut of
`benches/blocks/edgesel_tb.sp`, schematic).

**Cause.** The reset window opens about one insertion delay after tap e+3, and clk_out's
edge e+3, of the other polarity, comes at the same time. That edge also switches the
flop's internal clock, so the reset-to-QN delay depends on which of the two arrives
first inside the cell, and the two flops see that race from opposite clock edges.

**Fix.** Each output is now a NOR2 of the selected QN and the selected reset window, so
the pulse ends on the window's edge through gates alone; the flop's reset, which comes
later, only clears Q for the next period. The same cut then read 260.4 and 257.9 ps.
