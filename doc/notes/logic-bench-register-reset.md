# Logic bench: control writes lost after reset

**Failure.** The harmonic, rail and reference cases of bench `logic` ran a plain band
search although each had written a band override or calibration off into CTRL.

**Cause.** The bench wrote CTRL on the first clock after `rst_n` rose. The reset
synchroniser in `tomtapline_ctrl` still held the logic in reset on that edge, so the
register block ignored the write.

**Fix.** The bench waits three clocks after releasing `rst_n` before it touches the bus.
`doc/registers.md` states when the logic leaves reset.
