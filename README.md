# Tomtapline

Tomtapline is a x4 DLL clock-multiplier IP for the core tiles of a many-core accelerator,
on the ASAP7 predictive FinFET kit at 0.7 V +-5 %, -40 to 125 C (pre-layout). It takes a
0.7 to 1.2 GHz reference and gives a 2.8 to 4.8 GHz core clock (4 GHz from 1 GHz). An
eight-stage current-starved delay line locks to one reference period; its eight taps
(t0 to t7, each a starved stage's edge) pass through one phase interpolator each, and an edge combiner takes rising edges from
the even taps and falling edges from the odd ones. What sets it apart is per-edge
sign-sign LMS calibration: a bang-bang detector with a replica stage compares each output
half-period with T/8 and the LMS moves each tap's interpolator code until the eight
half-periods are equal (after the source design, "Spectral Purification Techniques for
Clock Generation Circuits", chapters 3 and 4, where the LMS drove a DTC of an LC
multiplier).

```
 ref_in -> [refbuf] --+-- rline = t0 -> [dl_stage] x8 -> t8 --> [pfd] up/dn --> [cp] --> vctrl
                      |                  | t1..t8   ^ vbn,vbp           ^ icp            |  (Cloop)
                      |                  |          +-------[bias]<------+----------------+
                      |                  v                    ^ vc_sel, vc_en (presets), band b0..b3
                      |               [pi] x8 (codes d0..d7) -> p0..p7 -> [combiner + clock root] -> clk_out
                      |                                                      |
                      |        cal_en -> [replica: stage + pi(r)] -> ck -> [bbpd] -> q_e, q_o
                      |                  [matched path: buffer + pi(mid)] -> d ->
                      +-- ref --> [fl_detect] (levels from rising tap edges, sampled on ref + 2 stages) -> q0..q3
                      +-- ref --> [refdiv] -> clk_div4 -> logic (ref/4)
```

## Results

Figures of the sign-off run that `.ci/run` made on a clean clone of commit 2f46e91
(2026-12-21), except the rows of benches loop, offset, jitter, pfd and model, which come
from `signoff sim signoff/tomtapline.toml BENCH --corner C` on commit 0862959 with the
settled fit and Cloop 550 fF (2026-12-23; Icp feeds at 35/16), all from the schematic
unless a row says model: transistors with their stated wire loads and the per-fin junction
areas of `spice/README.md` (on ASAP7 no analog block is drawn), ngspice 45 with the kit's
BSIM-CMG models. The ss loop figures come from the same run set. The run of commit 2f46e91 ended
`SIGNOFF OPEN`: every failure is on the pending list, and the three planted faults were
caught. The CI run of commit 52cefdc ended the same way; its tests gave 449 passed and 1
listed miss, and `.ci/run` printed 229.9 CPU-minutes against its 190 (62 minutes on 8
cores; pending `ci-cpu`): benches loop, pi and falselock are each over their shares of
that budget (pending `loop-cpu`, `pi-cpu`, `falselock-cpu`). No clean-clone CI run of the
circuit with Cloop 550 fF has been made. What is not met or not
built yet is listed in `signoff/pending`, which CI prints.

| figure | limit | result | bench, corner |
|---|---|---|---|
| line error at the end of the lock run, largest of the last ten reference cycles | at most 5 ps | 1.74 ps (tt), 2.75 ps (ss), 1.31 ps (ff): met | loop, tt ss ff |
| line error the lock run starts from | at least 100 ps | 144.7 ps (tt), 185.1 ps (ss), 164.9 ps (ff): met | loop, tt ss ff |
| closed-loop bandwidth at small signal: a 5 ps reference period step at lock read at a 2.5 ps largest step; the settled error, what is left of the start and the response's decay fitted over the ten pairs before the step and 40 after it; the closed loop's -3 dB with the first cycle as measured | 12 to 30 MHz | 18.93 MHz (tt), 14.05 MHz (ss), 25.80 MHz (ff), 20.97 MHz (ff, 125 C): met (at 650 fF, ss read 11.71 MHz, `doc/attempts/loop-bw-ss.md`); the ff slow quarter point gave 42.4 MHz from a 20 ps step on an earlier tree (`doc/r7.md`, pending `r7-quarter-bw`) | loop, tt ss ff, and ff at 125 C |
| model against transistors on that step response | at most 20 % of the step | 7.5 % (tt), 4.3 % (ss), 9.0 % (ff): met | loop (model against schematic), tt ss ff |
| model beta over the transistors' fitted beta, both at that step | 0.85 to 1.15 (own row) | 0.999 (tt), 0.981 (ss): met; 0.839 (ff): missed, pending (`doc/attempts/beta-ratio.md`) | loop (model against schematic), tt ss ff |
| bandwidth spread over corners (stretch, gates nothing) | at most 1.5 to 1 | 1.84 to 1 (25.80 MHz at ff over 14.05 MHz at ss): missed, printed and gating nothing; beta follows the starving current's gm/I, which no trim of Icp alone evens out over corners (`doc/attempts/loop-bw-ff.md`) | loop, tt ss ff |
| output frequency from a 1 GHz reference, ten whole reference cycles | 4 GHz | 4.000 GHz at tt, ss and ff | loop, tt ss ff |
| largest output period error at mid codes, no mismatch | at most 2 ps (own row) | not met at tt, ss and ff (own 2 ps row): at a 2.5 ps step, 1.60 (tt), 1.28 (ss), 1.99 ps (ff) with fl_detect held in reset as bench loop runs it; with it enabled as the logic holds it in lock, 1.49 (tt), 2.57 (ss), 1.81 ps (ff) on the circuit of commit 96a3c22 (Cloop 650 fF; bench loop with fl_en high, not run again at 550 fF); no convergence run yet shows 2.5 ps good to 0.1 ps (pending `period_err_mid`, `doc/attempts/period-err-mid.md`) | loop, tt ss ff |
| clk_out edge errors p0..p7 at mid codes, and the duty | reported | +0.65, -1.85, +2.13, -1.11, +1.04, -1.27, +2.00, -1.60 ps; duty 48.8 % (tt) | loop, tt |
| lowest output, slowest band at the slow quarter point | at most 2.8 GHz | 2.31 GHz worst (ff, 125 C): met | bands, tt ss ff at -40 and 125 C |
| highest output, fastest band at the fast quarter point | at least 4.8 GHz | 5.95 GHz worst (ss, 125 C): met | bands, as above |
| least overlap of adjacent bands, quarter-point spans | at least 10 % | 56.5 % (ss, 125 C): met | bands, as above |
| band codes | at least 16 | 16: met | bands, as above |
| false locks over every band code from both control rails at 1 GHz | 0 of at least 32 starts | 0 of 32 at tt, ss, ff: met by the model's sequencer, whose lock test the logic lacks; with the shipped logic, starts at a rail can lock there: not met (pending `logic-lock-at-rail`) | model (model on measured blocks), tt ss ff |
| cold start to a trimmed lock at 1 GHz | at most 40 us | 8.74 us worst (ss): met by the model of the planned blocks; the shipped top cannot cold start to a trimmed lock until they are wired in (pending `top-wiring`) | model (model), tt ss ff |
| static offset of PFD, cp and bias with line-like edges | within +-2 ps (own rows) | -0.67, -1.97, -0.55 ps at tt, ss, ff: met | offset, tt ss ff |
| cp up/dn mismatch over 0.275-0.425 V, bands 0 and 15 | at most 3 % (own row) | 0.51, 1.99, 0.30 %: met | offset, tt ss ff |
| up/dn overlap at zero error | at most 40 ps (own row) | 24.1, 34.0, 19.1 ps: met | offset, tt ss ff |
| PFD start control and slip flag | own rows | met | pfd, tt ss ff |
| PI span, codes 0 to 255, as a share of T at 0.7 and 1.2 GHz | at least 6.6 %, from the line's mismatch run (own row) | 6.92 / 6.01 % (tt), 6.95 / 6.25 % (ss), 6.84 / 6.13 % (ff) at -40 / 125 C: missed at every 125 C end, pending (`doc/attempts/pi-span.md`) | pi, tt ss ff at -40 and 125 C |
| PI largest step between adjacent codes, 0.7 GHz | at most 0.5 ps (own row) | 0.507 / 0.435 ps (tt), 0.498 / 0.448 ps (ss), 0.502 / 0.434 ps (ff) at -40 / 125 C: missed at tt and ff, -40 C, pending (`doc/attempts/pi-step.md`); every thermometer carry now passes one switch (`doc/notes/pi-carry-cold.md`) | pi, as above |
| PI steps the wrong way, over 256 codes | 0 (own row) | 0 at every corner and temperature end: met | pi, as above |
| random jitter, 1 MHz to 2 GHz at 4 GHz (estimate) | at most 4 ps | 2.13, 2.69, 2.00 ps at tt, ss, ff: met | jitter (schematic sensitivities and `.noise`, estimate), tt ss ff |
| calibration detector (replica 50 % point, per-edge flips) | own rows | not measured: the bench runs its netlist and stops at its pulse check, because the replica swallows the 125 ps output pulses (1 ck and 2 d edges for 6 clk_out edges) | cal, tt: pending |
| logic bench: failed checks, cases, trim-range flag, unknown outputs after reset | 0, at least 8, at least 1, 0 | 0, 25, 1, 0 with two listed misses (`logic-lock-at-rail`): met | logic (RTL around the model) |
| forced false states flagged by the transistor detector, decoded by the RTL | 0 missed, at least 4 cases, 0 false alarms | 0 of 9 (tt), 8 (ss) and 8 (ff) missed, 0 of 4 alarms at each: met; 658 to 777 CPU-s a corner against 120, pending (`doc/attempts/falselock-cpu.md`) | falselock (schematic), tt ss ff |
| period error after trim, reference spur, power, flow | the specification's | not built yet | pending |

Outside CI: the start-up sweep over 0.70-1.20 GHz in 10 MHz steps, each start's first
lock attempt in its own band from either rail, found no false lock in 1,632 starts a
corner at tt, ss and ff (`make r3-sweep` on commit 737808b, model on measured blocks;
`doc/r3-sweep.md`): met by the model's sequencer, whose lock test the logic lacks; with
the shipped logic, starts at a rail can lock there: not met (pending
`logic-lock-at-rail`); 32 slips planted one at a time in copies of the logic were run
through bench logic and 31 caught (`make slips`, `doc/logic-slips.md`); bandwidth and lock error at both quarter points are in `doc/r7.md` (`make r7`,
schematic, from a 20 ps step, before the PI's carry rework, t0's line stage and the loop
gain of Cloop 550 fF); each block's shortest bench
at the crossings of the specification's ranges is in `doc/crossings.md` (`make
crossings`, schematic, which names the benches and blocks not run there). How the model's
loop gain is measured, and why it read low before, is in `doc/notes/model-beta.md`; the
period error at mid codes and its three attempts in `doc/attempts/period-err-mid.md`.
The time-step collapse of the whole deck at 8-10 ps is shown at its cause, the kit's
BSIM-CMG without Newton limiting, in `doc/notes/device-limiting.md`, with a patch that
adds limiting (`make limited-model`; no bench loads it). The calibration path's blocks
`oneshot`, `edgesel`, `replica` (on ea and eb, with a coarse step) and the single-flop
`bbpd` each have a block deck run at tt, ss and ff (`python3 benches/blocks/run.py NAME
CORNER`, schematic; figures in each block's header and `doc/replica-mismatch.md`), and
are not yet wired into the top, which still holds `replica_clk` and `bbpd_win`
(pending `top-wiring`, `window-select`, `replica-reach`). The design review and where
each finding stands are in `doc/design_review.rst`.

![lock at typical](doc/plots/lock_tt.png)
![tuning curves at typical, -40 C](doc/plots/tuning_tt_m40c.png)
![phase noise by source at typical](doc/plots/phase_noise_tt.png)

Plots: the lock run of bench loop at tt with its 5 ps period step (`signoff sim` on the
circuit of commit 0862959 with the settled fit and Cloop 550 fF, schematic); from the sign-off run of commit 9683105, the tuning curves of bench
bands at tt, -40 C (schematic), and the jitter estimate's sources at tt (bench jitter,
schematic sensitivities and `.noise`, before the present loop gain).

## Set-up and the two commands

The two commands use these tools, which a machine of this project's kind provides:

| tool | used for |
|---|---|
| `signoff` | the sign-off command: runs each bench at the corners and holds its figures to the limits |
| ngspice 45 with OSDI | every analog bench; the kit's BSIM-CMG model (`$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`) |
| the ASAP7 kit in `$PDK_ROOT` | device models and the kit's standard cells |
| OpenVAF and `patch` | the limited build of BSIM-CMG that a test compiles (`make limited-model`) |
| Verilator and Icarus Verilog | the logic bench (cocotb on Verilator), the logic's reset test and bench falselock's decoder (Icarus, through ngspice's d_cosim) |
| Python 3 with pip, make | the bench scripts, the model and the tests; the packages in `requirements.txt` |

    make lock     # the main job: the whole loop on transistors at typical, from a preset
                  # error to lock, then a reference period step; prints the bench's
                  # progress as it runs, then its figures, and draws doc/plots/lock_tt.png
    make test     # the tests (pytest)

Both install the Python packages they import first (`requirements.txt`). `make lock`
takes one core for about 90 minutes (5,556 CPU-s in the `signoff sim` run at tt on the
circuit of commit 0862959 with the settled fit and Cloop 550 fF, on a machine shared with four other runs) and writes a few MB to `build/lock`.

The project needs the sign-off command `signoff` on the machine: it runs the benches at
the corners and holds each figure to the specification's limits
(`signoff run signoff/tomtapline.toml`, which CI runs whole). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

- `spice/`: the analog blocks, one hand-written subcircuit a file (conventions and ports
  in `spice/README.md`); `delay_line`, `replica` and `tomtapline` are parent files.
- `benches/`: the sign-off benches (`bands.py`, `offset.py`, `pfd.py`, `pi.py`,
  `model.py`, `loop.py`, `jitter.py`, `cal.py`, `logic.py`, `falselock.py`), the sweeps
  outside CI (`make r3-sweep`, `make r7`, `make crossings`, `make slips`,
  `benches/line_mismatch.py`),
  the hand-run block decks in `benches/blocks/`, and the behavioural stand-ins used to
  close the loop before the transistors (`benches/behavioural/`, `make behavioural`).
- `sizing/`: device-sweep decks and the script that builds the gm/ID and delay tables
  the blocks cite (`make sizing`).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `rtl/`: the control logic in SystemVerilog (register map in `doc/registers.md`); `tb/`:
  its cocotb bench around the model and the Icarus reset test (bench `logic`,
  `benches/logic.py`).
- `model/`: the phase-domain model (NumPy, SciPy): the sampled loop, the edge-level
  start-up, the per-edge LMS and its comb, the noise estimate (`doc/model.md`).
- `devices/`: a patch that adds Newton limiting to the kit's BSIM-CMG, built from
  `$PDK_ROOT` by `make limited-model` (`devices/README.md`; no bench loads it).
- `tests/`: pytest, and the fault patches in `tests/faults/`; `doc/`: the review table
  `design_review.rst`, design notes, recorded attempts, the sweeps' results and plots.
