# Jitter bench: no transient operating point for the PI deck at ff

**Seen in:** benches/jitter.py, the PI deck's reference run, ff (0.735 V, -40 C), on the
working tree with the PI's NMOS sources and diodes lvt; tt and ss ran.

**Symptom:** `Transient op failed, timestep too small`, `initial timepoint: trouble with
node "vbn"`, every node NaN. Dynamic and true gmin stepping and source stepping all
failed; so did gminsteps=50, srcsteps=50, itl1=1000, gmin=1e-9, rshunt 1e8 and 1e12,
noopiter, and a .nodeset of the PI's bias nodes alone. The PI of commit 05ce455 (rvt
sources and diodes) found its operating point in the same deck. With `.options klu` the
ff deck ran, and the tt deck then failed the same way.

**Cause:** not traced. The plain Newton start fails on these decks at every corner and
gmin stepping rescues it or not depending on the solver's pivoting. An `op` analysis of
the same ff deck did find the point (source stepping completed), with node voltages
equal to 1e-7 V to those KLU found.

**Fix (workaround):** a transient whose operating point fails is run once more with a
`.nodeset` of every node from an `op` of the same circuit; the bench says so on a `#`
line. A nodeset is only Newton's start, so the result is the transient's own. At ff
both PI decks take this path: two `op` runs of about 3 CPU-seconds and the failed
starts, about 10 CPU-seconds of the ff run's 102.
