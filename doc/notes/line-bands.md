# Delay line stage and bands: design record

Schematic figures (BSIM-CMG OSDI in ngspice 45, junction areas on every own device,
stated wire loads). Each figure names the run that made it.

## The plan

Stage delay ~ C_k / I(vctrl). The band bank on the stage's inner node sets
C_k = C0 + k Cu; the bias sets I. For adjacent bands to overlap by half the narrower
span, Cu / C0 <= (r_D - 1) / 2, with r_D the delay ratio between the quarter points. To
cover 0.833-1.429 ns at every corner, D15(0.275) / D0(0.425) at one corner has to exceed
1.716 times the corner spread of band 0 (ss against ff).

## The stage

Two current-starved inverters; the starving devices (nmos_rvt 6 fins, pmos_lvt 8 fins,
twice minimum length) are 1:1 copies of the bias diodes and set the current; the
switching pair is slvt, 6 + 6 fins, minimum length; the bank is four transmission-gate
bits on `mid` with 0.6 / 1.37 / 2.9 / 6.0 fF. Why these sizes, and what the junction
areas did to the first cut: `line-junction-load.md`.

## Bench bands (sign-off, schematic)

`signoff sim signoff/tomtapline.toml bands --corner tt|ss|ff` (the limits file runs
each corner at -40 and 125 C); delays at the quarter points 0.425 / 0.275 V:

| corner | temp | fout_low_ghz (<= 2.8) | fout_high_ghz (>= 4.8) | overlap_min_pct (>= 10) | bands | D0(0.425) ns | D15(0.275) ns | band at 1 GHz | sim_time_ns | steps | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.491 | 8.528 | 66.1 | 16 | 0.469 | 2.683 | 6 | 69.2 | 7488 | 54.6 |
| tt | 125 | 1.578 | 7.782 | 60.8 | 16 | 0.514 | 2.535 | 5 | 69.1 | 7474 | 63.4 |
| ss | -40 | 0.978 | 6.485 | 64.9 | 16 | 0.617 | 4.089 | 3 | 94.0 | 9968 | 73.2 |
| ss | 125 | 1.064 | 5.949 | 56.4 | 16 | 0.672 | 3.759 | 2 | 92.1 | 9788 | 68.9 |
| ff | -40 | 2.247 | 10.951 | 69.6 | 16 | 0.365 | 1.780 | 11 | 52.8 | 6003 | 55.8 |
| ff | 125 | 2.315 | 9.883 | 65.9 | 16 | 0.405 | 1.728 | 10 | 53.6 | 5921 | 38.7 |
| tt (`--at temp=25`) | 25 | 1.495 | 8.110 | 64.9 | 16 | 0.493 | 2.676 | 6 | 70.2 | 7591 | 47.0 |

The tightest ends: ss 125 C's fast end (5.95 GHz, 24 % over 4.8) and ff 125 C's slow end
(2.31 GHz, 17 % under 2.8). The least overlap is always the pair 0-1 (56 % at ss 125 C);
the pairs above it overlap more (63-92 %). "Band at 1 GHz" is the band search's pick, the
slowest band still early at the fast quarter point; it is late at the slow one at every
corner, and the bench puts its lock near vctrl 0.39-0.42 V. At tt 25 C band 6 is early
at the fast quarter point by 0.1 ps (D6(0.425) = 0.9999 ns), so the search may as well
end in band 5, which locks near 0.39 V. The bench prints the same
for 0.7 and 1.2 GHz (ff: band 15 locks 0.7 GHz near 0.355 V; ss: band 1 locks 1.2 GHz).
CPU per corner, both temperatures: tt 118 s, ss 142 s, ff 95 s, with six other
simulations sharing the machine (`line-bands-runtime.md`).
The 10 ps largest step reads D long by at most 0.75 % (band 0, fast quarter point;
band 15: 0.05 %) against a 5 ps run of the same bench (tt -40 C, hand run; overlap
66.16 against 66.19 %).

Plot: `doc/plots/tuning_tt_m40c.png` (bench bands, tt -40 C; each band's fout between
the quarter points).

## Stage delay per band, tt 25 C, vctrl 0.35 V

`python3 benches/blocks/run.py dl_stage tt` (each band in a chain of three stages on its
own bias, PI input inverter on each tap; rising / falling, ps):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 73.6 | 86.3 | 99.1 | 112.4 | 124.7 | 138.0 | 150.9 | 164.2 | 176.4 | 189.7 | 202.4 | 215.6 | 227.8 | 240.9 | 253.5 | 266.6 |
| fall | 72.8 | 84.7 | 96.4 | 108.8 | 120.2 | 132.7 | 144.7 | 157.1 | 168.3 | 180.7 | 192.6 | 204.9 | 216.2 | 228.4 | 240.1 | 252.3 |

