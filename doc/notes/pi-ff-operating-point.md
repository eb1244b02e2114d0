# PI block deck: no operating point at ff

**Seen in:** benches/blocks/pi_tb.sp, 2026-12-20, ff (0.735 V, -40 C); tt and ss ran.

**Symptom:** "gmin stepping failed, source stepping failed", "Transient op failed, timestep
too small ... trouble with node vbn", run aborted.

**Cause:** as in doc/notes/comb-ff-op-nan.md (block decks fail at ff: operating point NaN
with floating stack nodes): the PI's decode gates have series nodes between two off
devices at some codes (the NOR3's pull-up stack at code 0 with c7 high, for one), and at
-40 C their leakage is too small for the Newton iterations.

**Fix:** `.options rshunt=1e9` in the deck (0.7 nA at 0.7 V: 0.4 % of one LSB current of
the DAC, 0.16 uA). The sign-off bench needs the same at ff if it meets it.
