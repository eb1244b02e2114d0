# Logic slips: what the logic bench catches

`make slips` plants designer slips in the control logic, one at a time, and runs bench
`logic` on each. Each slip is a patch in `tests/cases/slips/`, applied to a fresh copy
of `rtl/`; the bench then runs on that copy (`LOGIC_RTL`) with its own cases, limits and
pending list, as CI would. A slip counts as caught when the bench reports a failure
(`logic.failures` of 1 or more) or stops. The two cases listed under the pending key
`logic-lock-at-rail` (`past_reach`, `slow_rail_lock`) never count as catching one; they
fail with every slip but 13 and 17, where the forced band is left for another reason.
The target is outside CI; its lines go to `build/slips/summary.txt`.

The six slips of the review of the corners, the model and the logic (G7) come first; the
rest are slips of this logic's own kind.

## Run

`make slips` on the working tree of commit e9225b2 (RTL around the model, tt block
figures of the logic bench; the replica's coarse step is in), 32 slips one after
another: 1,012 CPU-s in all, on a machine shared with simulations of other work. Each
bench run took 21.6 to 40.9 CPU-s by its own count, inside the bench's one CPU-minute;
the bench without a slip took 30.9 (`signoff sim signoff/tomtapline.toml logic` on the
same tree). Slips 27 and 29 were written again on that tree's `rtl/lms.sv` (the same
slips; their lines had moved), and slip 32 is new with the coarse step.

**31 of 32 caught.** Not caught: slip 15 (a rail after 4 reads). The run on commit
6fa34fe before it, with slips 1 to 31, caught the same 30.

| # | slip | caught by |
|---|---|---|
| 01 | retry direction swapped: after a failed attempt the search runs on the other side | `harmonic_mid`, `stuck_mid`, `fast_rail`: the search probes bands on the wrong side of the failed one |
| 02 | rail detection removed | all four rail cases: each attempt lasts 513 cycles, over the 128-cycle bound |
| 03 | lock timeout removed | `timeout`: the attempt with a chattering slip never ends |
| 04 | late check at the slow quarter dropped | `late_check`: lock in band 4 where the check gives band 5 |
| 05 | loss of lock during calibration ignored | `cal_loss`: `cal_en` and `locked` stay high after the reference stops |
| 06 | lock after 8 quiet cycles instead of 64 | 17 cases: every lock comes after fewer than 64 quiet cycles |
| 07 | two-sample agreement on the detector code removed | `code_glitch`: the lock drops 20 cycles into single-sample glitches |
| 08 | code 1000 decoded as a long line | `stuck_mid`: the search after a short code probes faster bands |
| 09 | the first detector's true code 0111 left in the decode | 19 cases: no lock |
| 10 | in lock, the code not watched | `step_code_only`, `code_glitch`: no loss of lock |
| 11 | in lock, slip not watched | `step_slip_only`: no loss of lock |
| 12 | 64 quiet cycles declare lock whatever the code | `harmonic_lock`: lock declared near 2T, then lost |
| 13 | a slip read does not clear the slip flag | `timeout`: the held flag rails the attempt after 71 cycles |
| 14 | reads right after a slip clear not skipped | all four rail cases: every read clears the flag, so reads alternate between slip and none, 16 in a row never come and only the timeout ends the attempt (513 cycles) |
| 15 | a rail after 4 slip reads instead of 16 | **not caught** |
| 16 | the attempt 8 cycles after the fast-quarter preset instead of 64 | 17 cases: attempts begin 9.4 to 29.6 mV short of the fast quarter |
| 17 | band override ignored | the five retry cases and `timeout`: no first attempt in the forced band |
| 18 | losses of lock not counted | `reference_stop`, both step cases, `cal_loss` |
| 19 | fast and slow quarter presets swapped on vc_sel | 17 cases |
| 20 | bisection keeps the wrong half | 12 cases: wrong band |
| 21 | the check walks on when the band is late | 19 cases |
| 22 | replica code moves against the signs | the cold starts, `cal_loss`, `reset_in_calibration`, `trim_beyond_range`, `lms_matches_model` |
| 23 | the LMS step stays at 2 LSB | `cold_0.70GHz` (1.096 ps after trim), `cold_1.00GHz` (1.014 ps), `lms_matches_model` |
| 24 | frozen codes from the last rotation, not the mean of 16 | `lms_matches_model`: three codes one LSB off the model |
| 25 | frozen mean rounded half up | `lms_matches_model`: tap 2 at 119 where the model gives 118 |
| 26 | k rotates 0 to 6 | 8 calibration cases |
| 27 | no flag for a code or r at a rail | `trim_beyond_range`, `replica_beyond_range` |
| 28 | BBPD flag through one synchroniser flop, the LMS waiting two cycles | 6 calibration cases, and `inputs_synchronised` |
| 29 | codes through a mux of next-state values, not from flops | `outputs_from_flops` |
| 30 | early, slip and the detector code through one synchroniser flop | `inputs_synchronised`: each reaches logic after one flop |
| 31 | reset released straight from rst_n | `reset_synchronised`: 670 flop bits reset from rst_n |
| 32 | r at a rail never moves the replica's coarse step | `replica_beyond_range`: no flag in 1,800 cycles, r 0 with rc still 2; `replica_inside_range`: r 0 rc 2, 5.327 ps of period error after trim |

## Not caught, and why

**15, a rail after 4 reads.** No start in the model slips for more than two reads in a
row. A band forced 346 ps early (band 6 at 0.7 GHz) slips for 7 reference cycles, under
two logic cycles, before the loop pulls it inside the slip threshold; a start from a
search slips not at all (68 quiet cycles from the enable in every cold start). So 4 reads
tell a rail from an acquisition as well as 16 do in the model. The 16 reads are margin
for a slower pull-in than the model's (its charge pump has no slew limit but Icp); a case
that catches the slip needs a start that slips for 4 to 15 reads and then locks, which
the model's loop does not give.

Two earlier runs, made while the bench was being built, missed more, and each miss was
met by a check added after it. The first missed slip 12 (lock whatever the code), slip 16
(the short preset) and slip 31 (the reset release): the retry cases now ask that the
first attempt end without a declared lock or a counted loss, every lock check asks that
each attempt begin with vctrl within 2 mV of the fast quarter, and the structural case
`reset_synchronised` asks that rst_n reset only the two synchroniser flops. The second
missed slip 30 (one synchroniser flop on the inputs): an RTL simulation has no
metastability, so one flop behaves as two less a cycle of latency, and no lock or search
figure notices it; the structural case `inputs_synchronised` (every bit of `early`,
`slip`, `fl_q` and `bbpd_q` feeds only the first synchroniser flop, and that flop only
the second) now holds it.
