# Edge selector: at ss and 1.2 GHz the next clk_out edge moves ea

**Failure.** With clk_out edge k+1 moved by +4 ps and -4 ps alone, eb - ea should move by
the same. At ss and 1.2 GHz it missed the edge's own move (3.99 to 4.04 ps at clk_out)
by 0.38 to 0.50 ps for +4 ps and by 0.32 to 0.43 ps for -4 ps over the eight k, always
moving less than the edge (aim 0.1 ps). At tt and ff, and at 0.7 GHz at every corner,
the error is at most 0.08 ps. Bench `benches/blocks/edgesel_tb.sp`, run by
`benches/blocks/run.py` at tt, ss and ff, schematic, 2026-12-21.

**Cause (most likely, not isolated).** From clk_out edge k to ea's rise takes 156 ps at ss,
longer than T/8 (104 ps at 1.2 GHz). Both flops' clocks follow every clk_out edge, so edge
k+1 turns the ea flop's clock back while its slave latch and the output gates are still
switching, and ea's edge then depends on when edge k+1 comes. A hand run of a single-k cut
of the deck with probes inside the block (ss, 1.2 GHz, k = 0, schematic) put D 90 ps
(rising-edge flop) and 84 ps (falling-edge flop) ahead of the flop's clock pin, so a
short setup time is not the likely cause. At tt the delay is 108 ps, near T/8, and the error 0.06 ps;
at 0.7 GHz T/8 is 179 ps and the error at most 0.02 ps at ss.

**Fix (not run).** Keep each flop's clock still from its own edge until its output has
switched: clock the flop with a clock that its own window holds high until the next edge
of its polarity (clk_out rising sets a latch, a later tap resets it), or shorten the path
from clk_out to ea and eb below T/8 at ss with margin. Test: the +-4 ps case of the block
deck at ss, 1.2 GHz, within 0.1 ps.
