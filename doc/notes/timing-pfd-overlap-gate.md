# PFD: up/dn overlap of 73 ps, and the gated outputs that replaced it

**Failure.** With the outputs taken from the flops, up and dn overlapped at zero phase
error by 73 ps at tt and 103 ps at ss: the kit flop's SETN to QN alone takes 39 ps at
tt, and the clear passes an AOI and the output stages as well. The limit is 40 ps at
every corner.

**Fix.** The outputs are gated: nu = nand(ui, g), nd = nand(di, g), with g = not(ui and
di) through two inverters, so a pulse ends three small gates after the later flop sets,
while the flops' own clear stays as it was. Overlap (bench `offset`, schematic): 25.5 ps
at tt, 36.0 ps at ss, 18.6 ps at ff.

**On the way.**
- g taken straight from the clear (clrn) left runts: nu fell only to 0.13 V and nd to
  0.37 V, and dn never turned the cp's switch on (diagnostic deck, tt).
- With g from a single NAND2 stack, the later pulse was 25 to 31 ps wide depending on
  how long the other input had been high: the stack's middle node kept a history. Two
  stacks of opposite order fixed that.
- The later pulse's NAND output does not settle fully in so short a pulse, so near zero
  error both pulses come out a little short and the charge per ps of phase error rises
  there. With NAND2s of 4 and 3 fins it was 1.6 times the value further out; with 6 and
  4 fins and a faster g it is 28-33 uA within +-8 ps against 23-24 uA beyond (tt, vctrl
  0.35 V, band 4, 1 GHz; diagnostic deck, schematic). The loop's small-signal gain near
  lock is therefore about 1.3 times its large-signal gain; the bandwidth row measures it.
