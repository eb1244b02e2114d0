# Icp does not follow the bank feed's fin ratio in the low bands

**Seen in:** attempt 3 of `doc/attempts/loop-bw-ff.md`. The bias's Icp bank feeds (`Npc`,
`Npx`) went from 55 to 50 fins, 9.1 % less, but Icp fell by 5.9 % in band 0 at ff and by
4.7 % at the ss lock point (band 2), against 8.7 % in band 15 at ff (operating point of
bias alone with a cp NMOS unit at 0.35 V drain, schematic; bench offset and bench loop
agree: Icp band 0 at ff 49.30 -> 46.70 uA, beta at ss 0.1003 -> 0.0956).

**Cause.** `Npc` (pmos_slvt, source at vdd) feeds the NMOS diode bank `icp_n`, whose
voltage is highest where the bank is smallest (band 0, 6 fins) and the current largest.
There `Npc` has only 0.10-0.15 V from source to drain (0.102 V at ss band 2, 0.118 V at
ff band 0, against 0.26 V at ff band 15), where its current still follows its drain
voltage. A smaller feed lowers the bank's voltage, which gives `Npc` more drain voltage
and part of the current back. So Icp in the low bands is set by the feed's fins and the
bank's diode voltage together, and the law Icp ~ 1 / (6 + k) bends where ss locks.

**Fix.** None made: the loop's rows are met with it (bench loop, 15.7-27.1 MHz over the
corners). A cascode on the feed, or a bank with a lower diode voltage (more fins a unit
at the same ratio), would give `Npc` its headroom back; the band law would then want
rechecking with bench bands.
