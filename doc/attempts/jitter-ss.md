# Random jitter at ss: 4.17 ps against 4 ps

**Run:** bench `jitter` through `signoff sim` at ss (0.665 V, 125 C), on the tree of
2026-12-20 at commit 30009b9, with `cp` among the bench's cells in a copy of the
configuration. Estimate from `.noise` and edge sensitivity, schematic (`doc/jitter.md`).

**Figure:** rj_ps 4.17 (line 1.62, PI 3.44, combiner 0.30, CP and vctrl 1.69 ps), falling
output edges. Versions of the bench with other kick spacings gave 3.98 to 4.46 ps at ss;
tt gives 2.64 ps and ff 2.00 ps.

**Cause:** the PI at ss, 3.4 ps alone against its budget of 1.5 ps. Its mix node ramps
for 480 ps from 10 to 90 % (267 ps at tt), the noise current into it is 4e-23 A^2/Hz,
mostly from the DAC's bias chain (its reference diode and mirrors), and the node has not
settled when the next reference edge arrives, so part of each edge's noise reaches the
next. Second, the bias block's noise on vbn and vbp, common to all stages and PIs, gives
2.3 ps at tap 7 against 1.0 ps for CP and vctrl; the loop removes it only below 12 MHz.

**Tried:** no circuit change with this run; the PI and the bias block were being retuned
at the time. The figures point at a shorter mix ramp at ss (more DAC current
or less Cmix), a filtered DAC bias, and more decoupling on vbn and vbp than the bias
block's 20 fF.

**Later run, reworked PI:** bench `jitter` through `signoff sim` at ss on the working
tree with the reworked PI (spice/pi.sp, git blob 38914ca: the mix node driving the
output through one inverter, lvt NMOS sources) and its nodes kicked (n1, ea, s1, eb,
mix, out): rj_ps 2.70 (line 1.62, PI 1.25, combiner 0.30, CP and vctrl 1.74 ps), falling
output edges; the row is met. The mix node ramps in 169 ps (10-90 %) and settles within
its cycle. Still over its budget: the CP and vctrl share, the bias block's noise on vbn
and vbp. A hand run with Cdn and Cdp at 200 fF in a private copy of bias.sp (the
bias-noise deck only, through a wrapper of the bench not kept in the tree) brought that
share to 1.01 ps and rj_ps to 2.30 ps; its effect on the loop's settling was not run.