# Bench pi at ff: a singular-matrix warning inside the operating point's gmin stepping

**Seen in:** bench pi through `signoff sim` at ff (0.735 V, -40 C), 2026-12-20, the PI with
B's PMOS switch on mix (doc/notes/pi-b-dump.md), band search run `search1.2_9`:
`Warning: singular matrix:  check nodes nqp#t and vdd#branch` between "Starting dynamic
gmin stepping" and "Dynamic gmin stepping completed"; the transient then ran to its end.
The bench failed the run, because it failed any log line naming "singular". The same
search run with the PI before that change passed.

**Cause:** the operating point at -40 C needed gmin stepping, and one of its steps met a
singular matrix at the thermal node of the bench's load device `Nqp` (BSIM-CMG's fifth
terminal, left to the model). The stepping recovered and completed; the warning says
nothing about the transient.

The same happened with a later switch sizing (run build/h-pi/k23, ff, `lock0.7_0`:
"check node nln#di" in dynamic gmin stepping; dynamic and true gmin stepping failed,
source stepping completed).

**Fix:** benches/pi.py (`log_failures`) leaves out a singular-matrix warning that falls
inside an operating point's gmin or source stepping when that stepping or a later one
completes; one outside such a stepping, or when no stepping completes, still fails the
run, as do errors, aborts and a too-small time step (tests in tests/test_pi_figures.py).
