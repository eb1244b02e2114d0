# KLU in the lock run

**Seen in:** a hand run of the PI's block deck with `.options klu` gave delays 8 to 37 ps
off those of the default solver and of a 1 ps reference run, after singular-matrix
warnings on `#t` nodes (`pi-bench-step.md`). Bench loop runs the whole deck with
`.options method=trap klu`.

**Checked:** the tt lock deck of a `signoff sim` run of bench loop (parent files of commit
05ce455, schematic), cut to 5 ns at a 5 ps largest step, run once with KLU and once with
the default solver (hand runs, one thread). Edges of t0, t8 and clk_out agree within
5e-5 ps over the 5 ns, and vctrl at the end within 4 nV; the default solver took 105 CPU-s
against KLU's 87.

**Cause of the PI deck's difference:** not traced; there the solver met a singular matrix,
which the lock deck does not: the logs of bench loop's runs at tt, ss and ff of attempt 3
in `doc/attempts/loop-bw-ff.md` hold no singular-matrix warning. Bench loop keeps KLU.
