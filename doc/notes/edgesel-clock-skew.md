# Edge selector: the rising-edge flop fired 11 ps after the falling-edge flop (first sizing)

**Failure.** In the first sizing of `edgesel`, clk_out entered through a 2/2 NAND2 (with
cal_en), the rising-edge flop's clock came from a 2/2 inverter behind it and the
falling-edge flop's from a 2/2 always-on transmission gate. From clk_out edge k to the
output's rise, the rising-edge flop took 121.4 ps and the falling-edge flop 110.6 ps
(tt, 1.2 GHz, clk_out edges 104 ps after their taps; hand runs of a single-k cut of
`benches/blocks/edgesel_tb.sp` at a 2 ps largest step, schematic). The pulse widths of
the two flops differed by the same amount, and the brief asks for one width for both
polarities.

**Cause.** The inverter charges the flop's clock pin through its own PMOS after the
NAND2 has fallen; the transmission gate passes the NAND2's rising edge with only its
channel resistance in the way, so it is the faster element at equal fins.

**Fix.** NAND2 and inverter at 4/4 fins, transmission gate at 1/1. The two delays then
read 108.5 and 109.7 ps (same cut, tt), 1.1 ps apart. What is left is an offset between
even and odd k, which moves only the duty cycle.
