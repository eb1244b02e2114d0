# Tap mismatch of the delay line and the PI span

Threshold mismatch makes the eight stages of the locked line unequal, so the taps t1..t7
sit off their ideal places k T/8. The calibration moves each tap's phase interpolator to
take the error out, and the PI span must reach every tap's correction. This page gives the
mismatch run of the line, the tap errors it measured, and the span that the PI is sized
for.

## The run

Every figure on this page comes from one run (schematic, tt, one core, about 8
CPU-minutes):

    python3 benches/line_mismatch.py --corner tt --band 6 --vctrl 0.42

It ran on the working tree of 2026-12-20 14:38, before commit 9905205, and no commit holds
that tree. Its `spice/dl_stage.sp` had the slvt switches of six fins and the band units
of 0.6 fF that commit 9905205 records, and `benches/line_mismatch.py` first appears in
commit ac8404b, unchanged since.

The deck holds refbuf, bias and the line as the loop has it: nine `dl_stage`s (the
eighth drives the dummy ninth) read from `spice/dl_stage.sp`, each tap loaded by one PI
input inverter. A 1 GHz reference drives refbuf through 200 ohm with 15 ps edges.

The script first finds the lock point: it steps vctrl until the line's rising delay from
t0 to t8 is one period within 2 ps, in a band whose lock point lies in the middle half of
the control window. At tt this is band 6 at vctrl 0.4249 V, where the nominal line is
999.2 ps long.

It then runs ten fixed seeds (1 to 10). In each, every device of the nine stages gets its
own threshold offset `delvtrand`, drawn from a normal distribution with
sigma = 1.2 mV um / sqrt(nfin x 70.5 nm x L): 9.0 mV for a starving NMOS (6 fins,
42 nm), 7.8 mV for a starving PMOS (8 fins, 42 nm) and 12.7 mV for a switch (6 fins,
21 nm). Refbuf, bias and the PI loads stay nominal. Each transient starts with the
supplies ramping from zero and measures the rising edges of the third reference cycle.

The ramp that a lock error would leave is removed by measuring each tap against the
straight line from t0 to t8 (a Brownian bridge), and the nominal transient's errors
are subtracted, so only the mismatch remains.

## Results

Figures of the run above (the tree of 2026-12-20 14:38, before commit 9905205):

| figure | value |
|---|---|
| stage delay sigma, pooled over 80 stages | 8.70 ps (7.0 % of T/8) |
| worst tap sigma against the bridge, as measured (t6) | 16.6 ps |
| bridge at the middle tap, 1.41 x a stage | 12.3 ps |
| tap error about the mean of t0..t7, pooled over 80 taps | 7.59 ps |
| the same from the stage sigma, 0.81 x a stage | 7.04 ps |
| largest tap error about the mean, any seed | 21.5 ps (seed 8) |

The lines of the ten seeds are 977 to 1093 ps long against 999 ps nominal: a starved
stage's delay goes as the inverse of its current, so mismatch lengthens the line on
average, and the slow side of the spread is the longer one.

## The span the PI needs

The LMS update sums to zero over the eight taps, so the mean of the eight codes stays at
mid, and each code reaches only 128 LSB either way. The codes' common part cannot move,
and it does not need to: a shift common to all eight taps changes no output period. What
each code must take out is therefore its tap's error about the mean of the eight taps.
For independent stages that error has the same sigma at every tap, 0.81 times a stage's
(on a bridge of eight stages), against 1.41 times at the middle tap of the bridge itself.

A static lock error of 5 ps spreads along the line as k x 5/8 ps at tap k; about the mean
of the eight taps this is at most 3.5 x 5/8 = 2.19 ps, at t0 and t7.

Half the span must cover 4 sigma of the centred tap error plus that ramp. With the
pooled figure of 7.59 ps (the larger of the two estimates), at the reference's fast end
where the absolute ramp weighs most:

    span >= 2 (4 x 7.59 ps / 1 ns + 2.19 ps / 833 ps) = 2 (3.04 % + 0.26 %) = 6.6 % of T

and 6.4 % at 0.7 GHz. The sigma scales with T, because the stage delay is T/8 at every
lock point. The PI is sized for at least 6.6 % of T at every corner and both reference
ends; bench pi gives its figures (the span's record is doc/attempts/pi-span.md).

The uncentred rule, 4 sigma of the bridge's worst tap plus the whole ramp at t7,
2 (4 x 16.6 ps / 1 ns + 4.4 ps / 833 ps), would ask for 14.4 %. That span cannot be
built with 8 bits and steps of at most 0.5 ps: at 0.7 GHz it is 205 ps, 0.8 ps an LSB.

## What this leaves out

The PIs' and the combiner's own mismatch are not in these figures, and neither is the
bias's: the bias moves every stage together, which the loop takes out. The run is at tt
only. The sizing holds only while the line's mismatch stays where it is: the stage sigma
is dominated by the starving devices, whose current varies with their threshold by about
11 % per sigma, and a larger starving device would lower it as the square root of its
area.
