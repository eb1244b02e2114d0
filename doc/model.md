# Phase-domain model

The model in `model/` describes the Tomtapline loop at three levels: the sampled DLL
(`dll.py`), the start-up edge by edge (`edges.py`) and the per-edge calibration
(`lms.py`). Line and PI noise is in `noise.py`. At each corner, bench `model` measures
the blocks the model needs (`benches/lib/blockfig.py`) and runs the model on those
figures. No parameter is read from a file that another bench wrote.

## The sampled loop

The line error e is the time from the t0 edge to the t8 edge that the PFD pairs with it
(positive: the line is late). Once per reference cycle the charge pump moves vctrl by an
amount proportional to e, so

    e[n+1] = (1 - beta) e[n],    beta = K_DL (dQ/de) / Cloop,
    f_bw = -ln(1 - beta) f_ref / 2 pi

with K_DL the delay slope of the whole line in s/V and dQ/de the charge that the PFD and
charge pump put on vctrl per cycle per second of line error, in lock. dQ/de is not the
pump's DC current Icp: in lock the up and dn pulses overlap, and the lagging pulse narrows
as the error grows, so the width difference grows faster than the error. At the 1 GHz
lock points dQ/de is 1.3 to 1.4 times Icp (doc/notes/model-beta.md). At lock, a step dT of the reference
period leaves the line early by dT and the error decays as e[n] = -dT (1 - beta)^n. A
phase step cannot be used, because it reaches both PFD inputs through the line.

| function | use |
|---|---|
| `loop_beta`, `bandwidth`, `beta_for_bandwidth` | the equations above |
| `step_response(beta, dT, n)` | the model's response to a period step |
| `fit_beta(err)` | beta from a measured response, by a line through log e, down to 5 % of the first sample |
| `model_error_pct(err, beta, dT)` | largest gap between a response and the model, in % of the step |
| `settled(err)` | the settling test: the mean of the last five cycles within 0.5 ps of the five before |

`fit_beta` and `model_error_pct` raise on a short, garbled or ringing response.

## What is measured at each corner

Every deck runs the schematic blocks with the corner's header and wire loads, driven
through `{200*res_scale}` ohm with 15 ps edges.

