# Jitter bench: an instance multiplier does not reach OSDI devices

**Seen in:** the bias-noise deck of benches/jitter.py, tt, 2026-12-20.

**Symptom:** `Xs ... dl_stage m=9` loaded vbn with 0.12 fF a stage (AC at 1 GHz), the
load of a ninth of one stage; three separate instances gave 1.09 fF each.

**Cause:** the BSIM-CMG devices come through OSDI, and ngspice does not pass a
subcircuit's `m` on to them. Seventeen whole blocks (nine stages, eight PIs) as the load
instead made an operating point of about 1,300 devices, 8 CPU-seconds.

**Fix:** the deck holds one stage and one PI on copies of vbn and vbp at the lock
biases, measures their gate load by AC, and sets two capacitors on vbn and vbp to nine
stages' and eight PIs' worth before the `.noise` run (`alter`).
