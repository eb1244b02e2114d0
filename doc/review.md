# Review table

Where each finding of the design review of the plan stands, and the cases of the second
review of the plan. "Met" means the named run was made in full and its figure holds; the
figures come from the schematic (ASAP7, stated wire loads) unless a row says otherwise.
The runs are those of `signoff run signoff/tomtapline.toml` (CI) and `signoff sim
signoff/tomtapline.toml BENCH --corner tt` while working.

## Design review of the plan, findings R1-R9

| finding | what shows it | state |
|---|---|---|
| R1 replica longer than T/8, one-sided trim | bench `cal`: replica code sweep, the BBPD's 50 % point (`rep50_pct`), rows `cal_rep50_low`, `cal_rep50_high` | missed, not measured: the replica, as planned, swallows clk_out's 125 ps pulses, so the bench stops before the sweep (doc/notes/cal-replica-pulse-swallow.md). On 1 GHz pulses from a bench source the replica's ck - d runs 79.3 to 160.0 ps over codes 0 to 255 about a 120.6 ps stage (block deck `replica_tb`, tt, schematic): two-sided, as R1 asks; pending until the replica gets its edge select |
| R2 BBPD measures even half-periods only | bench `cal`: each of the eight k, d_k+1 stepped by +-4 LSB, decision flips with the right sign (`flips_right`), row `cal_flips` | missed, not measured: as R1. The BBPD has the two flops (rising edges into one, falling into the other); their offsets are +4.0 ps (even) and +6.5 ps (odd) at tt (block deck `bbpd_tb`, schematic) |
| R3 band search wraps, strands lock points, mis-pairs the PFD | model cold start at every corner over 0.70-1.20 GHz from every band and both rails; logic cases past a band's reach and with the reference stopped | not built yet (model, logic). Parts in place: the bias presets of the quarter points, the bands bench over the quarter-point span, the PFD's start control (bench `pfd`) |
| R4 6-bit PI lacks resolution and range | bench `pi`: span, largest step and monotonicity over all 256 codes, rows `pi_span`, `pi_step`, `pi_monotonic` | met at tt (`signoff sim ... pi --corner tt`, schematic): span 43.8 ps, largest step 0.498 ps, 0 wrong-way steps over 256 codes in one code-ramp transient. Not yet run: ss and ff in the sign-off rows (hand runs gave span 68.5 ps and step 0.829 ps at ss), the ten mismatch seeds |
| R5 integer sign-sign steps leave a limit cycle | model case with decision noise from `.noise` and the RTL's latency | not built yet (model, logic) |
| R6 trim and spur benches with ideal signs | bench `spur` with a forced 5 ps charge-pump offset | not built yet (benches trim, spur) |
| R7 bandwidth moves with the lock point | bench `loop` at each corner, also with the bands that put vctrl at the two quarter points | partly: bench `loop` prints bw_mhz at each corner for the band its search picks (19.8 MHz at tt, 11.9 MHz at ss, none at ff where the run stops: CI run of f47fd9d); the runs with the bands that put vctrl at the two quarter points are not built yet |
| R8 a linear model can't judge false lock | the model's edge-level start-up sweep; a pytest case with the PFD's start control removed | not built yet (model) |
| R9 the mismatch run and the loop decks overrun CI | every bench prints `sim_time_ns` and `steps`; `.ci/run` prints the time of the whole sign-off run | printed: every bench prints `sim_time_ns` and `steps`; `.ci/run` prints the sign-off run's time. The whole-deck lock run at tt simulated 51.9 ns in 32 minutes, about 36 s per ns with other benches sharing the machine (bench `loop`, CI run of commit f47fd9d); that sign-off run's spec check took 1969 s and its fault 107 s: over the 30 minutes the finding asks, so missed |

## Second review of the plan (cases read from the plan; each run as the shortest simulation that shows it)

| case | what was run | state |
|---|---|---|
| 1 logic at ref/4 can't make the BBPD windows | nothing simulated: the windows need a block that isn't built | not built yet: pending `window-select`; bbpd's header records it; the `cal` bench drives its windows from sources |
| 2 the gated single-edge search stops its own clock | bench block deck `refbuf_tb` (gate high: `ref` runs, `rline` held low) | fixed in part: `refbuf` has a free-running `ref` (to the detector and the divider) and a gated `rline` (the line input); `refbuf_tb` shows `ref` running while `gate` holds `rline` low (tt, ss, ff, schematic). The one-shot that releases one edge and latches t8 is not built yet (pending `start-oneshot`) |
| 3 enabling the PFD on an empty line pairs the wrong edges | bench `pfd`, phase A: line early by 200 ps from an empty line | fixed: a ref-clocked flop in `pfd` samples `en` and feeds the UP and DN flops' D, so the first t0 edge sets no up; bench `pfd` rows `pfd_first_masked` (0 ps) and `pfd_start_pairing` (-203 ps a cycle at tt, -206 ss, -202 ff) hold; the loop bench starts the same way; fault `pfd_start_unmasked` plants the slip (up 863 ps on the first edge, +795 ps net a cycle) |
| 4 range and overlap rows count the whole control window | bench `bands` takes each band's span between the quarter points 0.275 V and 0.425 V | fixed: bench `bands` computes fout_low, fout_high and the overlap over the quarter-point span; met at tt, ss, ff at -40 and 125 C (bands bench runs by the line's designer; least overlap 49.9 % at ss 125 C) |
| 5 lock detection from up/dn samples can't see an early line | bench `pfd`, phases B and C: the latched `slip` flag | fixed in the PFD: `slip` latches an up or dn pulse longer than about 135 ps (tt) until `clr`; bench `pfd` rows `pfd_slip_early`, `pfd_slip_late`, `pfd_slip_quiet` hold at tt, ss, ff. The logic that reads it is not built yet (pending `logic`) |
