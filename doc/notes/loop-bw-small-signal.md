# Loop: over 30 MHz at small signal

**Failure.** Read from a 5 ps reference period step at lock (bench loop since commit
b67d642), the loop's bandwidth was 33.55 MHz at tt, 45.72 MHz at ff and 35.63 MHz at ff,
125 C, over `loop_bw`'s 30 MHz (schematic, `signoff sim signoff/tomtapline.toml loop
--corner C`). The 20 ps step had read 20.8 and 28.3 MHz.

**Cause.** The pump's charge per ps of error rises as the error falls, so the loop is
fastest at lock; a 20 ps step with a first-order fit forced through its first cycle, which
removes only 7 to 10 % of the step, read it slow. The gain is highest at ff, where the
starving current's gm/I and Icp are largest and Cloop is 20 % low.

**Fix.** The Icp feeds `Npc` and `Npx` in `spice/bias.sp` went from 47 to 35 fins
(fewer pushed the ss static offset toward its -2 ps limit), and Cloop in `spice/cp.sp`
from 500 to 650 fF (commit 96a3c22), then to 550 fF once bench loop read the step from a
settled loop (`doc/attempts/loop-bw-ss.md`): 18.93 (tt), 14.05 (ss), 25.80 (ff) and 20.97 MHz (ff, 125 C),
`signoff sim signoff/tomtapline.toml loop --corner C` on commit 0862959 with the settled fit and Cloop 550 fF
(schematic);  The attempts at ff are in
`doc/attempts/loop-bw-ff.md`.
