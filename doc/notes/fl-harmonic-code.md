# fl_detect: harmonic codes off the sampling law

**Seen in:** the block deck of the false-lock detector at tt, case harm3 (D/T 3.0 on band
15 at 0.30 V, 1.26 GHz): 0101 where the law gives 1110; bench falselock at tt, 1.2 GHz,
D/T 1.699: 0101 where the law gives 1001 (2026-12-21, schematic). Both still decode as
line long.

**Cause at D/T 1.7:** e2 acted late. A scratch run of the block deck's circuit at 1.18 GHz
(band 10, 0.362 V, the taps placed on the detector's running stage delay of 180 ps, tt):
e2's pulse fell 61 ps (0.072 T) after where a tap at index 11 would put it, against the
law's margin of 0.088 T there; L2's reset came 1 ps before the sampling edge. A tap
reaches its pulse in three gates (input buffer, true polarity, pulse); e2 reached p10 in
five (tb8, tr8, p8, the latch's x, p10) besides its two stages: 22 ps of the 61. The rest
is the first extension stage driven by a 2-fin NAND and e2's slow edge into its pulse gate
(the block deck's taps are sharper ramps than a line stage's output).

**Cause at D/T 3.0:** two things, neither in the levels. (1) The block deck places its
ideal taps on the stage delay of the first edge from rest (297 ps), but at a 791 ps period
the detector's own stages run at 207 to 230 ps, so its sampling clock came 112 ps early
against the taps (t6 rose 13 ps after the sampling edge instead of 99 ps before): L0 and
L1 read the D/T of about 2.2 that the detector's stages see, not 3.0. (2) The extension's
latch is high from t8's rise to e2's, two stages; at D/T 3.0 that leaves it low for 0.25 T
less its gates, 98 ps in the run, which the first extension stage swallowed. e2 then never
rose again, so the latch never reset: x, e1 to e4 stay high until `en` falls, L2 is never
reset and L3 never set (q3 q2 = 01 at every D/T after that).

**Fix tried, not used:** the extension's latch set from tb8 (x = NAND(tb8, xm)), one gate
after the tap's input buffer, with a dummy gate on tb2, tb4 and tb6. At D/T 1.7 e2's pulse
came 22 ps earlier and L2 fell 23 ps before the sampling edge, but x then stays high while
t8 is: where t8 is still high when e2's pulse ends (D/T below about 1.7 at a 50 % duty),
xm falls again and the latch never resets. The block deck at tt read 0100 at D/T 0.8 (the
law's 1000), 0100 at 0.3 and 0.5 on the second sample, 0110 at 1.3 and 1.5. The detector
is as before; a fix must end x at e2's pulse whatever t8 is doing.

**Not fixed:** D/T 1.7 (above) and D/T 3.0. The block deck's case is not D/T 3.0 as the
detector sees it (cause 1; its taps would need the running stage delay at the case's
period), and the latch's low time, T less two stages and its gates, falls below one stage
from D/T 8/3 on (earlier still while the stages make their first, slower edges from rest).
Whether the line reaches D/T 2.5 at either reference was not run. A swallowed low time
leaves the extension stuck high until `en` falls. On the harmonic side the law never has
L0 and L1 both low, so the code stays line long; but a line taken from there to D/T 0.73
to 0.89 with `en` still high would read 0100 where the law gives 1000.

**Later:** the extension's latch now sets one gate after t8's input buffer and e2's pulse
ends it whatever t8 does (doc/notes/fl-extension-late.md); bench falselock reads the law's
1001 at D/T 1.70 at every corner on commit 634f534. D/T 3.0 was not run again.
