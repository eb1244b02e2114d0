# Jitter estimate: bias noise taken as one sample a cycle doubled its share

**Seen in:** the first complete runs of benches/jitter.py, tt, 2026-12-20.

**Symptom:** the CP and vctrl share came out at 3.3 ps (budget 1.0 ps), nearly all of it
the bias block's noise on vbn and vbp, 0.52 ps a stage over the whole `.noise` band,
times k at tap k.

**Cause:** the arithmetic treated that noise as one value a reference cycle, common to
every stage. It is continuous noise reaching a few GHz (the bias nodes' own bandwidth),
and each edge averages it over its passage through the line (k T/8 to tap k) and the
PI, so the part above about 1 / (k T/8) mostly cancels. The first version also left out
that the loop's vctrl correction moves the PIs as well as the stages.

**Fix:** `model/noise.py` takes the bias noise as a continuous density, through each
tap's averaging window (a sinc) and the loop's high-pass, and the loop's correction
moves the PIs by their own share (r stages of delay per stage's worth of vctrl). The
share fell to 1.58 ps at tt; the bias still gives most of it.
