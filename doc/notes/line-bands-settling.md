# Bands bench: edges measured before the line and its bias had settled

**Seen** (schematic, tt -40 C, scratch runs of the one-transient bands bench, 10 ps
largest step, band 7 unless stated):
1. 0.15 ns after a vctrl step, vbn and vbp were still 10 and 16 mV from their settled
   values; D at the slow quarter point read 1.620 ns against 1.639 ns settled (1.5 ns),
   and 0.30 ns of settling still left 0.3 % (fast quarter point: 1.4 %). The bench before
   this one settled 0.25 ns after each step, so its slow-quarter figures were about 1 %
   short (`line-bands.md` keeps them as they were).
2. With the reference's falling edge only 0.3 D ahead of the measured rising edge, D read
   1.044 ns against 1.051 ns for an edge into a line at rest; bands measured right after
   a band step came out up to 0.6 % fast, the others not, so the band delays zig-zagged.
3. A falling edge launched while the bias was still moving from the slow to the fast
   quarter point speeds up behind it and closes on the measured edge: bands 12 and 14
   read 3-4 % fast.
4. The first edge of every run read 15 % slow: vbp started at 0.95 V.

**Cause.** (1) vbn and vbp settle with the diode-connected devices' gm into 20 fF of
decoupling and the gates of nine stages, about 0.1-0.2 ns a pole, two poles in series for
vbp. (2) A stage that switched 2.4 stage delays earlier has not quite recovered its
starving nodes and bank capacitors. (3) as (2), the gap shrinking along the line. (4) The
run starts from rest (`uic`) with `.ic` values on the bias nodes but none on `vdd`, so
the capacitors from vbp and pa to vdd started charged to the wrong side.

**Fix.** `benches/bands.py`: 0.5 ns after a vctrl step (0.02 % of D in the test above);
after a band step the falling edge runs 0.45 D ahead (1.0508 against 1.0505 ns at rest);
when vctrl steps, t0 falls 0.45 D after the previous rising edge, before the step, so
that the falling edge clears the line long before the next measured edge; `vdd` is in
the `.ic` list. Tests: `tests/test_bands.py` (schedule spacing).
