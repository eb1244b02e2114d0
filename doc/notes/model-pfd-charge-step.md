# Model bench: the PFD's charge per pulse pair moves with the time step

**Failure.** The net charge that a pulse pair puts on vctrl at zero phase error (pfd into
cp, tt, band 6) read 0.044, 0.031, 0.022 and 0.097 fC with largest steps of 3, 4, 5 and
7 ps, and a 10 ps step lost its measures.

**Cause.** Each pulse moves about 1 fC; the pair's difference is a few hundredths of
that, near the integration error of 40 ps pulses at these steps.

**Fix.** The deck runs at 5 ps (16 CPU seconds at tt against 25 at 3 ps). The spread is
about 2 ps of static offset, well inside the model's 20 ps lock window; the static
offset row is judged by bench offset, not by this figure.
