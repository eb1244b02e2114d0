# Review table

Where each finding of the design review of the plan stands, and the cases of the second
review of the plan. "Met" means the named run was made in full and its figure holds; the
figures come from the schematic (ASAP7, stated wire loads) unless a row says otherwise.
The runs are those of `signoff run signoff/tomtapline.toml` (CI) and `signoff sim
signoff/tomtapline.toml BENCH --corner tt` while working.

## Design review of the plan, findings R1-R9

| finding | what shows it | state |
|---|---|---|
| R1 replica longer than T/8, one-sided trim | bench `cal`: replica code sweep, the BBPD's 50 % point (`rep50_pct`), rows `cal_rep50_low`, `cal_rep50_high` | STATE_R1 |
| R2 BBPD measures even half-periods only | bench `cal`: each of the eight k, d_k+1 stepped by +-4 LSB, decision flips with the right sign (`flips_right`), row `cal_flips` | STATE_R2 |
| R3 band search wraps, strands lock points, mis-pairs the PFD | model cold start at every corner over 0.70-1.20 GHz from every band and both rails; logic cases past a band's reach and with the reference stopped | not built yet (model, logic). Parts in place: the bias presets of the quarter points, the bands bench over the quarter-point span, the PFD's start control (bench `pfd`) |
| R4 6-bit PI lacks resolution and range | bench `pi`: span, largest step and monotonicity over all 256 codes, rows `pi_span`, `pi_step`, `pi_monotonic` | STATE_R4 |
| R5 integer sign-sign steps leave a limit cycle | model case with decision noise from `.noise` and the RTL's latency | not built yet (model, logic) |
| R6 trim and spur benches with ideal signs | bench `spur` with a forced 5 ps charge-pump offset | not built yet (benches trim, spur) |
| R7 bandwidth moves with the lock point | bench `loop` at each corner, also with the bands that put vctrl at the two quarter points | STATE_R7 |
| R8 a linear model can't judge false lock | the model's edge-level start-up sweep; a pytest case with the PFD's start control removed | not built yet (model) |
| R9 the mismatch run and the loop decks overrun CI | every bench prints `sim_time_ns` and `steps`; `.ci/run` prints the time of the whole sign-off run | STATE_R9 |

## Second review of the plan (cases read from the plan; each run as the shortest simulation that shows it)

| case | what was run | state |
|---|---|---|
| 1 logic at ref/4 can't make the BBPD windows | nothing simulated: the windows need a block that isn't built | not built yet: pending `window-select`; bbpd's header records it; the `cal` bench drives its windows from sources |
| 2 the gated single-edge search stops its own clock | bench block deck `refbuf_tb` (gate high: `ref` runs, `rline` held low) | STATE_C2 |
| 3 enabling the PFD on an empty line pairs the wrong edges | bench `pfd`, phase A: line early by 200 ps from an empty line | STATE_C3 |
| 4 range and overlap rows count the whole control window | bench `bands` takes each band's span between the quarter points 0.275 V and 0.425 V | STATE_C4 |
| 5 lock detection from up/dn samples can't see an early line | bench `pfd`, phases B and C: the latched `slip` flag | STATE_C5 |
