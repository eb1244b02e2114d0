# Jitter bench: the lock search swung between two bands

**Seen in:** `python3 benches/crossings.py jitter`, the crossing ff with passives +20 %
(res_scale and cap_scale 1.2), on commit 56b3c42 (schematic): `the band and vctrl did not
converge on the lock point`. The search ran band 7 (126.0 ps a stage at the fast quarter
point against T/8 = 125 ps: late), moved to band 6 (114.7 ps: early), and moved back to
band 7, twice, until its four runs were spent.

**Cause.** The step up from a band is decided by the load ratio (6 + k + 1) / (6 + k)
applied to the measured delay: 114.7 x 13/12 = 124.3 ps, early. At that crossing band 7's
own run was 1.4 % slower than the ratio says, so the ratio overruled a measurement the
search already had.

**Fix.** The search keeps the bands its runs found late at the fast quarter point and
never moves up into one; the band search of the plan picks the slowest band early at the
fast quarter point, and a measured band is what counts. `tests/test_jitter.py` has a
synthetic line whose bands grow faster than the ratio: the search settles on band 6 with
the fix and fails without it.
