# At ss the first released edge met a bias still powering up

**Seen in:** bench loop's hand runs at ss (125 C). The lock run of band 2 from the fast rail
started 124.7 ps early where its probe had promised 160.4 ps, and in the `--quarters`
search the probe of band 15 at the slow quarter point read a line delay of 35.6 ps.

**Cause.** Both runs power the deck up from zero and release the line one reference cycle
later (0.9 ns). At ss, 125 C, the bias is still starting then: `vbn` rises to 0.40 V over
1.3 ns and `vbp` falls from 0.61 V to 0.34 V over about 2 ns (probe of band 1 at the slow
quarter point, schematic), and the line's taps sit at about 0.22 V until the bias is up.
So the first released edge ran on a moving bias, and on a slow line a tap still settling
from power-up crossed vdd/2 after the released edge and was taken for it.

At ff, -40 C, the bias is up in 0.6 ns, but the line makes a pulse of its own at power-up
that leaves `t8` at 1.05 ns, after the release (probe of band 7 at the fast quarter
point). That one is harmless: it is gone before the released edge enters the line, and
the PFD's flops take rising edges only.

**Fix.** A probe now checks that the line end does not rise between the release and 0.2 T
after the released edge enters the line (no line is that fast), nor more than once after
the release, and that `vbn` and `vbp` moved less than 3 mV over the 0.1 T before that
edge. When the check fails, the probe is run again with three more held cycles, and a
lock run from that band and preset holds the line as long. The lock run checks its line
end for an early rise the same way and fails rather than pair a stray edge.
