# Edge selector: the pulse width depends on k

**Failure.** The pulse's rise does not depend on k (spread at most 0.009 ps over the four
k of a parity), but its fall does: within a parity the width moves with k by up to
1.5 ps at tt and 2.3 ps at ss, and over all eight k by up to 5.1 ps at tt and 7.0 ps at
ss (eb, 0.7 GHz). The gap, T less the width, moves by the same, and the replica's delay
follows the previous pulse's gap (finding F9). Within a parity the width grows with k1
(about 1.0 ps at tt) and k2 (about 0.5 ps). Bench `benches/blocks/edgesel_tb.sp` by
`benches/blocks/run.py` at tt, ss and ff, schematic, 2026-12-21.

**Cause (most likely, not isolated).** The pulse ends on the reset window x_e through a
three-level TG tree. The off branch beside the selected one carries another window,
whose edges come two taps earlier or two taps later depending on the select bit, and it
couples into the selected path through the off TG. The rise is not affected because the
data window settles long before the clock edge.

**Fix (not run).** Gate each window with its one-hot select before an OR tree, so that
every unselected input of the tree is held still; the same for the data windows. Test:
width and gap spread over every k in the block deck.
