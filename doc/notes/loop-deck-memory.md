# Loop: the lock run stopped for memory

**Failure.** Bench loop at ss, its lock run at a 2.5 ps largest step, ended with "ngspice
ended during 'resume'" at 69 ns; the kernel had stopped ngspice for memory at 4.2 GB
while seven other lock runs shared the machine (2026-12-22, commit b67d642).

**Cause.** The pipe-mode run kept every node of the 13,000-equation deck at every time
point, and a 2.5 ps step over 90-odd pairs holds about twice the points of a 5 ps run.

**Fix.** The lock deck has `.save` of the five vectors the figures read (t0, t8, vctrl,
clk_out, p0). The CI runs of commits 52cefdc and 50b1afd ran the three corners at once to
their ends; a run then held about 2.2 GB after 40 pairs.
