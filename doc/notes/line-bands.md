# Delay line, bias and the bands bench: design record

Schematic figures (BSIM-CMG OSDI in ngspice 45, stated wire loads), 2026-12-20. Each
figure names the run that made it.

## The plan

Stage delay ~ C_k / I(vctrl). The band bank (binary, 0.85 fF unit on the stage's inner
node, transmission-gate switches) sets C_k = C0 + k Cu; the bias sets I. For adjacent
bands to overlap by half the narrower span, Cu / C0 <= (r_D - 1) / 2, with r_D the line's
delay ratio between the quarter points. To cover 0.833-1.429 ns at every corner the
whole range D15(0.275) / D0(0.425) has to exceed 1.716 times the corner spread of the
line (ss 125 C against ff -40 C: ~2.0 here, mostly res_scale x cap_scale = 1.44 / 0.64).

Measured (bands bench on the cut before the last bias trim, bands 0, 1, 15; schematic):

| corner, temp | D0(0.425) ns | D15(0.275) ns | r_D band 0 | D1/D0 | overlap 0-1 |
|---|---|---|---|---|---|
| tt -40 | 0.553 | 2.840 | 1.46 | 1.17 | 63 % |
| tt 125 | 0.560 | 2.619 | 1.36 | 1.15 | 57 % |
| ss -40 | 0.793 | 4.546 | 1.52 | 1.18 | 65 % |
| ss 125 | 0.781 | 4.001 | 1.37 | 1.17 | 56 % |
| ff -40 | 0.398 | 1.802 | 1.43 | 1.14 | 67 % |
| ff 125 | 0.412 | 1.726 | 1.35 | 1.13 | 62 % |

The last trim (bias Npb 11 -> 12 fins, +9 % line current) centres this: the usable scale
window was 0.83-1.05 of these delays, and 0.92 leaves ~12 % at both ends.

## Loop gain

beta = K_DL Icp / Cloop with K_DL = |dD/dvctrl| of the whole line. With Icp mirrored from
the V-to-I current and divided by (6 + k) fins (the line's C_k / Cu), beta at a fixed vctrl
is the same in every band within 0.037-0.042 (tt 25 C, first cut, Icp copy 16/16); at a
lock point it follows only the lock voltage. The copy ratio was then set to 44/16.

## Sign-off bands bench on the final sizes (schematic)

`signoff sim signoff/tomtapline.toml bands --corner tt|ss|ff` (bias with its Icp copies at
44 fins; the later change to 55 fins moves only Icp, not vbn/vbp, and the tt 25 C rerun
with 55 fins matches):

| corner | temp | fout_low_ghz (<= 2.8) | fout_high_ghz (>= 4.8) | overlap_min_pct (>= 10) | bands | sim_time_ns | steps |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.519 | 7.723 | 63.1 | 16 | 162.6 | 23717 |
| tt | 125 | 1.650 | 7.632 | 53.5 | 16 | 108.2 | 22800 |
| ss | -40 | 0.950 | 5.403 | 62.7 | 16 | 196.4 | 35240 |
| ss | 125 | 1.079 | 5.472 | 49.8 | 16 | 156.9 | 32644 |
| ff | -40 | 2.396 | 10.729 | 66.0 | 16 | 132.5 | 19189 |
| ff | 125 | 2.501 | 10.330 | 59.6 | 16 | 75.1 | 16089 |
| tt (hand run, 55 fins) | 25 | 1.545 | 7.579 | 59.8 | 16 | 117.2 | 21889 |

The tightest ends: ss's fast end (fout_high 5.40 GHz, 12 % over 4.8) and ff's slow end
(fout_low 2.50 GHz, 11 % under 2.8). The least overlap is always the pair 0-1 (the
first band step is the largest relative step); 50 % at ss 125 C, the design target.
Run time: over the 3 minutes (`line-bands-runtime.md`).

Loop gain at a 1 GHz lock point (K_DL from the bench's delays, Icp the mean of cp's two
units from the same runs, Cloop 500 fF; bandwidth ~ beta f_ref / 2 pi):
- tt 25 C, 55 fins: bands 3-5 lock at 0.32-0.40 V, beta 0.107-0.117, 17.0-18.7 MHz.
- with 44 fins: ss 125 C bands 0-2, beta 0.066-0.076 (10.4-12.1 MHz, below 12); ss -40 C
  0.099-0.109; ff 125 C 0.084-0.090; ff -40 C 0.085-0.114. Hence 55 fins (+25 %).
- with 55 fins, ss rerun (signoff, all four band rows still met: fout_low 0.950/1.079,
  fout_high 5.400/5.460, overlap 62.9/49.9 %): ss 125 C bands 0-2 beta 0.071-0.083
  (11.3-13.3 MHz: band 2, locking at 0.41 V, still under 12 MHz); ss -40 C 0.112-0.121
  (17.8-19.3 MHz). Icp rose only ~10 % at ss 125 C: cp's PMOS unit on icp_p stays at
  16.0 uA whatever the bias asks, for lack of headroom at 0.665 V
  (`line-icp-p-headroom.md`). ff not rerun with 55 fins (expected ~17-22 MHz).

Bias (DC, copy of the line's NMOS starving device at Vds 0.35 V): gm/I over the middle
half of the window within 1.19:1 (ff -40 C) to 1.38:1 (ss 125 C); I(0.425)/I(0.275)
1.43-1.67. tt 25 C at vctrl 0.35 V: vbn 0.444 V, vbp 0.310 V. Presets (bias_tb, tt):
0.494 / 0.420 / 0.272 / 0.198 V for codes 00/01/10/11, 95 % of the 0.50 V preset from
0 V in 49 ns; released vctrl drifts by ~70 pA of leakage on Cloop. Line, band 5, vctrl
0.35 V, 1 GHz train (delay_line_tb, tt): first edge 1.119 ns, running edges 1.121 ns
(rising), 1.189 ns (falling); 72 uA for the 9 stages.
