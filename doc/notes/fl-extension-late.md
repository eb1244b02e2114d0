# fl_detect: e2 acted late, and the sample came early

**Seen in:** bench falselock at ss, case stuck_120_500 (1.2 GHz, fast rail, band 0, D/T
0.820): the code read 0100, true lock, where the sampling law gives 1000, line short
(`signoff sim signoff/tomtapline.toml falselock --corner ss`, tree of commit fca2670,
schematic). At D/T 0.82 e2 (index 11) resets L2 0.0775 T before the sampling instant, so
the case has little room by the law itself.

**Cause:** two timing errors against the law, read in scratch runs of the bench's case
decks at ss, 1.2 GHz (the case's deck with the nodes written out, 2026-12-21):
- e2 rose 51 ps later than t8 plus two of the line's stages. The extension's latch was set
  from t8's pulse, x = NAND(p8, xm): four gates (input buffer, true polarity, pulse, x)
  before the first extension stage, where a tap reaches its pulse gate in two, and a
  2-fin NAND drove that stage's 6+6 fins.
- The sampling clock's two stages drove nothing but each other and one inverter, so ck2
  ran 25-36 ps ahead of t1, which carries a line tap's loads: the sample came early
  against every tap.

**Fix:** the latch is one complex gate set from tb8, x = NOT(xm AND (tb8 OR w8d)): it sets
while tb8 is low and w8d still low (t8 rose less than five gates ago), one gate after the
input buffer, with 4-fin series pull-ups; e2's pulse ends it whatever t8 is doing (the
version set from tb8 alone stayed high while t8 was high). Its tb8 inputs are copied onto
tb2, tb4, tb6 and ckb. ck1 and ck2 carry a line tap's loads (two pi_load, a tap_load, and
on ck2 a next stage's input switches). In the same decks: e2 now 24 ps after t8 plus two
stages, ck2 3 ps after t1; stuck_120_500 reads 1000 and harm_120_17 (D/T 1.68) 1001, both
the law's codes, at ss, and harm_120_17 and harm_070_20 read the law's 1001 and 0101 at
tt. The rest of e2's lag (the latch gate, e2's slow edge straight into its pulse gate) is
partly taken back by the extension's stages, which carry less load than a line tap.
