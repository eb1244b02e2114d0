# Logic: band, presets and codes left the logic through muxes

**Failure.** The plan wants codes, band and presets to leave the logic from flops, so
that nothing can glitch on the PIs or the band switches when the codes freeze. Bench
`logic`'s structural case (`outputs_from_flops`: Yosys elaborates the RTL, and every
output bit must be a flop's Q) found 78 output bits of `tomtapline_ctrl` that no flop
drove directly: `band` (4), `vc_sel` (2), `d0` to `d7` (64) and `r` (8).

**Cause.** The top chose `band` between the search's band and the sequencer's with a
mux on the sequencer's state, and `vc_sel` from that state and the search's phase. The
codes passed two muxes: the LMS picked the frozen codes or its accumulators on its own
state, and the top picked those or the override values on `code_override`. At the freeze
the first mux switches on the same clock edge as the values it chooses between.

**Fix.** Each output is now a flop loaded with the value it used to show after the same
clock edge: the sequencer holds `band` and `vc_sel`, fed with its own and the search's
next-state values; the LMS holds `d0` to `d7` and `r`, fed with the codes after this
edge (mid at a start, the accumulators while running, the frozen codes once done) or
the override values. No output moved by a cycle: the noiseless calibration case still
matches `model/lms.py` code for code at a latency of 2. Override values now reach the
PIs one clock after their register write.
