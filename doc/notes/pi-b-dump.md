# PI: B's PMOS source kept pulling mix after its switch opened: the rising curve bent

**Seen** (2026-12-20, bench pi on the earlier `spice/pi.sp`, schematic, every corner): the
rising delay against code had its slope fall steadily from code 0 to code 255, at tt
0.7 GHz from 0.47 to 0.35 ps a code (per 32 codes: 1.23, 1.13, 1.08, 1.02, 0.95, 0.91 of
the mean). The low codes gave the largest steps (0.50 to 0.585 ps) while the falling
curve was nearly straight.

**Runs** (scratch decks built from benches/pi.py's circuit, tt, 0.7 GHz, band 11, vctrl
0.4245 V; each code held two cycles and measured in the second; schematic):
- The DAC itself is straight: a DC sweep of the diode currents gave the B share within
  0.32 LSB of a line at every code tried.
- Mix at code 0 fell at 1.6 V/ns just after A's edge and 2.7 V/ns 90 ps later, at code
  128 A alone gave a third of the full slope instead of a half: A was weaker than its DC
  share. A weaker A bends delay(w): by the mixing law t = Q / I + w Delta, a 10 % weaker A
  alone gives a 1.23 : 1 slope ratio.
- The node between B's PMOS source and its ea switch (then at the rail) fell from 0.70 to
  0.54 V over the ramp at code 255: with the switch open the source kept discharging
  that node (and the one after the eb switch) into mix, against A, for the whole ramp.
- Decoupling capacitors of 10 fF on vna, vnb, vpa, vpb: no change. A faster ea or eb
  edge (10-fin inverters): no change. lvt or slvt PMOS sources: no change. 7 fF instead of
  4 on mix: 1.23 -> 1.17. The PMOS switches moved to mix on both cells: straight (0.99 to
  1.05 of the mean). Only A's: still bent. Only B's: straight.

**Cause.** B's PMOS path had its switches at the rail and its source on mix, so opening the
ea switch left charge on the source's side that the source went on delivering into mix
while A pulled mix down. The amount follows B's PMOS current, so A's apparent weight fell
with the code.

**Fix.** B's PMOS path is vdd, eb switch, source, ea switch, mix: the ea switch sits on mix
and cuts B off at A's edge with no charge left to flow. The rising curve came out straight
(scratch, tt 0.7 GHz: 0.328 to 0.340 ps a code over codes 0-8, 63, 128, 254).

**What it cost.** The dump had added span: with a straight curve the span is the mixing
law's 255 / 351 of Delta, 5.4 to 5.9 % of T. Delta was raised by narrowing the B stage's
starvers from 11/9 fins (PMOS / NMOS) to 10/7. The falling edge keeps the mirrored effect
from B's NMOS pair (qnb, xnb discharging as mix rises): reordering that pair as well bent
the falling curve the other way (its source node started each edge at the rail), so the
pair stays at the rail, halved to 6 fins, which took the falling span's excess over the
rising from 17 % to 11 %; the NMOS starver one fin narrower than the PMOS one's share
(7 against 10) evens the rest out (bench pi, tt: 7.12 / 6.80 % at 1.2 GHz, 7.33 / 6.92 %
at 0.7 GHz, rising / falling). The spans still miss 6.6 % at ss
(doc/attempts/pi-span.md).
