# refbuf: the first rline edge after a release was 1.1 ps late

**Failure.** With `en` on the NAND2 input at the output end of the series NMOS stack, the
first rline edge after `gate` was released had 30.6 ps delay at tt and the following
edges 29.5 ps; ref, on the same gates, had 28.9 ps, so rline and ref also differed by
1.7 ps. Schematic, hand runs of the refbuf deck at 1 GHz (release times swept from 60 to
25 ps before the edge).

**Cause.** The stack node between the two NMOS was precharged through the `en` device
while ref was low, to a level that depends on how long `en` had been high; its discharge
at the next edge set the delay.

**Fix.** The clock input n2 at the output end, `en` at the vss end (and the same order in
the ref path's NAND2): while `en` is high the stack node sits at vss and every edge starts
from the same state. Now 27.7 ps for the first edge and the next ones alike, ref 27.9 ps
(bench `benches/blocks/refbuf_tb.sp`, schematic, tt; within 0.5 ps at ss and ff).