| figure | deck | method |
|---|---|---|
| line delay, 16 bands at vctrl 0.20, 0.275, 0.425 and 0.50 V | bias with vctrl held; a driver `dl_stage`, the stage measured and a load stage, each output loaded as an odd tap of the whole deck (an inverter of a PI's input size and `tap_load`) | the band code steps through all codes while the chain's input is high, so every band capacitor joins at its keeper's level; then one falling and one rising edge. The line delay is 8 times the middle stage's rising delay. |
| line delay and K_DL at the lock point | `delay_line` on bias, t0 through a line stage from a 1 GHz reference train, every tap loaded as in the whole deck (a PI input, the pfd input or its copy `tap_load`, and on the even taps an inverter that stands for a fl_detect flop's D input), vctrl held at v_lock - 10 mV, then v_lock + 10 mV | central difference of two running edges. The band curves are scaled by the ratio of this delay to theirs (`line_ratio`). |
| Icp up and dn | `cp` on bias, vctrl held at v_lock | each switch on alone, mean current over 0.4 ns; used by the start-up model, not by beta |
| capacitance on vctrl | the same deck | charge drawn by a 20 mV step of the held vctrl (Cloop, its wire and the devices) |
| preset levels and their source resistance | the same deck, presets on | current into vctrl held 40 mV either side of each quarter point; tau = R C |
| up/dn overlap, charge per pulse pair at zero phase error, dQ/de, PFD sense, slip threshold | `pfd` driving `cp` on bias, vctrl held, powered up from zero | three pairs of coincident edges, two with the line edge 10 ps early, two with it 10 ps late, then a line edge 0.3 T late. dQ/de is the change of the charge per cycle, each over a whole period, from the second early cycle to the second late one, over the change of phase error; it keeps its sign, so a PFD wired the wrong way round gives a negative beta. The overlap is the shorter of the two zero-error pulses, zero when one does not rise. The sense is +1 when the late edge gives the long up pulse. The slip threshold is taken from the long pulse's start to `slip` rising, so it includes the slip flop's delay. |

The loop gain is measured at the 1 GHz lock point: in the band that the band search
would choose (the slowest band still early at the measured fast quarter preset), at the
vctrl where its curve reaches D = T.

## Start-up, edge by edge

A linear model cannot judge false lock, because it has no edge pairing, wrap or rail.
`edges.py` therefore follows each edge.

**Line.** A rising edge that enters t0 advances by dPhi = dt / D(band, vctrl(t)) and leaves
t8 when it has gained one. D is interpolated with 1/D linear in vctrl between the measured
points and is held at the window's rails, since vctrl never leaves 0.20-0.50 V. The
model follows rising edges only.

**PFD.** Reference edges reach the PFD only when the gate lets them into the line. While
`en` is low both flops are held clear. The start flop takes the first t0 edge after `en`
rises, so that edge only arms the PFD. After that a t0 edge sets up and a t8 edge sets
dn (the other way round when the measured sense is -1), and both clear one overlap after
the second. Slip latches when a pulse outlasts the threshold.

**Charge pump.** While up (dn) is high, vctrl ramps at Iup/C (-Idn/C). The pump mirrors
the starving current, so its current scales as Icp(v) = Icp(v_lock) D(v_lock) / D(v).
Each pulse pair also adds the measured charge beyond Iup w_up - Idn w_dn (switching
charge), so the loop settles at the measured static offset.

**Presets and one-shot.** While `vc_en` is high vctrl moves exponentially to the preset
with the measured tau. A probe releases the next reference edge into the empty line and
latches, at the reference edge after, whether t8 has risen: early means D < T, without
wrap. An edge still in the line from an earlier probe would also read as early, as it
would in the circuit.

**Detector.** D <= 0.5 T reads stuck, D >= 1.5 T harmonic, anything between true lock.

**Sequencer.** The logic runs at ref/4 and changes its outputs half a reference period
after a reference edge, in the reference's low phase. Its steps, in logic cycles:

| step | action | wait |
|---|---|---|
| reset | PFD off, gate closed | |
| band search | preset the fast quarter point; binary search over codes 0-15 for the slowest band still early | 64 after the preset; per probe 1 (band), 1 (probe), 2 (line empties) |
| late check | preset the slow quarter point and probe that band; while it is still early, step one band slower | 64 after the preset |
| lock | preset the fast quarter point, so the line is empty; release the gate, `vc_en` low, `en` high. In each logic cycle clear slip and count a quiet cycle when there was no slip, at least one pulse pair, and every pair within 20 ps | 64 after the preset |
| lock test | after 64 quiet cycles, read the detector: true lock ends the start-up, harmonic steps to a faster band, stuck to a slower band, then lock again | |
| rail | 64 logic cycles in a row with every pair wide and up first (dn first) steps to a faster (slower) band | |
| timeout | after 512 logic cycles, step as the detector says, else by the sign of the last error | |
| hold | 64 logic cycles after lock; slip or a false-lock code restarts the search | |

A search allows 16 lock attempts and the model allows two searches.

**Outcome.** A start's outcome is where the line ends: true when D is within 5 % of T,
harmonic when D >= 1.5 T, stuck anywhere else, a rail among them. Whether lock was
declared is kept apart. `acquire()` runs the PFD, pump and line alone from an empty line,
without the sequencer.

## Calibration

The eight half-periods at the PI outputs are S_k = T/8 + p_k+1 - p_k, with p_k the tap's
error plus LSB times its code, and the output period error is S_2m + S_2m+1 - T/4.
`bridge()` builds tap errors of a locked line from its stages' errors: a Brownian bridge
plus the lock-error ramp.

One decision is made per logic cycle, with k rotating 0..7:

    s_k = sign(S_k - T_rep + n),    d_k += mu (s_k - s_k-1),    r += mu s_k

where n is the decision noise and r the replica code, which sets T_rep. The accumulators
carry three fractional bits and the PI takes their integer part. A decision sees the codes
of `latency` decisions before (two by default, fewer than eight, so each update lands
before its edge is measured again).

| gear | mu (LSB) | rotations |
|---|---|---|
| 1 | 2 | 64 |
| 2 | 1 | 32 |
| 3 | 1/2 | 32 |
| 4 | 1/4 | 64, then 16 more that are averaged |

The frozen code is the rounded mean of the accumulators at the end of the last 16
rotations. A code held at 0 or 255 for 16 rotations raises `trim_range` and the codes
then hold. Calibration takes (208 x 8 + 2) logic cycles, 6.66 us at 1 GHz.

**Comb response.** Per edge n (tap k = n mod 8) the update uses e_n = x_n+1 - 2 x_n + x_n-1,
and each code moves once a rotation. Linearised, the residual error is x = d / (1 + beta(z))
with

    beta(z) = K z^-L (1 - z^-1)^2 / (1 - z^-8),    K = -mu',    L = 7

where mu' is the linear step, mu LSB sqrt(2/pi) / sigma for sign decisions with Gaussian
noise sigma (`sign_gain`). K is negative because the second difference is negative at low
frequency. L is a rotation less the look-ahead to edge k+1, for any latency from one to
six decisions. G = 1/(1 + beta) is zero at m/8 cycles per edge (m = 1..7), the reference
harmonics, and one at zero frequency, the codes' common mode, which no update moves.
`comb_poles` gives the closed-loop poles without that common-mode root. The linear loop
is stable for mu' below about 0.5. At 0.3 ps of noise and a 0.24 ps LSB the four gears
give mu' of 1.3, 0.65, 0.33 and 0.16. In the first two the signs saturate and the codes
move in a bounded limit cycle; the last two gears are inside the linear range, and the
frozen mean removes what is left of the cycle.

## Bench `model`

The bench runs the decks above at the corner, builds the model, runs a cold start from
every band code at each window rail at 1 GHz, and checks that the calibration schedule
trims a tap pattern near the end of the trim range.

| figure | meaning |
|---|---|
| `false_locks` | starts whose line does not end at D = T (model) |
| `sweep_starts` | starts run: 16 band codes from each rail |
| `cold_start_us` | the latest declared lock over the starts plus calibration (model). It is not printed when any start declares no lock or the calibration does not trim, so the row fails. |
| `unlocked_starts` | starts that declared no lock (model) |
| `beta`, `bw_mhz` | sampled loop at the lock point, from the measured K_DL, dQ/de and C (`bw_mhz` is left out when beta is not between 0 and 1) |
| `line_ratio` | the whole line's delay over eight stages' at the lock point |
| `lock_offset_ps`, `overlap_ps` | static offset (charge per pair over Icp up) and up/dn overlap at zero error (schematic) |
| `cal_err_ps` | period error after the calibration case (model) |
| `sim_time_ns`, `cpu_s` | simulated time of all decks; CPU seconds of the bench and its ngspice runs |

Run it at one corner with

    signoff sim signoff/tomtapline.toml model --corner tt --out build/model-tt

A hand run, `python3 benches/model.py --corner tt`, builds its own header and netlist
and needs `$PDK_ROOT`. With `--sweep` it also runs the start-up sweep from 0.70 to
1.20 GHz in 10 MHz steps (`doc/r3-sweep.md`).

## Assumptions

These parts of the model are set, not measured by bench `model`:

- the sequencer's counts and timing above, and the 20 ps lock window;
- the detector's thresholds at 0.5 T and 1.5 T. The transistor detector has its own
  decode, which bench `falselock` checks;
- the one-shot latches exactly sign(D - T), with no setup time;
- the calibration case: PI LSB T/4096, decision noise 0.3 ps rms, two decisions of
  latency, a replica 5 ps off, and taps in one period of a sine of 100 LSB peak. The
  case checks that the schedule trims within its time. The corner's tap mismatch is
  the job of bench `trim`;
- vctrl stays inside the 0.20-0.50 V window, and the pump's current follows the line's
  rate;
- the start-up model's pump moves vctrl by the DC currents over each pulse. Near lock the
  transistor PFD and pump give dQ/de, 1.3 to 1.4 times the DC current, so the model's
  last approach to lock is slower than the circuit's; `beta` and `bw_mhz` use dQ/de.

## Results

Bench `model` in the sign-off run that `.ci/run` made on a clean clone of commit 9683105
(2026-12-21). The block figures are from the schematic, the rest from the model. Rerun
the bench after any change to a block.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| `false_locks` | 0 | 0 | 0 | at most 0 |
| `sweep_starts` | 32 | 32 | 32 | at least 32 |
| `cold_start_us` | 7.769 | 7.785 | 7.773 | at most 40 |
| lock band, vctrl at 1 GHz (stage curves) | 5, 0.410 V | 1, 0.360 V | 11, 0.425 V | |
| `beta` (`bw_mhz`) | 0.138 (23.7) | 0.102 (17.1) | 0.164 (28.4) | |
| `line_ratio` | 1.019 | 1.016 | 1.015 | |
| `lock_offset_ps` | -0.53 | 2.94 | 1.79 | |
| `overlap_ps` | 21.1 | 31.9 | 14.5 | |
| `cpu_s` | 182 | 202 | 162 | 180 |

The run shared its machine with the other benches of the sign-off, so its CPU figures
are higher than a quiet run's. The model's beta now comes from dQ/de, the charge per cycle
against phase error (`doc/notes/model-beta.md`); in the same run bench loop's
`beta_ratio` read 1.05 (tt) and 1.03 (ss).

Open: this bench's PFD deck drives t0 and t8 straight from the bench's sources, where the
whole deck gives both a line stage's edge; its static offset (-0.53 to 2.94 ps) differs
from bench offset's (-1.83 to +0.82 ps in the same run), and the model's start-up and
false-lock figures take its charge offset. The start-up model still uses the pump's DC
currents, so its last approach to lock is 1.3 to 1.4 times slower than the circuit's.

Planted fault `tests/faults/pfd_clocks_swapped.patch` (the UP flop clocked from the fb
squarer, the DN flop from the ref squarer) was caught in the same run. In the run of
commit 61ff33f, on a copy of that tree at tt, ss and ff, the PFD deck read sense -1, beta
turned negative, and all 32 starts ended stuck at the fast rail, so `false_locks` = 32
failed its row at every corner.
