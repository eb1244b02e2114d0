# PI weights followed each unit's capacitance, not its fins: carries went the wrong way

**Seen in:** the first PI topology tried, 2026-12-20, tt, scratch runs (hand decks in the
scratch folder, stand-in line bias: diodes nfin=2 l=42n at 30 uA; schematic).

**Design then:** twelve steering units (seven thermometer units of 32 tail fins, five
binary units of 1..16 fins) on one weak bias, each unit's tail switched by its code bit
to a node pa or pb, and two shared input switches (gates A and B) from pa and pb onto the
mixing node. The intent: mix charges with the A units' current from A's edge and with the
B units' current from B's edge, so the crossing moves by code/255 of Delta.

**Symptom:** the binary steps were far from binary and the carries went backwards:
0->1 +0.7 ps where 0.25 ps was meant, 3->4 -0.2 to -0.6 ps, 7->8 -0.6 to -1.6 ps,
15->16 -1.3 to -2.5 ps, 31->32 -3.8 to -4.6 ps, 127->128 -0.4 to -4.3 ps (rising edges;
falling edges similar or smaller), in every variant tried (dump paths, switch sizes scaled
with the weight, wire loads on the unit nodes removed).

**Cause:** the unit nodes (tail drain, steering switches, their 0.15 fF wire) swing at every
edge, so each unit also delivers a charge set by its capacitance, and that capacitance is
not in proportion to its fins: a one-fin unit carries about three fins of device
capacitance plus a whole net's wire load. With a 1:255 current ratio, the small units' charge
outweighs their current. With dump paths added, the shared nodes also settled slowly in
subthreshold and the delay depended on the previous codes (code 31 read 194.7 ps and
197.4 ps on two visits): a second failure, same fix.

**Fix:** the code no longer switches anything at an edge. Two fixed mixing cells (one
switched by A, one by B) have tail currents I_A and I_B set at DC by a current-steering DAC:
each unit's current goes to the A or the B diode, and the cells' tails mirror the diodes.
Only DC currents carry the weights, so they are ratioed by fin count; the cells' own node
capacitance is the same at every code. First cut: every measured step monotonic, carries
included (spice/pi.sp header, benches/blocks/pi_tb.sp).
