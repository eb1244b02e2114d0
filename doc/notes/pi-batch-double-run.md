# ngspice -b with a .control block that says `run` simulates the deck twice

**Seen in:** the first runs of benches/pi.py, 2026-12-20, tt (stand-in bias): the 259 ns
code-ramp deck was still running after 13 minutes of CPU time.

**Symptom:** the log holds two "Initial Transient Solution" blocks and every `.meas`
result twice (probe0.log of the bench: `ipi` printed at lines 135 and 266).

**Cause:** in batch mode (`ngspice -b deck.sp`) ngspice runs the deck's analysis itself
as well as executing the `.control` block; a `run` inside the block is a second, full
simulation. The `wrdata` and `print` of the block see the first run; the second only
costs time (and overwrites nothing the script reads).

**Fix:** end the `.control` block with `quit` (benches/pi.py). Every bench script that
uses `.control` / `run` / `.endc` in batch mode has the same doubling (benches/loop.py's
`lock` and `line_*` decks among them, as of this note); this note changes only benches/pi.py.
