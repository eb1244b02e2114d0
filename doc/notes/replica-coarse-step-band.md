# Replica: the coarse step shrinks in the higher bands

**Failure.** The coarse step rc is a switched load on the replica stage's output (one
unit of 1.6 fF for rc0, two for rc1). `rtl/lms.sv` carries r by 128 codes at each step
(`CoarseLsb`), so a step must be about 128 codes of r at every corner. The sweep of
`python3 benches/blocks/run.py replica CORNER` (schematic, run of 2026-12-21 20:25 UTC on
an uncommitted tree, the header of `spice/replica.sp` has its figures) measured these
steps at the 1 GHz lock point of each corner:

| corner | band, vctrl | r's LSB | step rc 0-1 | step rc 1-2 | step rc 2-3 |
|---|---|---|---|---|---|
| ss | 2, 0.4285 V | 0.229 ps | 182 codes | 161 codes | 166 codes |
| tt | 4, 0.3793 V | 0.248 ps | 129 codes | 114 codes | 121 codes |
| ff | 10, 0.4098 V | 0.272 ps | 73 codes | 64 codes | 68 codes |

At ff the range that the logic can reach is 71.3 ps below the start and 53.5 ps above
it (7.1 % and 5.4 % of T). An earlier run of the first cut (19:27, before the input
gate stretched the pulses) gave the same steps within 5 codes.

**Cause.** A step adds dC V / I to the stage. The bias sets I so that the whole stage
delay is T/8, and the stage's own load grows with the band code (the band bank on its
inner node), while the coarse unit does not. So the step is a fixed share of T/8 within
one band, but that share falls as the band rises: 31 % of the stage in band 2, 24 % in
band 4 and 15 % in band 10. The PI's span keeps its share of T in every band, so r's
LSB stays between 0.23 and 0.27 ps. From these three points the stage's load grows by
about 0.7 fF for each band step, on a base of about 3.7 fF.

**Fix (not built).** Scale each coarse unit with the band code: a fixed part and a
band-weighted part switched by b0..b3 as well as by rc, about 0.9 fF plus 0.17 fF for
each band step a unit from the figures above, with the same copy on the d path's
buffer at rc = 2. The other choice is a coarse step made of PI codes, which keeps its
share of Delta in every band but needs two more PIs in the ck path and two dummies in
the d path to reach three steps of Delta/2, each adding its insertion delay's mismatch.
Until then a carry moves T_rep by (step - 128) codes: about 16 ps shorter at ff and
9 ps longer at ss, which the LMS walks back over the following decisions.
