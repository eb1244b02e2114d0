# Bench falselock over its CPU budget

Bench falselock's share of the CI budget is 2 CPU-minutes (120 CPU-s) a corner. Figures are the bench's
own `cpu_s` (schematic, one thread a run, two runs at once), from `signoff sim
signoff/tomtapline.toml falselock --corner C`.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | the first bench: a line-only search for the true-lock points (six line runs), then one deck a case (refbuf, t0's stage, the line, bias, every tap's loads and the detector, decoded by the RTL through d_cosim), the two samples four reference periods apart as the logic's clock takes them | 1,883 (tt), 1,732 (ss); 1,726 (tt) again on commit 2f42c74 | tree of commit fca2670 on a machine shared with loop runs; commit 2f42c74 on a quiet machine |
| 2 | the two samples one period apart (three clock edges between them bring the logic's divider round), so each case stops three periods sooner | 1,280 (tt), 1,228 (ss), 1,448 (ff) | commit 084d12f |
| 2a | as 2, and a harmonic state that both aims fall back to (ff, 0.7 GHz: band 15 at the slow rail) runs once; the detector's latch reset at 4 fins | 1,179 (tt), 1,011 (ss), 1,222 (ff) | commit 634f534, three corners at once beside one block deck |
| 3 | a 10 ps largest step instead of 5 ps | the case deck harm_120_20 stopped on the time step at 3.59 ns at tt (the kit's model without Newton limiting, doc/notes/device-limiting.md); its retry at 2 ps would cost more than the 5 ps run | scratch run of the bench's case deck, detector of commit 634f534 |

**Cause.** A case is a transient of the whole line and the detector, about 880 devices,
over five to eight reference periods from rest plus the logic's flush, at 37 ms a time
point; 11 to 13 cases and six line runs make 1,200 to 1,450 CPU-s. The step is bound by
the edges and by Newton at 5 ps. Within 120 CPU-s a case would have about 250 time
points, fewer than one period of the line. The row stays pending (`falselock-cpu`).
