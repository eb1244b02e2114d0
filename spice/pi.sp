* pi: phase interpolator, one per tap (Tomtapline). Ports: in vbn vbp c0..c7 out vdd vss.
*
* out follows in, delayed by an insertion delay plus about code/255 of the span (about
* Delta, T/16), on both edges (the combiner takes rising edges from even taps, falling
* edges from odd taps). Code 0 is the earliest, 255 the latest; codes start at mid (128).
*
* How: A is the buffered input, B is A delayed by Delta through a stage starved by the
* line's own bias (vbn, vbp), so Delta tracks the line's stage delay. Two starved cells,
* one switched by A and one by B, charge the node mix; their tail currents I_A and I_B
* are set at DC by a current-steering DAC of the code: the three MSBs are decoded
* (transistor gates) into seven thermometer units of 32 fins, the five LSBs drive binary
* units of 1..16 fins, all on one gate voltage; each unit's current goes to the A or the
* B diode. I_A + I_B is constant, so mix ramps at I_A/C until B switches and then at
* (I_A+I_B)/C, and its crossing moves with I_B. The code moves only DC currents: the
* weights are ratioed by fin count and no code-dependent capacitance meets mix at an edge
* (the review's finding R4: unit-based weights; doc/notes/pi-charge-weights.md for the
* topology that failed). A bleed of 16 LSB on each side keeps both diodes on, so a code
* change settles within a cycle; it costs 11 % of the span (255/287).
*
* Schematic figures at tt, 2026-12-20, with spice/bias.sp and spice/dl_stage.sp as of
* 09:15 (both still changing):
*  benches/blocks/pi_tb.sp (1 GHz; tap t1 from a dl_stage; bias at vctrl 0.35 V, band 7;
*  load: the combiner; 1 ps step; run by benches/blocks/run.py):
*   Delta (B - A inside) 59.1 ps rising, 62.0 ps falling (T/16 = 62.5 ps)
*   delay t1 -> out, code 0 / 128 / 255: rising 250.3 / 272.2 / 295.3 ps,
*                                        falling 246.2 / 272.6 / 293.5 ps
*   span 45.0 ps rising, 47.3 ps falling
*   PI supply 86 uA (61 uW) at 1 GHz; tap load one nfin=2/2 l=21n inverter, 0.154 fC over
*   a rising edge (about 0.22 fF)
*  benches/pi.py through signoff (all 256 codes, one code-ramp transient, band 4 found by
*  the bench): span 43.8 ps, largest step 0.498 ps (falling, at the 31->32 carry: code-
*  change settling), no wrong-way step, mean step 0.15-0.20 ps rising (1.4:1 over the range).
* Earlier sizing (Cdel 2 fF, bleed 8 LSB): span 63 ps but a largest step of 0.59 ps, over
* the 0.5 ps row; the span here still clears the 34 ps row.
* Delta tracks the line's current but not its band load (no band port here): at a given
* T a slower band runs the line at more current and so makes Delta shorter. With the band
* searched per corner at vctrl 0.35 V the span was 36 ps at ff (Cdel 2 fF sizing).
.subckt pi in vbn vbp c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss
* --- input buffer: the only load on the tap (the brief's limit: one nfin=2/2 l=21n inverter)
Nnin n1 in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ tap load limit; drives a1 and the starved stage
Npin n1 in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ tap load limit
* --- A: the early phase, two plain inverters (same polarity as n1)
Nna1 a1 n1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ delay_tt.csv inv rvt 2/2 1 fF: ~9 ps, sets A ahead of B
Npa1 a1 n1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nna1
Nna2 ea a1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ drives the two cells' nfin=8 gates (~2 fF): delay_tt.csv inv rvt 4/4 2 fF ~9 ps
Npa2 ea a1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nna2; matched by Npb/Nnb so A and B edges have the same slope
* --- B: the late phase, a stage starved by the line's bias (Delta tracks the line), then a driver
*     The stage is half a dl_stage inverter: the same device types and lengths at half the fins, so
*     it carries I/2 of the line's starving current I; with half the load Delta is about one
*     line inverter, T/16. 1.5 fF on s1 sets it (figures in the header).
Nnsi s1 n1 sn vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ switch: as dl_stage (min length, more fins than the starver)
Nnst sn vbn vss vss nmos_rvt nfin=3 l=42n asej=2754a adej=2754a psej=285n pdej=285n  $ starver at vbn: the line's nmos_rvt nfin=6 l=42n carries I, 3 fins carry I/2
Npsi s1 n1 sp vdd pmos_lvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ switch: pmos_lvt as dl_stage
Npst sp vbp vdd vdd pmos_lvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n  $ starver at vbp: the line's pmos_lvt nfin=8 l=42n carries I, 4 fins carry I/2
Cdel s1 vss {1.5f*cap_scale}  $ sets Delta with the stage's own ~1 fF: 59/62 ps at tt (2 fF gave 76/79 ps and too large a step)
Nnb eb s1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nna2: B driver matched to the A driver
Npb eb s1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Npa2
* --- mixing: two starved cells, A and B, share the node mix. Their tail currents I_A and I_B
*     come from the code DAC below; I_A + I_B is constant, so mix ramps at I_A/C until B
*     switches, then at (I_A+I_B)/C, and its threshold crossing moves linearly with I_B.
Npta qpa vpa vdd vdd pmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ tail, 1:1 copy of Ndpa; 10 fins keep |Vgs| low at full current (headroom; 8 fins bent the curve)
Npia mix ea qpa vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ switch: slvt and wide so q stays near mix and the tail keeps saturated
Nnia mix ea qna vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ as the pmos switch
Nnta qna vna vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ tail, 1:1 copy of Nda
Nptb qpb vpb vdd vdd pmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ tail, 1:1 copy of Ndpb; 10 fins keep |Vgs| low at full current (headroom; 8 fins bent the curve)
Npib mix eb qpb vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ switch: slvt and wide so q stays near mix and the tail keeps saturated
Nnib mix eb qnb vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ as the pmos switch
Nntb qnb vnb vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ tail, 1:1 copy of Ndb
Cmix mix vss {12.0f*cap_scale}  $ with the cells' drains, slows mix so it crosses after B switches at code 0 (6 fF: steps 12:4 ps per 32 codes from code 0 to 255; 12 fF: about 1.5:1, scratch runs)
* --- output: restores the edge and drives the combiner input and its p-wire
Nno1 o1 mix vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ small: light load on the slow mix ramp
Npo1 o1 mix vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nno1
Nno2 out o1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ load: the combiner's nfin=4/4 input (~0.45 fF) and the 1 fF p-wire: delay_tt.csv inv rvt 2/2 2 fF ~15 ps
Npo2 out o1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nno2
Cwout out vss {1.0f*wire_scale*cap_scale}  $ p-wire to the combiner (spice/README.md)
* --- bias: the LSB current is the line's starving current scaled down, so the mix ramp tracks T
Nref vr vbn vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins at vbn: I0 = I/3 of the line's starving current (~14 uA at vctrl 0.35 V, tt)
Nrd vr vr vdd vdd pmos_rvt nfin=96 l=42n asej=88128a adej=88128a psej=9120n pdej=9120n  $ diode: one DAC fin carries I0/96 (~0.14 uA), the LSB current
Nda vna vna vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ diode taking the DAC current I_A; sizes as the tails (1:1)
Nca vpa vna vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ copies I_A to the pmos diode
Ndpa vpa vpa vdd vdd pmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ pmos diode for the cell's pmos tail
Ndb vnb vnb vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ diode taking the DAC current I_B; sizes as the tails (1:1)
Ncb vpb vnb vss vss nmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ copies I_B to the pmos diode
Ndpb vpb vpb vdd vdd pmos_rvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ pmos diode for the cell's pmos tail
* --- code DAC: 255 fins of LSB current at vr, each unit steered at DC to the A or the B diode.
*     I_B = (code + bleed) LSB, I_A = (255 - code + bleed) LSB. Only static currents carry the
*     weights, so they are ratioed by fin count; no switch moves charge onto mix at an edge.
Nfa vna vr vdd vdd pmos_rvt nfin=16 l=42n asej=14688a adej=14688a psej=1520n pdej=1520n  $ bleed: keeps the A diode on at code 255 so it settles within a cycle; 16 LSB (8 gave 0.59 ps steps)
Nfb vnb vr vdd vdd pmos_rvt nfin=16 l=42n asej=14688a adej=14688a psej=1520n pdej=1520n  $ bleed: same for B at code 0
*     five binary LSB units, 1..16 fins; a pmos switch passes to A when the bit is 0, an nmos to B when 1
Nl0 dl0 vr vdd vdd pmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ LSB unit 1: 1 fin(s) of LSB current
Nl0a vna c0 dl0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to A when the bit is 0 (slvt: passes at ~0.3 V); 1 fin per 8 LSB fins
Nl0b vnb c0 dl0 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to B when the bit is 1; as the pmos switch
Nl1 dl1 vr vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ LSB unit 2: 2 fin(s) of LSB current
Nl1a vna c1 dl1 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to A when the bit is 0 (slvt: passes at ~0.3 V); 1 fin per 8 LSB fins
Nl1b vnb c1 dl1 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to B when the bit is 1; as the pmos switch
Nl2 dl2 vr vdd vdd pmos_rvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n  $ LSB unit 4: 4 fin(s) of LSB current
Nl2a vna c2 dl2 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to A when the bit is 0 (slvt: passes at ~0.3 V); 1 fin per 8 LSB fins
Nl2b vnb c2 dl2 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to B when the bit is 1; as the pmos switch
Nl3 dl3 vr vdd vdd pmos_rvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n  $ LSB unit 8: 8 fin(s) of LSB current
Nl3a vna c3 dl3 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to A when the bit is 0 (slvt: passes at ~0.3 V); 1 fin per 8 LSB fins
Nl3b vnb c3 dl3 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to B when the bit is 1; as the pmos switch
Nl4 dl4 vr vdd vdd pmos_rvt nfin=16 l=42n asej=14688a adej=14688a psej=1520n pdej=1520n  $ LSB unit 16: 16 fin(s) of LSB current
Nl4a vna c4 dl4 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ to A when the bit is 0 (slvt: passes at ~0.3 V); 1 fin per 8 LSB fins
Nl4b vnb c4 dl4 vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ to B when the bit is 1; as the pmos switch
*     seven thermometer units of 32 fins: unit k goes to B when c7..c5 >= k. Gates give tkb
*     (complement); unit 4 is c7 itself. Static CMOS, minimum devices: they only switch between codes.
*     unit 1: t1b = NOR3 c7 c6 c5
Ng1n1 t1b c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng1n2 t1b c6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng1n3 t1b c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng1p4 vdd c7 g1p3s0 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng1p5 g1p3s0 c6 g1p3s1 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng1p6 g1p3s1 c5 t1b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm1 dm1 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm1a vna t1b dm1 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t1 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm1b vnb t1b dm1 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t1 = 1; as the A switch
*     unit 2: t2b = NOR2 c7 c6
Ng2n1 t2b c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng2n2 t2b c6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng2p3 vdd c7 g2p2s0 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng2p4 g2p2s0 c6 t2b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm2 dm2 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm2a vna t2b dm2 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t2 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm2b vnb t2b dm2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t2 = 1; as the A switch
*     unit 3: t3b = AOI21: not(c7 or c6.c5)
Ng3n1 t3b c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng3n2 t3b c6 g3n1s0 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng3n3 g3n1s0 c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng3p4 vdd c7 g3p3s0 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng3p5 g3p3s0 c6 t3b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng3p6 g3p3s0 c5 t3b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm3 dm3 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm3a vna t3b dm3 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t3 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm3b vnb t3b dm3 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t3 = 1; as the A switch
*     unit 4: t4 = c7
Nm4 dm4 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm4a vna c7 dm4 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when c7 = 0; 4 fins as the other units
Nm4b vnb c7 dm4 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when c7 = 1; as Nm4a
*     unit 5: t5b = OAI21: not(c7.(c6 or c5))
Ng5n1 t5b c7 g5n0s0 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng5n2 g5n0s0 c6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng5n3 g5n0s0 c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng5p4 vdd c7 t5b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng5p5 vdd c6 g5p4s0 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng5p6 g5p4s0 c5 t5b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm5 dm5 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm5a vna t5b dm5 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t5 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm5b vnb t5b dm5 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t5 = 1; as the A switch
*     unit 6: t6b = NAND2 c7 c6
Ng6n1 t6b c7 g6n0s0 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng6n2 g6n0s0 c6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng6p3 vdd c7 t6b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng6p4 vdd c6 t6b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm6 dm6 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm6a vna t6b dm6 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t6 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm6b vnb t6b dm6 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t6 = 1; as the A switch
*     unit 7: t7b = NAND3 c7 c6 c5
Ng7n1 t7b c7 g7n0s0 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng7n2 g7n0s0 c6 g7n0s1 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng7n3 g7n0s1 c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng7p4 vdd c7 t7b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng7p5 vdd c6 t7b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Ng7p6 vdd c5 t7b vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ decode, minimum
Nm7 dm7 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ thermometer unit: 32 LSB fins
Nm7a vna t7b dm7 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A when t7 = 0; 4 fins: 1 per 8 LSB fins as the LSB switches (1 fin: the 31->32 carry went the wrong way)
Nm7b vnb t7b dm7 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to B when t7 = 1; as the A switch
* --- wire load on every internal net (spice/README.md)
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_dl0 dl0 vss {0.15f*wire_scale*cap_scale}
Cw_dl1 dl1 vss {0.15f*wire_scale*cap_scale}
Cw_dl2 dl2 vss {0.15f*wire_scale*cap_scale}
Cw_dl3 dl3 vss {0.15f*wire_scale*cap_scale}
Cw_dl4 dl4 vss {0.15f*wire_scale*cap_scale}
Cw_dm1 dm1 vss {0.15f*wire_scale*cap_scale}
Cw_dm2 dm2 vss {0.15f*wire_scale*cap_scale}
Cw_dm3 dm3 vss {0.15f*wire_scale*cap_scale}
Cw_dm4 dm4 vss {0.15f*wire_scale*cap_scale}
Cw_dm5 dm5 vss {0.15f*wire_scale*cap_scale}
Cw_dm6 dm6 vss {0.15f*wire_scale*cap_scale}
Cw_dm7 dm7 vss {0.15f*wire_scale*cap_scale}
Cw_ea ea vss {0.15f*wire_scale*cap_scale}
Cw_eb eb vss {0.15f*wire_scale*cap_scale}
Cw_g1p3s0 g1p3s0 vss {0.15f*wire_scale*cap_scale}
Cw_g1p3s1 g1p3s1 vss {0.15f*wire_scale*cap_scale}
Cw_g2p2s0 g2p2s0 vss {0.15f*wire_scale*cap_scale}
Cw_g3n1s0 g3n1s0 vss {0.15f*wire_scale*cap_scale}
Cw_g3p3s0 g3p3s0 vss {0.15f*wire_scale*cap_scale}
Cw_g5n0s0 g5n0s0 vss {0.15f*wire_scale*cap_scale}
Cw_g5p4s0 g5p4s0 vss {0.15f*wire_scale*cap_scale}
Cw_g6n0s0 g6n0s0 vss {0.15f*wire_scale*cap_scale}
Cw_g7n0s0 g7n0s0 vss {0.15f*wire_scale*cap_scale}
Cw_g7n0s1 g7n0s1 vss {0.15f*wire_scale*cap_scale}
Cw_mix mix vss {0.15f*wire_scale*cap_scale}
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
Cw_o1 o1 vss {0.15f*wire_scale*cap_scale}
Cw_qna qna vss {0.15f*wire_scale*cap_scale}
Cw_qnb qnb vss {0.15f*wire_scale*cap_scale}
Cw_qpa qpa vss {0.15f*wire_scale*cap_scale}
Cw_qpb qpb vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_sn sn vss {0.15f*wire_scale*cap_scale}
Cw_sp sp vss {0.15f*wire_scale*cap_scale}
Cw_t1b t1b vss {0.15f*wire_scale*cap_scale}
Cw_t2b t2b vss {0.15f*wire_scale*cap_scale}
Cw_t3b t3b vss {0.15f*wire_scale*cap_scale}
Cw_t5b t5b vss {0.15f*wire_scale*cap_scale}
Cw_t6b t6b vss {0.15f*wire_scale*cap_scale}
Cw_t7b t7b vss {0.15f*wire_scale*cap_scale}
Cw_vna vna vss {0.15f*wire_scale*cap_scale}
Cw_vnb vnb vss {0.15f*wire_scale*cap_scale}
Cw_vpa vpa vss {0.15f*wire_scale*cap_scale}
Cw_vpb vpb vss {0.15f*wire_scale*cap_scale}
Cw_vr vr vss {0.15f*wire_scale*cap_scale}
.ends pi
