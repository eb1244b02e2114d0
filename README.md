# Tomtapline

Tomtapline is a x4 DLL clock-multiplier IP for the core tiles of a many-core accelerator,
on the ASAP7 predictive FinFET kit at 0.7 V +-5 %, -40 to 125 C (pre-layout). It takes a
0.7 to 1.2 GHz reference and gives a 2.8 to 4.8 GHz core clock (4 GHz from 1 GHz). An
eight-stage current-starved delay line locks to one reference period; its eight taps
pass through one phase interpolator each, and an edge combiner takes rising edges from
the even taps and falling edges from the odd ones. What sets it apart is per-edge
sign-sign LMS calibration: a bang-bang detector with a replica stage compares each output
half-period with T/8 and the LMS moves each tap's interpolator code until the eight
half-periods are equal (after the source design, "Spectral Purification Techniques for
Clock Generation Circuits", chapters 3 and 4, where the LMS drove a DTC of an LC
multiplier).

```
 ref_in -> [refbuf] --+-- rline = t0 -> [dl_stage] x8 -> t8 --> [pfd] up/dn --> [cp] --> vctrl
                      |                  | t0..t7   ^ vbn,vbp           ^ icp            |  (Cloop)
                      |                  |          +-------[bias]<------+----------------+
                      |                  v                    ^ vc_sel, vc_en (presets), band b0..b3
                      |               [pi] x8 (codes d0..d7) -> p0..p7 -> [combiner + clock root] -> clk_out
                      |                                                      |
                      |        cal_en -> [replica: stage + pi(r)] -> ck -> [bbpd] -> q_e, q_o
                      |                  [matched path: buffer + pi(mid)] -> d ->
                      +-- ref --> [fl_detect] (taps sampled on ref) -> q0..q3
                      +-- ref --> [refdiv] -> clk_div4 -> logic (ref/4; not built yet)
```

## Results

Figures of the sign-off run that `.ci/run` made on a clean clone of commit f47fd9d
(2026-12-20), all from the schematic: transistors with their stated wire loads and
junction areas (on ASAP7 no analog block is drawn), ngspice 45 with the kit's BSIM-CMG
models. The same run on commit c65a89e ended `SIGNOFF OPEN` (every failure on the pending
list) in 2201 s, with the same figures. The first loop on transistors is the milestone; the rest of the specification
is on the pending list.

| figure | limit | result | bench, corner |
|---|---|---|---|
| line error at the end of the lock run, largest of the last ten reference cycles | at most 5 ps | 3.38 ps: met | loop, tt |
| line error the lock run starts from (preset band, vctrl at the fast rail) | at least 100 ps | 142.9 ps: met | loop, tt |
| closed-loop bandwidth, from the settling | 12 to 30 MHz | 19.8 MHz: met | loop, tt |
| output frequency from a 1 GHz reference | 4 GHz | 3.9998 GHz | loop, tt |
| largest output period error before trim (PIs at mid code, no calibration yet) | reported | 6.09 ps | loop, tt |
| lowest output, slowest band at the slow quarter point | at most 2.8 GHz | 2.50 GHz worst (ff, 125 C): met | bands, tt ss ff at -40 and 125 C |
| highest output, fastest band at the fast quarter point | at least 4.8 GHz | 5.40 GHz worst (ss, -40 C): met | bands, as above |
| least overlap of adjacent bands, quarter-point spans | at least 10 % | 49.9 % (ss, 125 C): met | bands, as above |
| band codes | at least 16 | 16: met | bands, as above |
| PI span, codes 0 to 255 | at least 34 ps (own row) | 43.8 ps: met | pi, tt |
| PI largest step between adjacent codes | at most 0.5 ps (own row) | 0.498 ps: met | pi, tt |
| PI steps the wrong way, over 256 codes | 0 (own row) | 0: met | pi, tt |
| PFD: first edge into an empty line masked; dn wins from a line 200 ps early | up at most 10 ps; net at most -100 ps (own rows) | 0 ps; -201.7 to -206.0 ps: met | pfd, tt ss ff |
| PFD slip flag: set by 200 ps dn and 150 ps up pulses, quiet in lock | (own rows) | met | pfd, tt ss ff |
| lock at ss and ff | at most 5 ps | ss 18.6 ps (starts 81 ps off, 11.9 MHz); ff: the run stops on a collapsed time step | loop, ss ff: pending |
| calibration detector (replica 50 % point, per-edge flips) | own rows | not measured: the replica swallows the 125 ps output pulses | cal, tt: pending |
| random jitter, reference spur, period error after trim, power, cold start, false lock, logic, flow, model agreement | the specification's | not built yet | pending |

Block figures measured on their own decks (hand runs of `benches/blocks/`, tt,
schematic): refbuf 28 ps and 5 uW; combiner 64 ps tap to output, the eight taps within
0.34 ps, 86 uW with its clock root at 4 GHz; pfd up/dn overlap 73 ps at zero phase error,
no dead zone, 32 uW; cp 56 uW at 20 uA with up/dn mismatch of -7.8 % at 0.35 V; pi 61 uW;
bias 0.33 to 0.39 mW; the line 6 uW a stage at 1 GHz. They are figures of those decks,
not the power row, whose bench is not built yet.

![lock at typical](doc/plots/lock_tt.png)
![tuning curves at typical, -40 C](doc/plots/tuning_tt_m40c.png)

Plots: the lock run of bench loop at tt and the tuning curves of bench bands at tt, -40 C,
both from the sign-off run above (schematic).

Every figure above names the run that made it and says whether it comes from the
schematic (transistors with stated wire loads; on ASAP7 no analog block is drawn) or a
model. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Set-up and the two commands

On a fresh machine of this project's kind (ngspice 45 with the OSDI BSIM-CMG model, the
ASAP7 kit in `$PDK_ROOT`, Python 3 with pip):

    make lock     # the main job: the whole loop on transistors at typical, from a preset
                  # error to lock; prints its figures and draws doc/plots/lock_tt.png
    make test     # the tests (pytest)

Both install the Python packages they import first (`requirements.txt`).

The project needs the sign-off command `signoff` on the machine: it runs the benches at
the corners and holds each figure to the specification's limits
(`signoff run signoff/tomtapline.toml`, which CI runs whole). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

- `spice/`: the analog blocks, one hand-written subcircuit a file (conventions and ports
  in `spice/README.md`); `delay_line`, `replica` and `tomtapline` are parent files.
- `benches/`: the sign-off benches (`bands.py`, `loop.py`, `pi.py`, `cal.py`, `pfd.py`),
  the hand-run block decks in `benches/blocks/`, and the behavioural stand-ins used to
  close the loop before the transistors (`benches/behavioural/`, `make behavioural`).
- `sizing/`: device-sweep decks and the script that builds the gm/ID and delay tables
  the blocks cite (`make sizing`).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: pytest; `doc/`: the review table, design notes and plots.
