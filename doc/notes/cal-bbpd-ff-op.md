# bbpd: no operating point at -40 C

**Failure.** `python3 benches/blocks/run.py bbpd ff` (-40 C) stopped at the operating
point: gmin stepping and source stepping failed, with NaN on the input nodes; the same
deck with the tt models at -40 C failed the same way, and ran at 25 C with the ff models.
Each failed attempt cost about 45 s. Small pieces of the block (an inverter, a
transmission gate, the tied NOR2) each converge alone at -40 C.

**Cause.** Not found to the device. At -40 C the leakage that normally defines the nodes
between two off transistors (the NOR2 and NAND3 stacks, the latch's precharged nodes)
is tiny, and the Newton iterations of the whole block leave the model's range.

**Fix.** The block deck adds `.options rshunt=1e9` (1 Gohm from every node to ground, as
the refbuf and pi decks do): the ff operating point then converges in under a second and
the offsets come out (+3.7 / +4.8 ps). The shunts add about 0.7 nA a node to the supply
current, so the deck no longer prints leakage. For the large decks (`cal`),
`gminsteps=-1` (straight to source stepping) saves the 35 s that failing gmin stepping
costs at tt.
