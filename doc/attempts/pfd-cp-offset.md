# PFD and charge pump: attempts on the static offset

Each attempt was run with bench `offset` (or a diagnostic deck built on it) at the lock
points vctrl 0.275 V / 0.7 GHz, 0.35 V / 1.0 GHz and 0.425 V / 1.2 GHz, schematic. The
design in use is in `spice/pfd.sp` and `spice/cp.sp`; the notes named give the causes.

| attempt | figure | cause | note |
|---|---|---|---|
| a dl_stage copy in front of each PFD flop | t8 seen 12-14 ps late (tt, band 0, copy delay from a refbuf edge against a line edge) | a stage's delay depends on its input edge; t0 is fast, t8 slow | `timing-pfd-input-edges.md` |
| outputs cut by the clear itself (clrn into the output NANDs) | runt pulses, dn never switched | the clear falls only one gate after the later flop sets | `timing-pfd-overlap-gate.md` |
| complementary switch drives crossing at mid-rail | offset -3.3 to +2.7 ps over the window (tt) | both switches of a pair nearly off at the crossing | `timing-cp-switch-crossing.md` |
| dump drives nested by NOR and NAND gates | offset -6.0 to -1.4 ps, overlap 52 ps (tt) | the dump switch's pulse became a runt in the short, later pulse | `timing-cp-switch-crossing.md` |
| dn path gated by a NOR of inverted inputs | offset -2.5 ps (ss) against +1.3 ps (ff) at 0.35 V | the NOR's PMOS stack and the NAND's NMOS stack part across corners | `timing-cp-switch-crossing.md` |
| all four cp switches NMOS, one drive design | -2.3 to +2.5 ps (tt), up to +4.7 ps (ss) | the up pair's overdrive is vdd - vctrl, short at the fast end | `timing-cp-switch-crossing.md` |
| replica-biased cp with an rvt source of 4 fins | Iup - Idn -10 % (tt), -20 % (ss) at 0.425 V, band 0 | vpg below the replica amp's output floor | `cp-replica-source.md` |
| slip threshold from an RC on ui and di | no slip at ss for a 150 ps error | the RC threshold grows faster than the flops' pulse | `timing-pfd-slip.md` |
