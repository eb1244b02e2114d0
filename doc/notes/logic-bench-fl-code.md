# Logic bench: every lock refused after the detector changed

**Failure.** Every case of bench `logic` ended without lock: each attempt that had
settled at D = T was refused as a short line and the band search ran again.

**Cause.** The bench fed a fixed code for each detector state (1100 for true lock).
`fl_detect` and `rtl/fl_decode.sv` had been reworked in the meantime, and the new decode
reads 1100 as a line with no edge (true lock is now 0111).

**Fix.** The bench builds the code from the detector's own sampling law in the header of
`spice/fl_detect.sp` (latches set and reset by rising tap edges and the two fixed delays
dA and dG, at tt), so the codes follow the detector and the RTL decodes them.
