* Phase interpolator

.subckt pi in vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss

* input buffer
Nnin n1 in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ the tap's only load: one 2/2 inverter
Npin n1 in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* A, the early edge
Nnea ea n1 vss vss nmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ drives about 60 fins of gate: both cells and the B stage
Npea ea n1 vdd vdd pmos_rvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n

* B, the late edge: a starved inverter on the line's bias with the line's band bank
Npsd sd vbp vdd vdd pmos_lvt nfin=10 l=42n asej=9180a adej=9180a psej=950n pdej=950n  $ starver, 10 fins against the line's 8: Delta about 0.7 of a stage (11 fins gave 0.6 and a span of 5.4-5.9 % of T once the curve was straight, doc/notes/pi-b-dump.md)
Npid s1 ea sd vdd pmos_lvt nfin=10 l=21n asej=9180a adej=9180a psej=950n pdej=950n  $ switch, as wide as the starver
Nnid s1 ea sn vss nmos_rvt nfin=7 l=21n asej=6426a adej=6426a psej=665n pdej=665n  $ switch, as wide as the starver
Nnsd sn vbn vss vss nmos_rvt nfin=7 l=42n asej=6426a adej=6426a psej=665n pdej=665n  $ starver, 7 fins against the line's 6: one fin less than Npsd's share, so the rising span (B's pull-down edge) meets the falling one
Nneb eb s1 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ restores a sharp edge: the B cell switches at s1's midpoint, not at its threshold
Npeb eb s1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n

* band bank on s1, the line's own units (spice/dl_stage.sp)
* No fixed capacitor: the stage's own load is already about the line's C0, so Delta keeps
* the same share of the stage delay from band 0 to band 15.
Nib0p bb0 b0 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static, smallest
Nib0n bb0 b0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib1p bb1 b1 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib1n bb1 b1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib2p bb2 b2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib2n bb2 b2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib3p bb3 b3 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib3n bb3 b3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nsm0 s1 b0 km0 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ one fin per unit, as the line
Ntm0 s1 bb0 km0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nhm0 km0 bb0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckm0 km0 vss {0.6f*cap_scale}  $ unit, as the line
Nsm1 s1 b1 km1 vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ bank switch, n half, weighted as the line's bit
Ntm1 s1 bb1 km1 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ bank switch, p half, as its n half
Nhm1 km1 bb1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckm1 km1 vss {1.37f*cap_scale}
Nsm2 s1 b2 km2 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ bank switch, n half, weighted as the line's bit
Ntm2 s1 bb2 km2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ bank switch, p half, as its n half
Nhm2 km2 bb2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckm2 km2 vss {2.9f*cap_scale}
Nsm3 s1 b3 km3 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ bank switch, n half, weighted as the line's bit
Ntm3 s1 bb3 km3 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ bank switch, p half, as its n half
Nhm3 km3 bb3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ keeper, smallest
Ckm3 km3 vss {6.0f*cap_scale}

* mixing cells
* A's sources and B's NMOS source sit on mix with their switches at the rails, so no
* internal node shares charge with mix at an edge. B's PMOS path has its ea switch on mix:
* with it at the rail, the nodes between kept discharging into mix through the source for
* the whole falling ramp and bent the rising delay curve (doc/notes/pi-b-dump.md).
* B conducts only while A drives the same way: the cells never fight between the edges.
Npta mix vpa qpa vdd pmos_rvt nfin=24 l=42n asej=22032a adej=22032a psej=2280n pdej=2280n  $ source, 1:1 with Ndpa; 24 fins keep it saturated to mid-rail at full current
Npia qpa ea vdd vdd pmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ switch
Nnta mix vna qna vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ source, 1:1 with Nda (lvt as Nda)
Nnia qna ea vss vss nmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ switch
Nptb qpb vpb xpb vdd pmos_rvt nfin=24 l=42n asej=22032a adej=22032a psej=2280n pdej=2280n  $ source, 1:1 with Ndpb, between its two switches
Npib xpb eb vdd vdd pmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ B's edge, at the rail as A's switch
Npcb mix ea qpb vdd pmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ only while A pulls up; on mix, so it cuts B off at A's falling edge with no charge left to flow
Nntb mix vnb qnb vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ source, 1:1 with Ndb
Nnib qnb eb xnb vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ 6 fins, half of A's: qnb and xnb discharge into mix as it rises and add falling span (12 fins: +17 % over rising)
Nncb xnb ea vss vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ only while A pulls down; as Nnib
Cmix mix vss {4f*cap_scale}  $ with the devices' 7 fF: mix crosses after B's edge at code 0 and swings fully within half a period

* output
Nno out mix vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ drives the combiner's 4/4 input and the p-wire
Npo out mix vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Cwout out vss {1.0f*wire_scale*cap_scale}  $ p-wire

* DAC reference: the line's current over the band's load, so the mix ramp tracks T
Nref vr vbn vss vss nmos_rvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n  $ two thirds of the line's starving current
Nrd vr vr vdd vdd pmos_rvt nfin=96 l=42n asej=88128a adej=88128a psej=9120n pdej=9120n  $ diode, 6 units of 16 fins: a DAC fin carries 1/(96 + 16 k) of Nref, as bias's Icp law
Nrd0 dr0 vr vdd vdd pmos_rvt nfin=16 l=42n asej=14688a adej=14688a psej=1520n pdej=1520n  $ band unit, in while b0 is high
Nrs0 vr bb0 dr0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ switch, one fin per 16
Nrd1 dr1 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nrs1 vr bb1 dr1 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nrd2 dr2 vr vdd vdd pmos_rvt nfin=64 l=42n asej=58752a adej=58752a psej=6080n pdej=6080n
Nrs2 vr bb2 dr2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nrd3 dr3 vr vdd vdd pmos_rvt nfin=128 l=42n asej=117504a adej=117504a psej=12160n pdej=12160n
Nrs3 vr bb3 dr3 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n

* diodes: each source on mix copies its diode through a matching switch drop
Nda vna vna sa vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ I_A; lvt keeps vna and vnb low, so the NMOS steering switches pass them at ss (rvt lost 10 LSB of B at code 224, 125 C)
Nca vpa vna sa vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ I_A to the PMOS diode
Nsa sa vdd vss vss nmos_slvt nfin=24 l=21n asej=22032a adej=22032a psej=2280n pdej=2280n  $ on, twice the A switch for twice its current: the same drop
Ndpa vpa vpa spa vdd pmos_rvt nfin=24 l=42n asej=22032a adej=22032a psej=2280n pdej=2280n
Nspa spa vss vdd vdd pmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ on, as the A switch
Ndb vnb vnb sb vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ I_B
Ncb vpb vnb sb vss nmos_lvt nfin=20 l=42n asej=18360a adej=18360a psej=1900n pdej=1900n  $ I_B to the PMOS diode
Nsb sb vdd vss vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ on, the B pair's drop (two 6-fin switches in series) at twice its current
Ndpb vpb vpb spb vdd pmos_rvt nfin=24 l=42n asej=22032a adej=22032a psej=2280n pdej=2280n
Nspb spb vss vdd vdd pmos_slvt nfin=12 l=21n asej=11016a adej=11016a psej=1140n pdej=1140n  $ on, as Npib: the only switch between B's PMOS source and vdd

* code DAC: each unit steered at DC to the A diode (bit low) or the B diode (bit high)
Nfa vna vr vdd vdd pmos_rvt nfin=48 l=42n asej=44064a adej=44064a psej=4560n pdej=4560n  $ bleed: A's diode never idles; 48 LSB narrow its voltage range and the tails' copy error with it
Nfb vnb vr vdd vdd pmos_rvt nfin=48 l=42n asej=44064a adej=44064a psej=4560n pdej=4560n  $ bleed, as Nfa

* binary units
Nl0 dl0 vr vdd vdd pmos_rvt nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ 1 LSB
Nl0a vna c0 dl0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to A; PMOS one fin per 8 LSB
Nl0b vnb c0 dl0 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ to B; NMOS one per 4 LSB: at one per 8, 16 LSB sat 0.10 V over vnb at ss, -40 C (doc/notes/pi-carry-cold.md)
Nl1 dl1 vr vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 LSB
Nl1a vna c1 dl1 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nl1b vnb c1 dl1 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nl2 dl2 vr vdd vdd pmos_rvt nfin=4 l=42n asej=3672a adej=3672a psej=380n pdej=380n  $ 4 LSB
Nl2a vna c2 dl2 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nl2b vnb c2 dl2 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nl3 dl3 vr vdd vdd pmos_rvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n  $ 8 LSB
Nl3a vna c3 dl3 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nl3b vnb c3 dl3 vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl4 dl4 vr vdd vdd pmos_rvt nfin=16 l=42n asej=14688a adej=14688a psej=1520n pdej=1520n  $ 16 LSB
Nl4a vna c4 dl4 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl4b vnb c4 dl4 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n

* thermometer units of 32 LSB: unit k goes to B when c7..c5 >= k
* Each unit passes exactly one switch to A or B, so no carry depends on a series stack
* (three series NMOS with 0.25 V of drive lost unit 7 at ss, -40 C: doc/notes/pi-carry-cold.md).
* Every unit, as every binary unit, has its PMOS switch on A and its NMOS on B: units with
* the opposite polarity made their carries 1.2 to 1.5 LSB on rising edges.
Nm1 dm1 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n  $ 32 LSB
Nm2 dm2 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nm3 dm3 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nm4 dm4 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nm5 dm5 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nm6 dm6 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
Nm7 dm7 vr vdd vdd pmos_rvt nfin=32 l=42n asej=29376a adej=29376a psej=3040n pdej=3040n
N1a vna t1l dm1 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ to A while the line is low; one fin per 8 LSB
N1b vnb t1l dm1 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ to B while it is high; one fin per 4 LSB, as the binary units'
N2a vna t2l dm2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N2b vnb t2l dm2 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
N3a vna t3l dm3 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N3b vnb t3l dm3 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
N4a vna c7 dm4 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N4b vnb c7 dm4 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
N5a vna t5l dm5 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N5b vnb t5l dm5 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
N6a vna t6l dm6 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N6b vnb t6l dm6 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
N7a vna t7l dm7 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
N7b vnb t7l dm7 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n

* thermometer lines t1l..t7l, static, smallest devices (t4l is c7)
* u2b and u6b are a NOR2 and a NAND2 of c6, c7; u3b shares u2b's c7 PMOS (xp7) and u5b
* u6b's c7 NMOS (xn7). Where a shared node floats, every output it reaches is driven to
* the same level, so nothing fights.
Ng2p7 xp7 c7 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ u2b = not (c6 or c7)
Ng2p6 u2b c6 xp7 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng2n6 u2b c6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng2n7 u2b c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng6n7 xn7 c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ u6b = not (c6 c7)
Ng6n6 u6b c6 xn7 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng6p6 u6b c6 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng6p7 u6b c7 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng3p6 u3b c6 xp7 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ u3b = not (c7 or c6 c5)
Ng3p5 u3b c5 xp7 vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng3n7 u3b c7 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng3n6 u3b c6 x3n vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng3n5 x3n c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng5n6 u5b c6 xn7 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ u5b = not (c7 (c6 or c5))
Ng5n5 u5b c5 xn7 vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng5p7 u5b c7 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng5p6 x5p c6 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng5p5 u5b c5 x5p vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nc5p c5b c5 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ not c5
Nc5n c5b c5 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng1p5 t1l c5b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ t1l = c5 or t2l: a NAND2 of c5b, u2b
Ng1p2 t1l u2b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng1n5 t1l c5b x1n vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng1n2 x1n u2b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng7n5 t7l c5b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ t7l = c5 t6l: a NOR2 of c5b, u6b
Ng7n6 t7l u6b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng7p5 x7p c5b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng7p6 t7l u6b x7p vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni2p t2l u2b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ line drivers
Ni2n t2l u2b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni3p t3l u3b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni3n t3l u3b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni5p t5l u5b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni5n t5l u5b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni6p t6l u6b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ni6n t6l u6b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n

* wire loads
Cwn1 n1 vss {0.15f*wire_scale*cap_scale}
Cwea ea vss {0.15f*wire_scale*cap_scale}
Cwsd sd vss {0.15f*wire_scale*cap_scale}
Cwsn sn vss {0.15f*wire_scale*cap_scale}
Cws1 s1 vss {0.15f*wire_scale*cap_scale}
Cweb eb vss {0.15f*wire_scale*cap_scale}
Cwbb0 bb0 vss {0.15f*wire_scale*cap_scale}
Cwbb1 bb1 vss {0.15f*wire_scale*cap_scale}
Cwbb2 bb2 vss {0.15f*wire_scale*cap_scale}
Cwbb3 bb3 vss {0.15f*wire_scale*cap_scale}
Cwkm0 km0 vss {0.15f*wire_scale*cap_scale}
Cwkm1 km1 vss {0.15f*wire_scale*cap_scale}
Cwkm2 km2 vss {0.15f*wire_scale*cap_scale}
Cwkm3 km3 vss {0.15f*wire_scale*cap_scale}
Cwqpa qpa vss {0.15f*wire_scale*cap_scale}
Cwqna qna vss {0.15f*wire_scale*cap_scale}
Cwqpb qpb vss {0.15f*wire_scale*cap_scale}
Cwxpb xpb vss {0.15f*wire_scale*cap_scale}
Cwxnb xnb vss {0.15f*wire_scale*cap_scale}
Cwqnb qnb vss {0.15f*wire_scale*cap_scale}
Cwmix mix vss {0.15f*wire_scale*cap_scale}
Cwdr0 dr0 vss {0.15f*wire_scale*cap_scale}
Cwdr1 dr1 vss {0.15f*wire_scale*cap_scale}
Cwdr2 dr2 vss {0.15f*wire_scale*cap_scale}
Cwdr3 dr3 vss {0.15f*wire_scale*cap_scale}
Cwsa sa vss {0.15f*wire_scale*cap_scale}
Cwspa spa vss {0.15f*wire_scale*cap_scale}
Cwsb sb vss {0.15f*wire_scale*cap_scale}
Cwspb spb vss {0.15f*wire_scale*cap_scale}
Cwvr vr vss {0.15f*wire_scale*cap_scale}
Cwvna vna vss {0.15f*wire_scale*cap_scale}
Cwvpa vpa vss {0.15f*wire_scale*cap_scale}
Cwvnb vnb vss {0.15f*wire_scale*cap_scale}
Cwvpb vpb vss {0.15f*wire_scale*cap_scale}
Cwdl0 dl0 vss {0.15f*wire_scale*cap_scale}
Cwdl1 dl1 vss {0.15f*wire_scale*cap_scale}
Cwdl2 dl2 vss {0.15f*wire_scale*cap_scale}
Cwdl3 dl3 vss {0.15f*wire_scale*cap_scale}
Cwdl4 dl4 vss {0.15f*wire_scale*cap_scale}
Cwdm1 dm1 vss {0.15f*wire_scale*cap_scale}
Cwdm2 dm2 vss {0.15f*wire_scale*cap_scale}
Cwdm3 dm3 vss {0.15f*wire_scale*cap_scale}
Cwdm4 dm4 vss {0.15f*wire_scale*cap_scale}
Cwdm5 dm5 vss {0.15f*wire_scale*cap_scale}
Cwdm6 dm6 vss {0.15f*wire_scale*cap_scale}
Cwdm7 dm7 vss {0.15f*wire_scale*cap_scale}
Cwu2b u2b vss {0.15f*wire_scale*cap_scale}
Cwu3b u3b vss {0.15f*wire_scale*cap_scale}
Cwu5b u5b vss {0.15f*wire_scale*cap_scale}
Cwu6b u6b vss {0.15f*wire_scale*cap_scale}
Cwxp7 xp7 vss {0.15f*wire_scale*cap_scale}
Cwxn7 xn7 vss {0.15f*wire_scale*cap_scale}
Cwx3n x3n vss {0.15f*wire_scale*cap_scale}
Cwx5p x5p vss {0.15f*wire_scale*cap_scale}
Cwc5b c5b vss {0.15f*wire_scale*cap_scale}
Cwx1n x1n vss {0.15f*wire_scale*cap_scale}
Cwx7p x7p vss {0.15f*wire_scale*cap_scale}
Cwt1l t1l vss {0.15f*wire_scale*cap_scale}
Cwt2l t2l vss {0.15f*wire_scale*cap_scale}
Cwt3l t3l vss {0.15f*wire_scale*cap_scale}
Cwt5l t5l vss {0.15f*wire_scale*cap_scale}
Cwt6l t6l vss {0.15f*wire_scale*cap_scale}
Cwt7l t7l vss {0.15f*wire_scale*cap_scale}

.ends pi
