# sizing/: gm/ID and delay tables

Device tables at the typical corner (tt models, 0.70 V, 25 C) for sizing the blocks in
`spice/`. They come from schematic devices (BSIM-CMG through OSDI in ngspice 45), with no
layout parasitics beyond the stated wire loads.

| file | what |
|---|---|
| `sweep_gmid.sp.in` | template: DC sweep of one device, Vgs 0 to 0.7 V in 10 mV at Vds 0.1 to 0.7 V in 50 mV |
| `sweep_delay.sp.in` | template: driver inverter into a DUT inverter into five loads |
| `sweep_starved.sp.in` | template: driver inverter into a current-starved inverter at one starving bias, three loads |
| `build_tables.py` | fills the templates, runs each deck with `ngspice -b` (one at a time, in `build/sizing/`), checks the logs, writes the tables |
| `tables/gmid_tt.csv` | gm/ID table (generated; do not edit) |
| `tables/delay_tt.csv` | delay table (generated; do not edit) |

Build: `python3 sizing/build_tables.py` (make target `sizing`). It runs 128 decks (96
gm/ID, 16 inverter, 16 starved; a delay deck reruns with a wider pulse until its outputs
settle) and took 82 s on one core on 2026-12-20. It exits non-zero if an ngspice run fails (exit code, an
error in the log, an output file missing) or if any value is missing or not finite.
Each table's first line is a comment naming the script and the decks it came from.

## gmid_tt.csv

One row per device flavour, fin count, length, Vds and Vgs: six flavours (`nmos_rvt`,
`pmos_rvt`, `nmos_lvt`, `pmos_lvt`, `nmos_slvt`, `pmos_slvt`), nfin 1 to 8, l 21 nm and
42 nm, Vds 0.10, 0.35 and 0.70 V, Vgs 0 to 0.70 V every 20 mV (the deck sweeps every
10 mV; the table keeps every other point to stay under 600 KB).

| column | meaning |
|---|---|
| flavour | model name, as instantiated (`Nx d g s b nmos_lvt nfin=2 l=42n`) |
| nfin | fins |
| l_nm | drawn gate length, nm (21 = minimum, 42 = twice minimum) |
| vds | drain-source voltage magnitude, V (PMOS: source and body at vdd, drain at vdd - vds) |
| vgs | gate-source voltage magnitude, V |
| id_ua | drain current magnitude, uA (the OSDI output `ids`) |
| gm_us | transconductance dId/dVgs, uS (`gm`) |
| gds_us | output conductance dId/dVds, uS (`gds`) |
| gm_id | gm / Id, 1/V |
| cgg_af | total gate capacitance dQg/dVg, aF, at that bias (`cgg`: the intrinsic part plus the gate overlap and fringe `cgsext + cgdext`); drain and source held, so it has no Miller multiplication: for switching loads use the delay table |

All values are read from the BSIM-CMG OSDI operating-point outputs (`@ndut[ids]`,
`@ndut[gm]`, `@ndut[gds]`, `@ndut[cgg]`) saved along the `.dc` sweep; none is a finite
difference. Magnitudes are given for both polarities. The body is tied to the source.

In these models every quantity scales exactly with nfin (the table shows it: the nfin=2
row is twice the nfin=1 row), so per-fin figures are the nfin=1 rows.

How to cite a row: name the file and the row's key, e.g.
"gmid_tt.csv: nmos_lvt nfin=2 l=42n vds=0.35 vgs=0.34 (gm/id 15.6)". To size from a
gm/ID target, cite the target and the two rows that bracket it, e.g. "gmid_tt.csv:
nmos_lvt nfin=2 l=42n vds=0.35 at gm/id=15 (between vgs=0.34 and 0.36)".

## delay_tt.csv

| column | meaning |
|---|---|
| kind | `inv`: plain inverter; `starved`: current-starved inverter |
| flavour | `rvt` or `lvt`: nmos_X and pmos_X of that flavour for every device in the row |
| nfin_n, nfin_p | fins of the NMOS and PMOS; `inv`: the DUT inverter (n = p, 1 to 4); `starved`: every device of the stage (switching pair and starving pair all nfin=2) |
| l_nm | length of the DUT devices, nm (`starved`: 42 for all four) |
| load_ff | capacitor on the DUT output, fF (`{C*cap_scale}`); nothing else is added on that net, so include the wire in it |
| vbn | `starved`: NMOS starving gate voltage, V (0.35 to 0.70 V in 50 mV; vbp = vdd - vbn); `inv`: empty |
| tpd_rise_ps | DUT output rising (input falling), 50 % to 50 % from the DUT input to the DUT output, ps |
| tpd_fall_ps | DUT output falling (input rising), ps |
| idd_ua | the DUT's average supply current with its input toggling at 1 GHz, uA (one full period, 2.05 to 3.05 ns, of a separate copy of the chain) |

Bench, both kinds: an ideal source with 15 ps edges, 200 ohm, a driver inverter, the
driver's output net with 0.15 fF wire, then the DUT. The `inv` driver is the same size
as the DUT (so its input edge is the one a chain of equal inverters sees); the `starved`
driver is a plain inverter of the same flavour, nfin=2 l=42n. The starved stage is
vdd - PMOS starving (gate vbp) - PMOS switch - out - NMOS switch - NMOS starving (gate
vbn) - vss, with 0.15 fF on each inner net.

Delays come from a slow copy of each chain driven by one input pulse. The script widens
that pulse (1, 2, 4 ... 32 ns, at most six tries) until every output has settled within
2 % of vdd of its rail before the next edge, so each delay starts from a settled state.
The starved stage's input edge is the sharp edge of a plain inverter: inside the delay
line a starved stage is driven by a slow starved edge, so expect it to be slower than
these rows.

Where a delay is more than about 150 ps the output no longer settles within the 500 ps
half period of the 1 GHz toggle (for example `inv rvt nfin=1 l=42n` at 20 fF, every
`starved rvt` row at 20 fF, and `starved` rows at vbn 0.45 V and below), and idd_ua is
then less than load_ff x vdd x 1 GHz plus crossing current: read it as the current drawn
at a 1 GHz input, not as a full-swing figure.

Time step: 2 ps at most (5 ps once the pulse is over 2 ns), trapezoidal. On the fastest
deck (inv lvt nfin=4 l=21n) a 0.5 ps step moved the delays by 0.1 ps at most.

How to cite a row: "delay_tt.csv: inv rvt nfin_n=2 nfin_p=2 l=21n load 1 fF" or
"delay_tt.csv: starved lvt nfin 2 l=42n load 10 fF vbn=0.55".

## Limits

Typical corner only; no mismatch; schematic devices with the stated wire loads and no
junction-area or layout parasitics beyond what the model cards carry.
