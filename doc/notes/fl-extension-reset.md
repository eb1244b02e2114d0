# fl_detect: the extension's latch set again after e2's pulse

**Seen in:** bench falselock at tt and ff on commit 084d12f (`signoff sim
signoff/tomtapline.toml falselock --corner C`, schematic): every stuck case read 0100,
true lock, where the law gives 0000 (tt: D/T 0.497, 0.596 and 0.719; ff: 0.481, 0.495
and 0.523). ss read every case right.

**Symptom:** in the case deck stuck_070_500 at tt, e2 rose once and never again. e2's
pulse p10 fell at 1,458 ps and xm rose at 1,475 ps; the pulse ended at 1,496 ps, x fell
through half the supply only at 1,502 ps, and xm fell again at 1,510 ps, so x rose again
at 1,516 ps and stayed high. With x high the extension holds e1 to e4 high, no later e2
resets L2, and L2 reads 1.

**Cause:** the latch's reset path, x = NOT(xm AND (tb8 OR w8d)), had 2-fin devices in
series driving x, which carries the first extension stage's 6+6 fins and the 4-fin set
devices' drains: x fell 27 ps after xm rose, against the 21 ps that e2's five-gate pulse
had left. A pulse latch holds only while its pulse outlasts its loop.

**Fix:** the reset devices (xm, tb8 and w8d inputs) at 4 fins and xm's pull-up from p10 at
2, with the dummies on tb2, tb4, tb6 and ckb resized to match. In the same deck x now
falls within the pulse; bench falselock reads every stuck case 0000 at tt and ff and
every case the law's code at every corner (commit 634f534), but for the one whose line
passes no edge to t8.
