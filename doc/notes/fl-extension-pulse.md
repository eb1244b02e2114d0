# fl_detect: a harmonic line's pulses died in the extension

**Seen in:** bench falselock at tt (`signoff sim signoff/tomtapline.toml falselock
--corner tt`), case harm_120_20: 1.2 GHz, band 10, vctrl 0.362 V, D = 1.955 T,
2026-12-21 (schematic).

**Symptom:** the code read 1101 where the sampling law gives 0101 (still "line long", so
no miss): L3 was never reset. t8's high pulse was 264 ps wide (the reference's 417 ps,
narrowed by about 19 ps a stage in the line), e1's 203 ps, e2's 80 ps, and e3 and e4
never rose.

**Cause:** the extension took t8 as it came. A harmonic line's stage delay is near T/4,
so its high pulse is little more than one stage wide at t8; a starved stage narrows a
pulse that short much faster than a wide one, and two more stages swallowed it.

**Fix:** the extension is fed a latch set by t8's rising-edge pulse and reset by e2's, so
every extension stage sees a pulse about two stages wide whatever the line's duty; the
latch is held low while `en` is low. Its rising edge comes two gates after t8's own
pulse, which moves e2 and e4 by those two gates (stated in the block's header).

**Also seen:** the line itself narrows a harmonic line's pulses (264 ps left of 417 ps at
t8 here); a line at 2.5 T or more may lose them before t8 (not run).
