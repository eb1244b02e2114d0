# Control logic and registers

The control logic, `tomtapline_ctrl` in `rtl/`, starts the DLL, watches its lock and
calibrates the eight phase interpolators. It runs on `clk_div4`, the reference divided by
four, so one logic cycle is four reference periods. `rst_n` resets it at once; the release
passes through two flops on `clk_div4`, so the logic leaves reset on the second clock
edge after `rst_n` rises.

## Operation

After reset the logic starts by itself. It presets `vctrl` to the fast quarter point,
then searches the bands with single edges through the empty line (`arm` to `oneshot`). It
keeps the slowest band still early at the fast quarter point and checks it late at the
slow quarter point. It then presets the fast quarter point once more with the line empty,
opens the line (`run`) and enables the PFD.

The lock is declared after 64 logic cycles without `slip` and with a true-lock code from
`fl_detect`. A rail (`slip` at 16 reads in a row, which come one every four cycles
while it slips), a timeout of 512 cycles without
lock, or a false-lock code after 64 quiet cycles ends the attempt. The logic then searches
again on the side the code gives: faster bands for a line that is too slow, slower bands
for a line that is too fast, and all bands when the code reads true lock.

In lock, the calibration runs with `cal_en` high. It makes one decision each logic
cycle on edge `k`, which rotates 0 to 7. The BBPD flag passes a two-flop synchroniser,
so a decision reaches its code two logic cycles after it was made (latency 2 in
`model/lms.py`). The step is 2, 1, 1/2 and 1/4 LSB for 64, 32, 32 and 80 rotations, and
the frozen code is the mean of the last 16 rotations, rounded half to even. Then
`cal_en` falls and the codes hold. The replica code `r` has a coarse step `rc` (0 to 3,
2 at the start; a higher `rc` lengthens the replica as a higher `r` does, by 128 codes of
`r`): when `r` reaches 0 or 255 and `rc` can move that way, `rc` steps once and `r` moves
back by 128, so the replica's delay stays where it was. A code at 0 or 255, or `r` there
with `rc` at the same end, for 16 rotations stops the calibration: `trim_range` rises and
every code holds where it is.

Every output to the analog blocks (`band`, `vc_sel`, `vc_en`, `arm`, `run`, `pfd_en`,
`fl_en`, `cal_en`, `slip_clr`, `k`, `d0` to `d7`, `r`, `rc`) comes straight from a flop, so
none can glitch when the codes freeze or the state changes.

The logic takes a code from `fl_detect` only when two successive samples agree: 0100
reads true lock, 0000 and 1000 a line too short, any other code a line too long.

`slip` or a false-lock code in lock, or during calibration, is a loss of lock. The logic
drops `locked`, counts the loss and starts again from the band search; a calibration cut
short runs again from mid codes after the next lock.

## Bus

The register bus is synchronous to `clk_div4`. A write takes place on the clock edge
where `reg_req` and `reg_we` are high. A read request (`reg_req` high, `reg_we` low)
loads `reg_rdata` on that edge, and `reg_rdata` holds the value until the next read.
Addresses are word addresses; every register is 16 bits wide. Unlisted addresses and
fields read 0.

## Register map

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | read/write | 0x0403 | control |
| 0x1 | STATUS | read only | 0x0000 | state, flags and band |
| 0x2 | COUNT | read only | 0x0000 | loss-of-lock and search counts |
| 0x3 | REPLICA | read/write | 0x8080 | replica code and its override value |
| 0x4 to 0xB | CODE0 to CODE7 | read/write | 0x8080 | PI code k and its override value |

### CTRL (0x0)

| bits | field | reset | meaning |
|---|---|---|---|
| 0 | enable | 1 | 0 holds the logic idle: PFD off, line gated, `vctrl` preset to the fast quarter point |
| 1 | cal_enable | 1 | calibrate after lock |
| 2 | band_override | 0 | skip the first band search and start the lock attempt in band_manual |
| 3 | code_override | 0 | drive the override values of CODE0 to CODE7, REPLICA and rc_manual to the PIs and the replica, one clock after they are written; no calibration runs |
| 7:4 | band_manual | 0 | band for band_override |
| 8 | restart | 0 | write 1 to start again from the beginning; reads 0 |
| 10:9 | rc_manual | 2 | the replica's coarse step driven while code_override is set |

A write with restart set takes the other fields of the same write. With band_override
the first attempt is judged only by `slip` and the false-lock code, because the search
that keeps the lock point inside the middle half of the window was skipped. A line held
at a rail with less error than the `slip` threshold and a true-lock code is then declared
locked.

### STATUS (0x1)

| bits | field | meaning |
|---|---|---|
| 2:0 | state | 0 idle, 1 band search, 2 preset, 3 lock attempt, 4 calibration, 5 locked |
| 3 | locked | lock declared and held (calibration or locked state) |
| 4 | trim_range | a code, or the replica code with its coarse step at the same end, stayed at 0 or 255 for 16 rotations in the last calibration |
| 5 | cal_done | the codes are frozen |
| 11:8 | band | band code on `band` |
| 13:12 | rc | the replica's coarse step on `rc` |

### COUNT (0x2)

| bits | field | meaning |
|---|---|---|
| 7:0 | lost | losses of lock since reset, held at 255 |
| 15:8 | searches | band searches since reset, held at 255 |

### REPLICA (0x3) and CODE0 to CODE7 (0x4 to 0xB)

| bits | field | access | reset | meaning |
|---|---|---|---|---|
| 7:0 | code | read only | 128 | code on `r` (REPLICA) or on `d0` to `d7` |
| 15:8 | override | read/write | 128 | value driven while code_override is set |

## Outputs at reset

| output | value |
|---|---|
| band | 0 |
| vc_sel, vc_en | 01 (fast quarter), 1 |
| arm, run, pfd_en, fl_en, cal_en | 0 |
| slip_clr | 1 |
| k | 0 |
| d0 to d7, r | 128 |
| rc | 2 |
| trim_range, locked | 0 |
| reg_rdata | 0 |
