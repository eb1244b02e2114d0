# Bench falselock: the decoder loaded nothing from a run folder with capitals

**Seen in:** the clean-clone CI run of commit c2e4afd (2026-12-21), bench falselock at
tt, ss and ff: every case read short = long = true = 0 and the bench stopped ("decoder
outputs ... not exactly one"). Each case's log said `mismatched XSPICE/co-simulator
input counts: 6/0` and `output counts: 8/0`. The same bench on commit 634f534 in `signoff
sim`, from a run folder whose path has no capital letter, read every case.

**Cause:** ngspice lowers the case of the netlist, and with it of d_cosim's `sim_args`
string. The CI run's folder was a `mktemp -d` name, ci.XT9x, so Icarus was asked for
the same path with ci.xt9x in it, which does not exist, and d_cosim went on with a
co-simulator of no ports. A five-line d_cosim deck read the same file from folders named
AB, T and Xa as nothing, and from folders named x9 and a.b as the decoder. An earlier CI run passed because its random folder
name had no capital.

**Fix:** the deck runs in the vvp's folder and names the file alone
(`vvp_arg` in benches/falselock.py, which refuses a name that ngspice would change), and a
log line `mismatched XSPICE/co-simulator` stops the case as an error.
