# The band probe promised more start margin than the lock run had

**Seen in:** bench loop's hand runs at tt, ss and ff. The line probe that picks the band and
preset predicted the lock run's start error as 182.6 ps (tt, band 2, fast rail),
177.8 ps (ff, band 12) and 160.4 ps (ss, band 2). The lock runs started 155.5, 158.6 and
124.7 ps early. With the 105 ps the bench asks of a probe, a start could have fallen
under the 100 ps of the `lock_start` row.

**Cause.** The probe ran the line on its bias with an inverter of the PI's input size on
each tap, but without the PFD and the false-lock detector. In the whole deck `t0` and `t8`
each drive the PFD's two input squarers, and `t2` to `t8` drive the detector's flops. With
those loads on the line's taps the first edge is slower.

**Fix.** The probe now instantiates `pfd` and `fl_detect` on the taps, as the whole deck
does, and releases `gate` and the preset at the lock run's instant. On the ff run's own
cells the probe then gave 161.4 ps for a lock run that started 158.6 ps early (hand run
in that run's folder, schematic). A probe costs about twice as much (23 s at ff).
