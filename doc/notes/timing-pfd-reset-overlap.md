# PFD: the first clear path gave 132 ps of up/dn overlap

**Failure.** The first pfd (UP/DN DFFASRHQNx1 cleared through RESETN; QN -> INVx1 as the
true output; clear = NAND2 -> two INVx1 (the reset delay) -> AND2x2 with en) gave up and
dn pulses of 132 ps at zero phase error (hand run, pfd deck, tt). Every ps of overlap
turns the cp's up/dn mismatch into static phase offset (offset = overlap x mismatch),
and the slip threshold must sit above it.

**Cause.** The kit flop's own clear is slow: RESETN->QN is 66 ps at tt, SETN->QN 39 ps
(single-flop hand run, 0.3 fF load). With six gate delays in the loop (INVx1, NAND2,
two INVx1, AND2x2 = two stages) the clear loop came to 132 ps. The kit flop's set and
clear already give a clear pulse far longer than it needs to set the later flop; the
extra two-inverter delay was not needed.

**Fix.** Clear through SETN (set = clocked with D = armn low, so QN is the true up/dn and
needs no inverter), and make the clear one AOI21 stage of hand-sized transistors
(clrn = not(up and dn or not en)); no extra delay. Overlap 73 ps at tt, no dead zone
(3 ps of phase error gives 3.4-3.5 ps of net pulse): pfd deck, tt, schematic.
A kit AOI21x1 would do the same if it were added to the sign-off cell list.

**Later.** The 40 ps overlap limit ruled this clear path out as the end of the pulses: up
and dn are now cut by a gate ahead of the flops' clear (`timing-pfd-overlap-gate.md`).
