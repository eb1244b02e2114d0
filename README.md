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

RESULTS_TABLE

Every figure above names the run that made it and says whether it comes from the
schematic (transistors with stated wire loads; on ASAP7 no analog block is drawn) or a
model. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Set-up and the two commands

On a fresh machine of this project's kind (ngspice 45 with the OSDI BSIM-CMG model, the
ASAP7 kit in `$PDK_ROOT`, Python 3 with pip):

    make lock     # the main job: the whole loop on transistors at typical, from a preset
                  # error to lock; prints its figures and draws docs/plots/lock_tt.png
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
- `tests/`: pytest; `docs/`: the review table, design notes and plots.
