# The lock run's time step collapsed at one point

**Seen in:** the first lock runs of the whole transistor deck (`benches/loop.py`, tt, band
5, from the fast rail), 2026-12-20.

**Symptom:** `Timestep too small; time = 4.5875e-09, timestep = 6.25e-24`, the same
instant in every run with a 5 ps largest step (with KLU or without, trap or gear, gmin
1e-10, looser abstol and reltol); 4 ps moved it to 5.589 ns, trtol=1 to 4.586 ns. No
source has a breakpoint there: it is 0.69 ns after the release, while the first edge
runs down the line and the first PI edges reach the combiner.

**What was tried:** with the behavioural combiner the deck runs through, and so does the
transistor combiner alone with eight driven phases (its block deck, with the same `uic`,
KLU and 5 ps). With stand-ins for the replica and BBPD, or for the detector and divider,
or for the PFD, it still failed. So it needs the transistor combiner driven by the
transistor PIs; the failing node that ngspice names (`ref_in`, `b0`, `b1`, bench source
nodes behind 200 ohm) says nothing about where.

**Fix:** a largest step of 3 ps (`.tran 5p TSTOP 0 3p uic`) runs through. The cause is
left open: a Newton failure at one instant, that a smaller step avoids.

**At ff** (bench loop's deck by hand, band 12 from the fast rail, 2026-12-20) the 3 ps
largest step did not help: `Timestep too small; time = 5.7045e-09, timestep = 3.75e-24`,
again 1.8 ns after the release. Open; the lock rows at ff stay pending.
