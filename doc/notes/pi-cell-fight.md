# PI: the two mixing cells fought between the A and the B edge

**Seen** (2026-12-20, second cut of `spice/pi.sp`, schematic, tt, 1 GHz, band 6,
vctrl 0.4225 V; scratch runs at codes 0, 32, ..., 255): the rising delay grew by 12 ps per
32 codes at code 0 and by 5 ps per 32 codes at code 255, a 2.3 : 1 bend, whatever the mix
capacitor (4 or 7 fF).

**Cause.** Both cells were plain starved inverters on one node. Between A's edge and B's,
A pulls mix one way with I_A while B, not yet switched, still pulls it the other way with
I_B. The net current is I_A - I_B, which is negative above mid code, so the ramp before B
held mix at the rail for half the codes and the interpolation only worked below mid.

**Fix.** B's pull-up and pull-down each get a series switch driven by A's edge (`Npcb`,
`Nncb`), so B only ever drives the same way as A. Mix then ramps at I_A / C until B's edge
and at (I_A + I_B) / C after it. Two devices.