T/8 at 1 GHz (125 ps) falls in band 4 at 0.35 V. Line in band 4 at 0.35 V with a 1 GHz
reference (`python3 benches/blocks/run.py delay_line tt`): first edge from rest 0.998 ns,
edges of the running train 1.001 ns rising and 0.965 ns falling, stages 123-125 ps;
the nine stages draw 81.8 uA (57 uW, against 3.2 mW budgeted for the line).

## For the loop

C0 / Cu of the line, from the band steps: ~5.8 at tt 25 C, 0.35 V (73.6 / 12.7 ps);
5.4-5.7 over the quarter points at tt -40 C. The bias's Icp bank takes 6, so Icp at a
lock point varies by ~5 % across the bands.

Loop gain at the 1 GHz lock points, an estimate from bench bands' figures (K_DL = T
ln(D(0.275) / D(0.425)) / 0.15 V at D = T; Icp the mean of cp's two units interpolated
to the lock voltage; Cloop 500 fF; bandwidth ~ beta f_ref / 2 pi), schematic:

| corner, temp | band, vctrl | K_DL ns/V | Icp n/p uA | beta | bandwidth MHz |
|---|---|---|---|---|---|
| tt -40 | 6, 0.413 | 2.94 | 25.4 / 25.1 | 0.148 | 23.6 |
| tt 125 | 5, 0.393 | 2.41 | 23.9 / 21.6 | 0.109 | 17.4 |
| ss -40 | 3, 0.421 | 3.17 | 22.3 / 19.0 | 0.131 | 20.9 |
| ss 125 | 2, 0.391 | 2.47 | 19.9 / 15.7 | 0.088 | 14.0 |
| ff -40 | 11, 0.410 | 2.77 | 26.1 / 29.1 | 0.153 | 24.3 |
| ff 125 | 10, 0.401 | 2.30 | 25.5 / 27.0 | 0.121 | 19.2 |

The wire-load study at ss (`signoff sim ... bands --corner ss --at wire_scale=2`):
fout_high 4.880 GHz at 125 C (1.7 % over 4.8) and 5.303 GHz at -40 C; overlap 58.1 /
67.3 %; fout_low 0.970 / 0.897 GHz (cpu_s 66.6 / 60.8; run before the last change of the
bench's first guess, which moves only its windows).

## Earlier cut (no junction areas), kept for the bias's sizes

Loop gain: beta = K_DL Icp / Cloop with K_DL = |dD/dvctrl| of the whole line. With Icp
mirrored from the V-to-I current and divided by (6 + k) fins (the line's C_k / Cu), beta
at a fixed vctrl is the same in every band within 0.037-0.042 (tt 25 C, first cut, Icp
copy 16/16); at a lock point it follows only the lock voltage. The copy ratio was then
set to 44/16.

Loop gain at a 1 GHz lock point (K_DL from the bench's delays, Icp the mean of cp's two
units from the same runs, Cloop 500 fF; bandwidth ~ beta f_ref / 2 pi):
- tt 25 C, 55 fins: bands 3-5 lock at 0.32-0.40 V, beta 0.107-0.117, 17.0-18.7 MHz.
- with 44 fins: ss 125 C bands 0-2, beta 0.066-0.076 (10.4-12.1 MHz, below 12); ss -40 C
  0.099-0.109; ff 125 C 0.084-0.090; ff -40 C 0.085-0.114. Hence 55 fins (+25 %).
- with 55 fins, ss rerun: ss 125 C bands 0-2 beta 0.071-0.083 (11.3-13.3 MHz); ss -40 C
  0.112-0.121 (17.8-19.3 MHz). Icp rose only ~10 % at ss 125 C: cp's PMOS unit on icp_p
  stays at 16.0 uA whatever the bias asks, for lack of headroom at 0.665 V
  (`line-icp-p-headroom.md`).
- The feeds were later trimmed from 55 to 50 fins, to bring the loop's bandwidth at ff
  under 30 MHz (attempt 3 of `doc/attempts/loop-bw-ff.md`, with the figures of that run).

Bias (DC, copy of the line's NMOS starving device at Vds 0.35 V): gm/I over the middle
half of the window within 1.19:1 (ff -40 C) to 1.38:1 (ss 125 C); I(0.425)/I(0.275)
1.43-1.67. tt 25 C at vctrl 0.35 V: vbn 0.444 V, vbp 0.310 V. Presets (bias_tb, tt):
0.494 / 0.420 / 0.272 / 0.198 V for codes 00/01/10/11, 95 % of the 0.50 V preset from
0 V in 49 ns; released vctrl drifts by ~70 pA of leakage on Cloop.
