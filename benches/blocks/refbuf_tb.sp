refbuf block deck: delays ref_in -> ref and ref_in -> rline, edges, gate behaviour, power
* kit: DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R
* ref_in: 1 GHz, full swing, 15 ps edges through 200 ohm; rising edges at 0.2 ns + n ns.
* gate (a logic level, also through 200 ohm with 15 ps edges):
*   high from the start (rline must stay low; ref must run),
*   released at 3.85 ns while ref_in is low: the edge at 4.2 ns must pass,
*   raised at 5.4 ns while ref_in is high: the pulse from 5.2 ns must end normally at
*     5.7 ns (no clipped pulse) and the edges at 6.2 and 7.2 ns must be held back,
*   released at 7.4 ns while ref_in is high: no runt, the edge at 8.2 ns is the first.
* Loads (the next stages): rline (t0) drives a stand-in for the dl_stage input (an
* inverter nfin=4 l=42n, heavier than the starved stage's signal pair), a PI input (an
* inverter nfin=2/2) and a kit flop clock (the PFD's ref); ref drives two kit flop clocks
* (refdiv, fl_detect) and a kit INVx1 (the start of fl_detect's delayed ref). The load
* flops toggle (D = QN), so their outputs switch on every clock edge as the PFD's (reset
* each cycle) and the divider's do; a flop whose output does not switch loads its clock
* about 1 ps less (hand runs at tt). The 1.0 fF
* wires of rline and ref are inside refbuf. Delays are from ref_in (the node after the
* 200 ohm) at vdd/2 to the output at vdd/2; edges 20-80 %. Times print in s, power in uW.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
* refbuf's own supply, so its power excludes the loads' (and the ref_in source's)
vdb vdb 0 {vdd}
vref sref 0 pulse(0 {vdd} 0.2n 15p 15p 485p 1n)
rref sref ref_in {200*res_scale}
vgate sgate 0 pwl(0 {vdd} 3.85n {vdd} 3.865n 0 5.4n 0 5.415n {vdd} 7.4n {vdd} 7.415n 0)
rgate sgate gate {200*res_scale}
X1 ref_in gate ref rline vdb 0 refbuf
* rline loads
Nln1 dlo rline 0 0 nmos_rvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n
Nlp1 dlo rline vdd vdd pmos_rvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n
Nln2 pio rline 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nlp2 pio rline vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xpfd 0 vdd rline pfdqn pfdqn DFFHQNx1_ASAP7_75t_R
* ref loads
Xdiv 0 vdd ref divqn divqn DFFHQNx1_ASAP7_75t_R
Xfl 0 vdd ref flqn flqn DFFHQNx1_ASAP7_75t_R
Xfld 0 vdd ref fldo INVx1_ASAP7_75t_R
.options method=trap
* The header sets rshunt=1e9 (as the sign-off configuration's [spice] options): without it
* the operating point fails at ff (-40 C) with gate high (floating NAND2 stack node) and in
* the kit flops (the note "Block decks fail at ff").
.tran 1p 9n
.control
run
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
* free-running delays and edges, cycle at 4.2 ns (gate low)
meas tran d_ref_rise trig v(ref_in) val=$&th td=4.1n rise=1 targ v(ref) val=$&th td=4.1n rise=1
meas tran d_ref_fall trig v(ref_in) val=$&th td=4.1n fall=1 targ v(ref) val=$&th td=4.1n fall=1
meas tran d_rline_rise trig v(ref_in) val=$&th td=4.1n rise=1 targ v(rline) val=$&th td=4.1n rise=1
meas tran d_rline_fall trig v(ref_in) val=$&th td=4.1n fall=1 targ v(rline) val=$&th td=4.1n fall=1
meas tran tr_ref trig v(ref) val=$&lo td=4.1n rise=1 targ v(ref) val=$&hi td=4.1n rise=1
meas tran tf_ref trig v(ref) val=$&hi td=4.1n fall=1 targ v(ref) val=$&lo td=4.1n fall=1
meas tran tr_rline trig v(rline) val=$&lo td=4.1n rise=1 targ v(rline) val=$&hi td=4.1n rise=1
meas tran tf_rline trig v(rline) val=$&hi td=4.1n fall=1 targ v(rline) val=$&lo td=4.1n fall=1
* ref runs while gate is high: its delay in the second cycle
meas tran d_ref_rise_gated trig v(ref_in) val=$&th td=1.1n rise=1 targ v(ref) val=$&th td=1.1n rise=1
* gate high from the start: rline stays low up to the release
meas tran rline_max_gated max v(rline) from=0.1n to=4.1n
* released while ref_in low: the first rline rise of the run comes from the 4.2 ns edge
* with the free-running delay (equal to d_rline_rise)
meas tran d_rline_first_rise trig v(ref_in) val=$&th td=4.1n rise=1 targ v(rline) val=$&th rise=1
* raised while ref_in high (5.4 ns): the 5.2 ns pulse ends with the 5.7 ns edge and the
* free-running delay (equal to d_rline_fall)
meas tran d_rline_fall_after_raise trig v(ref_in) val=$&th td=5.6n fall=1 targ v(rline) val=$&th td=5.3n fall=1
* held back: edges at 6.2 and 7.2 ns, and no runt after the release at 7.4 ns
meas tran rline_max_held max v(rline) from=5.9n to=8.15n
* released while ref_in high (7.4 ns): the first rline rise after that is the 8.2 ns
* edge with the free-running delay (equal to d_rline_rise)
meas tran d_rline_rise_after_release trig v(ref_in) val=$&th td=8.1n rise=1 targ v(rline) val=$&th td=5.9n rise=1
* refbuf's supply power over one free-running cycle
meas tran iavg avg i(vdb) from=4.1n to=5.1n
let skew_rise_ps = 1e12*(d_rline_rise - d_ref_rise)
let skew_fall_ps = 1e12*(d_rline_fall - d_ref_fall)
let power_uw = -1e6*iavg*vsup
print skew_rise_ps skew_fall_ps power_uw
.endc
.end
