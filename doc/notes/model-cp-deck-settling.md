# Model bench: the charge-pump deck read settling currents

**Failure.** The first cut of the cp deck in `benches/lib/blockfig.py` (bench model, tt,
band 2, vctrl 0.39 V, schematic) gave -89 fF of capacitance on vctrl and preset levels
of 0.348 V (fast quarter) and 0.427 V (slow quarter) against 0.425 and 0.275 V.

**Cause.** Two settling tails were read as steady currents. After `dn` turned off, the
dump node took about 0.7 ns to recover and drew up to 12 uA from vctrl, inside the
window where the deck took its baseline and integrated the charge of its 20 mV step.
The presets were held at the window's rails through 200 ohm: a 0.3 V step charges 500 fF
with a 0.1 ns time constant, and 0.45 ns later 20 uA of that charge still flowed, about
the preset's own current.

**Fix.** The baseline is taken from the operating point before anything switches, the
capacitance step comes first, the pulses are followed by 1 ns of rest, and each preset
is held 40 mV either side of its nominal level for 1 ns. The same run then gives
502 fF, 0.4206 V and 0.2740 V.
