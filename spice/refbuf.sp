* refbuf: reference input buffer. ref_in (full swing, through the bench's 200 ohm, 15 ps
* edges, 0.7-1.2 GHz) -> ref, a free-running buffered copy (clocks fl_detect and refdiv),
* and rline, which feeds the line stage that makes t0 (the line input), held low while
* gate is high.
*
*   ref_in -> INV rx -> n1 (= not ref) -> INV -> n2 (= ref)
*   ref    = INV(NAND2(n2, vdd))     the same gates as the rline path, so ref and rline
*   rline  = INV(NAND2(n2, en))      have matched delays (en high)
*   en     = not gate, through a latch that is transparent while ref_in is low (n1 high)
*            and holds while ref_in is high.
* So gate may change at any time in the reference cycle without a runt edge on rline: a
* change while ref_in is low acts from the next rising edge; a change while ref_in is
* high (the logic's flops switch just after a ref rising edge) is held until ref_in
* falls, and so also acts from the next rising edge. A release less than about 40 ps
* before a rising edge of ref_in delays that edge (0.7 ps at 40 ps, 9 ps at 30 ps) and
* under 25 ps holds it back cleanly (hand runs, tt). Gating never
* stops ref.
* The latch is plain transistors (no latch among the allowed kit cells).
*
* Schematic figures, bench benches/blocks/refbuf_tb.sp (1 GHz, 200 ohm, 15 ps; loads: a
* dl_stage stand-in, a PI inverter and kit flop clocks), run by benches/blocks/run.py on
* 2026-12-20:
*   corner   ref_in->ref rise/fall   ref_in->rline rise/fall   20-80 % rise/fall   power
*   tt       27.9 / 26.8 ps          27.7 / 26.5 ps             9.0 / 6.6 ps       4.7 uW
*   ss       38.8 / 36.9 ps          38.5 / 36.4 ps            14.3 / 10.1 ps      4.2 uW
*   ff       20.8 / 20.3 ps          20.7 / 20.2 ps             6.1 / 4.7 ps       5.4 uW
* rline and ref agree within 0.5 ps. Gate high: rline under 1.6 mV, ref runs on; every
* release or raise acts from the next rising edge with the free-running delay (no runt,
* no clipped pulse).
.subckt refbuf ref_in gate ref rline vdd vss
* receiver: nfin=3 loads the reference's 200 ohm with about 0.35 fF (0.1 ps RC)
Nnrx n1 ref_in vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nprx n1 ref_in vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
* second inverter drives both NAND2s and the latch clock devices (about 1 fF)
Nn2 n2 n1 vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Np2 n2 n1 vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
* gate latch: clocked inverter gate -> en, enabled while ref_in is low (n1 high, n2 low)
Nnl1 ln1 gate vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnl2 en n1 ln1 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Npl1 lp1 gate vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Npl2 en n2 lp1 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
* keeper: enb = not en, fed back through a clocked inverter enabled while ref_in is high
Nnk0 enb en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Npk0 enb en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnk1 kn1 enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnk2 en n2 kn1 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Npk1 kp1 enb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Npk2 en n1 kp1 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
* rline path: NAND2(n2, en), series NMOS nfin=4, PMOS nfin=3 (rise and fall about equal).
* The clock n2 is at the output end of the stack and en at the vss end, so while en is
* high the stack node sits at vss and every edge starts from the same state (with en at
* the output end, the first edge after a release was 1.1 ps slower than the next ones,
* hand runs at tt).
Nnla lb n2 sl vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnlb sl en vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npla lb n2 vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nplb lb en vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
* ref path: the same NAND2 with its en input tied high (matched delay to rline)
Nnra rb n2 sr vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnrb sr vdd vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npra rb n2 vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nprb rb vdd vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
* output inverters, nfin=6: about 15 ps edges into 2-3 fF (tap wire and the next stages)
Nnlo rline lb vss vss nmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Nplo rline lb vdd vdd pmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Nnro ref rb vss vss nmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Npro ref rb vdd vdd pmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
* wire loads: 0.15 fF on local nets; rline is tap t0 (1.0 fF); ref runs to fl_detect and
* refdiv, also taken as a 1.0 fF longer net
Cn1 n1 vss {0.15f*wire_scale*cap_scale}
Cn2 n2 vss {0.15f*wire_scale*cap_scale}
Cln1 ln1 vss {0.15f*wire_scale*cap_scale}
Clp1 lp1 vss {0.15f*wire_scale*cap_scale}
Cen en vss {0.15f*wire_scale*cap_scale}
Cenb enb vss {0.15f*wire_scale*cap_scale}
Ckn1 kn1 vss {0.15f*wire_scale*cap_scale}
Ckp1 kp1 vss {0.15f*wire_scale*cap_scale}
Csl sl vss {0.15f*wire_scale*cap_scale}
Clb lb vss {0.15f*wire_scale*cap_scale}
Csr sr vss {0.15f*wire_scale*cap_scale}
Crb rb vss {0.15f*wire_scale*cap_scale}
Crline rline vss {1.0f*wire_scale*cap_scale}
Cref ref vss {1.0f*wire_scale*cap_scale}
.ends refbuf
