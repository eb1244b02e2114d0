* fl_detect: false-lock detector, four levels from rising line edges sampled on a line-like clock (Tomtapline)
*
* Ports: ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 vdd vss
*   ref        free-running reference from refbuf, rising edges used
*   t2..t8     line taps; each drives one 2/2-fin rvt inverter here and nothing else,
*              as pi_load, so the lead loads the odd taps alike (t2 is used by nothing
*              but its inverter)
*   vbn vbp    the line's starving biases; b0..b3 its band code
*   en         low holds q = 0000 (the sampling flops' reset) and every latch cleared
*   q0..q3     the code, through kit inverters; asynchronous to the logic's clock
*
* The law (x = D/T; an edge's index j is its delay after the ref edge that launched it,
* in line stages of D/8: tap tm has j = m + 1):
*   sampling clock ck   ref through two dl_stage copies, j = 2
*   extension           t8 through four dl_stage copies, e2 at j = 11, e4 at j = 13 (fed
*                       a latch high from t8's rise to e2's, so it keeps every edge; it
*                       starts one gate after t8's input buffer)
*   L0 set t4, reset t6; L1 set t6, reset t8; L2 set t8, reset e2; L3 set e2, reset e4
* Each level is an SR latch set and reset by short pulses made from rising edges only
* (F8) and cleared by a pulse shortly after each sampling edge (no edges: 0000);
* qi = Li sampled by the rising ck. Li = 1 iff age(set) < age(reset), with
* age_j = frac((2 - j) x / 8) in periods. Codes q3 q2 q1 q0:
*   0100  true lock          x 0.89 .. 1.145
*   0000  stuck, no edge     x < 0.7275, no edges, en low
*   1000  line short         x 0.7275 .. 0.89
*   0010 1010 1001 0101 1101 1011 0110 1110 1101 1011 0111 1111
*         line long          x 1.145 .. 3.8 (harmonic side)
* A line that passes no edge reads 0000 (line short), whatever its delay.
* Every threshold is a fraction of T at every corner and reference (G3): the delays that
* shape the levels are dl_stage copies on the line's bias and band. The fixed delays (tap
* input buffer, pulse and latch gates, the clock buffer, the flops) are matched between
* the levels and ck as far as the gates allow; ck1 and ck2 carry a line tap's loads.
*
* Kit cells: DFFASRHQNx1 and INVx1 (_ASAP7_75t_R) only; the gates are own devices,
* because each kit cell comes with its extracted network (a DFFASRHQNx1 adds about 1,080
* nodes to the deck, a NAND2xp5 about 120).
* Devices: 178 own, six dl_stage copies, four pi_load and two tap_load (ck1 and ck2's
* loads), four DFFASRHQNx1 and four INVx1.
*
* Measured (schematic), bench falselock at tt, ss and ff (`signoff sim
* signoff/tomtapline.toml falselock --corner C` on commit 634f534; the whole line, refbuf,
* bias and this block, the code decoded by rtl/fl_decode.sv through d_cosim), both samples
* of every case equal, every code the law's but the one marked:
*   true lock, 45 % duty at -6.5 to -8.4 ps, 55 % at +5.0 to +6.6 ps, 0.7 and 1.2 GHz: 0100
*   harmonic: tt D/T 2.017, 1.955: 0101; 1.703, 1.696: 1001. ss 1.922, 1.936: 0101; 1.675,
*     1.678: 1001. ff 0.7 GHz 1.550 (band 15 at the slow rail, the longest line): 1010;
*     1.2 GHz 1.694: 1001, and about 2.0 (stage table): 0011, line long, where the line
*     loses its pulses before t8
*   stuck: tt 0.497, 0.596, 0.719: 0000. ss 0.479: 0000; 0.820 (1.2 GHz, the fast rail's
*     shortest line): 1000. ff 0.481, 0.496, 0.523: 0000
*   no edges (gate held): 0000 at both references, every corner
* The circuit before commit 084d12f (extension latch set from t8's pulse, ck1 and ck2 bare)
* read 0100 at ss for D/T 0.820: e2 rose 51 ps after t8 plus two stages and ck2 25-36 ps
* ahead of t1 (doc/notes/fl-extension-late.md).
* Block deck benches/blocks/fl_detect_tb.sp at tt on commit c21a95c (`python3
* benches/blocks/run.py fl_detect tt`; ideal taps on the detector's own stage delay, 125.6
* ps on band 3 at 0.35 V, 327.7 ps on band 15 at 0.30 V): D/T 0.9, 0.994, 1.0, 1.006 and
* 1.13 read 0100 (the law's boundary 1.143), 0.8 1000, 0.3 and 0.5 0000, 1.3 0010, 1.5
* 1010, 1.7 1001, 2.0 0101, 3.0 0101 (the law's 1110, still line long: the deck's taps sit
* on the first edge's stage delay, not the running one), taps held low or high 0000, en
* low 0000, both reads of each case alike; 73.6 uW in true lock (budget 0.2 mW). The
* harmonic bias's operating point warns 'gmin stepping failed' before source stepping finds
* it; run.py exited 1 on those warnings in that run, and since takes them as the warnings
* they are. Before commit 084d12f the same deck read 0010 at 1.13 and 76.5 uW.

.subckt fl_detect ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 vdd vss

* --- tap input buffers: one own inverter per even tap, exactly as pi_load -------------
Ni2n tb2 t2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi_load: every tap carries the same load
Ni2p tb2 t2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni4n tb4 t4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni4p tb4 t4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni6n tb6 t6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni6p tb6 t6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni8n tb8 t8 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ni8p tb8 t8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
* true polarity for the pulses (tb2's copy is a dummy, so tb2 is loaded as tb4 and tb6)
Nr2n tr2 tb2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ dummy
Nr2p tr2 tb2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nr4n tr4 tb4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins: its pulse gate and chain
Nr4p tr4 tb4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nr6n tr6 tb6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nr6p tr6 tb6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nr8n tr8 tb8 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as tr4
Nr8p tr8 tb8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* --- extension: t8 through four line-like stages --------------------------------------
* The stages take x, a latch set while t8 has just risen and reset by e2's pulse:
* x = NOT(xm AND (tb8 OR w8d)), xm = NAND3(p10, en, x). The set window is tb8 low (t8 high)
* with w8d still low (t8 rose less than five gates ago), so x rises one gate after tb8,
* as a tap's true-polarity gate does, and e2's reset ends x whatever t8 is doing. High
* from t8's rise to e2's: two stages wide at any duty. Fed t8 itself, a harmonic line's
* narrow high pulse died in the extension (1.2 GHz, D = 1.96 T, tt: 264 ps at t8, 80 ps at
* e2, none at e3); set from p8, e2 came two gates late (doc/notes/fl-harmonic-code.md).
Nxa x xm xx1 vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ 4 fins: x must fall within e2's pulse, or xm falls again and the latch sets (2 fins at tt: x fell 27 ps after xm rose, the pulse ended at 21 ps, and x stayed high)
Nxb xx1 tb8 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nxa
Nxk xx1 w8d vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nxa
Nxc x xm vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ holds x high
Nxd x tb8 xx4 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ 4 fins, two in series: the set edge into the first stage's 6+6 fins is as quick as a 2-fin inverter's
Nxl xx4 w8d vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nxe xm p10 xx2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ en low holds x low (one state at power-up)
Nxf xx2 en xx3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nxg xx3 x vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nxh xm p10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins: xm rises early in e2's pulse
Nxi xm en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nxj xm x vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
* the x gate's inputs on tb8, copied onto tb2, tb4, tb6 and ckb, so every input buffer
* carries the same load
Nd2n dd2 tb2 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ dummy: as Nxb
Nd2p dd2 tb2 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ dummy: as Nxd
Nd4n dd4 tb4 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nd4p dd4 tb4 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nd6n dd6 tb6 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nd6p dd6 tb6 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Ndkn ddk ckb vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Ndkp ddk ckb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Xe1 x   e1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xe2 e1  e2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xe3 e2  e3 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xe4 e3  e4 vbn vbp b0 b1 b2 b3 vdd vss dl_stage

* --- sampling clock: ref through two line-like stages, then four gates as a level's ---
Xc1 ref ck1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xc2 ck1 ck2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
* ck1 and ck2 loaded as a line tap (the next stage's input, a PI's input and its copy,
* the pfd's copy): bare, the two stages ran 25-36 ps ahead of t1 at ss, 1.2 GHz (scratch
* runs of bench falselock's case decks), so the sample came early against the taps
Xlc1a ck1 vdd vss pi_load
Xlc1b ck1 vdd vss pi_load
Xlc1t ck1 vdd vss tap_load
Xlc2a ck2 vdd vss pi_load
Xlc2b ck2 vdd vss pi_load
Xlc2t ck2 vdd vss tap_load
Nc2n cdn ck2 vss vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ dummy: a next stage's input switch (dl_stage Nni1)
Nc2p cdn ck2 vdd vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ dummy: as dl_stage Npi1
* four gates, as a tap's way to its level: input buffer, true polarity, pulse, latch
Nk1n ckb ck2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as a tap input buffer
Nk1p ckb ck2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nk2n ck3 ckb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as tr4
Nk2p ck3 ckb vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nk3n ck4 ck3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ stands for the pulse gate
Nk3p ck4 ck3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nk4n ck ck4 vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ stands for the latch gate; 4 fins: four flop clocks and the clear
Nk4p ck ck4 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n

* --- rising-edge pulses, active low: p = NAND(s, s through five inverters) -----------
* Low for five gate delays after s rises, never on its fall: wider than the latch's
* two-gate loop at every corner (three left l0 set for 13 ps at tt, then lost).
* s is the true-polarity tap (tr4, tr6, tr8), e2 or e4; the clear is the same pulse
* from ck two inverters late (after the flops' hold).
Nw4an w4a tr4 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ smallest: a delay
Nw4ap w4a tr4 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4bn w4b w4a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4bp w4b w4a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4cn w4c w4b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4cp w4c w4b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4dn w4d w4c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4dp w4d w4c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4en w4e w4d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw4ep w4e w4d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng4a p4 tr4 g4x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins: drives two latch gates
Ng4b g4x w4e vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng4c p4 tr4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng4d p4 w4e vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nw6an w6a tr6 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6ap w6a tr6 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6bn w6b w6a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6bp w6b w6a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6cn w6c w6b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6cp w6c w6b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6dn w6d w6c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6dp w6d w6c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6en w6e w6d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw6ep w6e w6d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng6a p6 tr6 g6x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng6b g6x w6e vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng6c p6 tr6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng6d p6 w6e vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nw8an w8a tr8 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8ap w8a tr8 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8bn w8b w8a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8bp w8b w8a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8cn w8c w8b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8cp w8c w8b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8dn w8d w8c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8dp w8d w8c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8en w8e w8d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw8ep w8e w8d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng8a p8 tr8 g8x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng8b g8x w8e vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng8c p8 tr8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng8d p8 w8e vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nw10an w10a e2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10ap w10a e2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10bn w10b w10a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10bp w10b w10a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10cn w10c w10b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10cp w10c w10b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10dn w10d w10c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10dp w10d w10c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10en w10e w10d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw10ep w10e w10d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng10a p10 e2 g10x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng10b g10x w10e vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng10c p10 e2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng10d p10 w10e vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nw12an w12a e4 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12ap w12a e4 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12bn w12b w12a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12bp w12b w12a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12cn w12c w12b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12cp w12c w12b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12dn w12d w12c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12dp w12d w12c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12en w12e w12d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw12ep w12e w12d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng12a p12 e4 g12x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng12b g12x w12e vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng12c p12 e4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ng12d p12 w12e vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nh1n ch ck vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ smallest: a delay
Nh1p ch ck vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nh2n cd ch vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ drives the clear's chain and gate
Nh2p cd ch vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nw0an w0a cd vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0ap w0a cd vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0bn w0b w0a vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0bp w0b w0a vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0cn w0c w0b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0cp w0c w0b vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0dn w0d w0c vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0dp w0d w0c vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0en w0e w0d vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nw0ep w0e w0d vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
* clr = NOT((cd AND w0e) OR NOT en): the clear, and held while en is low, so that every
* latch has one state at the operating point and the code restarts from 0000
Nen en_b en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static
Nep en_b en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ng0a clr cd g0x vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ 3 fins: drives the four latches' NAND3
Ng0b g0x w0e vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Ng0e clr en_b vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static hold, smallest
Ng0c g0y cd vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ 3 fins: in series with the en device
Ng0d g0y w0e vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Ng0f clr en_b g0y vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n

* --- levels: NAND latches; l = NAND(set pulse, m), m = NAND3(reset pulse, clr, l) ----
* set reaches l through one gate, reset and clear through two
Nl0a l0 p4 l0x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins: a flop's D and the NAND3
Nl0b l0x m0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl0c l0 p4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl0d l0 m0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm0a m0 p6 m0x vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ 3 in series at 3 fins, as the pulse gates' 2
Nm0b m0x clr m0y vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm0c m0y l0 vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm0d m0 p6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm0e m0 clr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm0f m0 l0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl1a l1 p6 l1x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl1b l1x m1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl1c l1 p6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl1d l1 m1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm1a m1 p8 m1x vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm1b m1x clr m1y vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm1c m1y l1 vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm1d m1 p8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm1e m1 clr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm1f m1 l1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl2a l2 p8 l2x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl2b l2x m2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl2c l2 p8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl2d l2 m2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm2a m2 p10 m2x vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm2b m2x clr m2y vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm2c m2y l2 vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm2d m2 p10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm2e m2 clr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm2f m2 l2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl3a l3 p10 l3x vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl3b l3x m3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl3c l3 p10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nl3d l3 m3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm3a m3 p12 m3x vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm3b m3x clr m3y vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm3c m3y l3 vss vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n
Nm3d m3 p12 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm3e m3 clr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nm3f m3 l3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* --- sampling flops: D = level, reset while en is low; q = QN inverted = the level ----
Xs0 vss vdd ck l0 en vdd qn0 DFFASRHQNx1_ASAP7_75t_R
Xs1 vss vdd ck l1 en vdd qn1 DFFASRHQNx1_ASAP7_75t_R
Xs2 vss vdd ck l2 en vdd qn2 DFFASRHQNx1_ASAP7_75t_R
Xs3 vss vdd ck l3 en vdd qn3 DFFASRHQNx1_ASAP7_75t_R
Xo0 vss vdd qn0 q0 INVx1_ASAP7_75t_R
Xo1 vss vdd qn1 q1 INVx1_ASAP7_75t_R
Xo2 vss vdd qn2 q2 INVx1_ASAP7_75t_R
Xo3 vss vdd qn3 q3 INVx1_ASAP7_75t_R

* --- wire loads of the nets driven here ----------------------------------------------
Cwen en_b vss {0.15f*wire_scale*cap_scale}
Cwg0y g0y vss {0.15f*wire_scale*cap_scale}
Cwx x vss {0.15f*wire_scale*cap_scale}
Cwxm xm vss {0.15f*wire_scale*cap_scale}
Cwx1 xx1 vss {0.15f*wire_scale*cap_scale}
Cwx2 xx2 vss {0.15f*wire_scale*cap_scale}
Cwx3 xx3 vss {0.15f*wire_scale*cap_scale}
Cwx4 xx4 vss {0.15f*wire_scale*cap_scale}
Cwd2 dd2 vss {0.15f*wire_scale*cap_scale}
Cwd4 dd4 vss {0.15f*wire_scale*cap_scale}
Cwd6 dd6 vss {0.15f*wire_scale*cap_scale}
Cwdk ddk vss {0.15f*wire_scale*cap_scale}
Cwcd cdn vss {0.15f*wire_scale*cap_scale}
Cw1 tb2 vss {0.15f*wire_scale*cap_scale}
Cw2 tb4 vss {0.15f*wire_scale*cap_scale}
Cw3 tb6 vss {0.15f*wire_scale*cap_scale}
Cw4 tb8 vss {0.15f*wire_scale*cap_scale}
Cw5 tr2 vss {0.15f*wire_scale*cap_scale}
Cw6 tr4 vss {0.15f*wire_scale*cap_scale}
Cw7 tr6 vss {0.15f*wire_scale*cap_scale}
Cw8 tr8 vss {0.15f*wire_scale*cap_scale}
Cw9 ckb vss {0.15f*wire_scale*cap_scale}
Cw10 ck3 vss {0.15f*wire_scale*cap_scale}
Cw11 ck4 vss {0.15f*wire_scale*cap_scale}
Cw12 ck vss {0.15f*wire_scale*cap_scale}
Cw13 w4a vss {0.15f*wire_scale*cap_scale}
Cw14 w4b vss {0.15f*wire_scale*cap_scale}
Cw15 w4c vss {0.15f*wire_scale*cap_scale}
Cw16 w4d vss {0.15f*wire_scale*cap_scale}
Cw17 w4e vss {0.15f*wire_scale*cap_scale}
Cw18 g4x vss {0.15f*wire_scale*cap_scale}
Cw19 p4 vss {0.15f*wire_scale*cap_scale}
Cw20 w6a vss {0.15f*wire_scale*cap_scale}
Cw21 w6b vss {0.15f*wire_scale*cap_scale}
Cw22 w6c vss {0.15f*wire_scale*cap_scale}
Cw23 w6d vss {0.15f*wire_scale*cap_scale}
Cw24 w6e vss {0.15f*wire_scale*cap_scale}
Cw25 g6x vss {0.15f*wire_scale*cap_scale}
Cw26 p6 vss {0.15f*wire_scale*cap_scale}
Cw27 w8a vss {0.15f*wire_scale*cap_scale}
Cw28 w8b vss {0.15f*wire_scale*cap_scale}
Cw29 w8c vss {0.15f*wire_scale*cap_scale}
Cw30 w8d vss {0.15f*wire_scale*cap_scale}
Cw31 w8e vss {0.15f*wire_scale*cap_scale}
Cw32 g8x vss {0.15f*wire_scale*cap_scale}
Cw33 p8 vss {0.15f*wire_scale*cap_scale}
Cw34 w10a vss {0.15f*wire_scale*cap_scale}
Cw35 w10b vss {0.15f*wire_scale*cap_scale}
Cw36 w10c vss {0.15f*wire_scale*cap_scale}
Cw37 w10d vss {0.15f*wire_scale*cap_scale}
Cw38 w10e vss {0.15f*wire_scale*cap_scale}
Cw39 g10x vss {0.15f*wire_scale*cap_scale}
Cw40 p10 vss {0.15f*wire_scale*cap_scale}
Cw41 w12a vss {0.15f*wire_scale*cap_scale}
Cw42 w12b vss {0.15f*wire_scale*cap_scale}
Cw43 w12c vss {0.15f*wire_scale*cap_scale}
Cw44 w12d vss {0.15f*wire_scale*cap_scale}
Cw45 w12e vss {0.15f*wire_scale*cap_scale}
Cw46 g12x vss {0.15f*wire_scale*cap_scale}
Cw47 p12 vss {0.15f*wire_scale*cap_scale}
Cw48 w0a vss {0.15f*wire_scale*cap_scale}
Cw49 w0b vss {0.15f*wire_scale*cap_scale}
Cw50 w0c vss {0.15f*wire_scale*cap_scale}
Cw51 w0d vss {0.15f*wire_scale*cap_scale}
Cw52 w0e vss {0.15f*wire_scale*cap_scale}
Cw53 g0x vss {0.15f*wire_scale*cap_scale}
Cw54 clr vss {0.15f*wire_scale*cap_scale}
Cw55 ch vss {0.15f*wire_scale*cap_scale}
Cw56 cd vss {0.15f*wire_scale*cap_scale}
Cw57 l0x vss {0.15f*wire_scale*cap_scale}
Cw58 l0 vss {0.15f*wire_scale*cap_scale}
Cw59 m0x vss {0.15f*wire_scale*cap_scale}
Cw60 m0y vss {0.15f*wire_scale*cap_scale}
Cw61 m0 vss {0.15f*wire_scale*cap_scale}
Cw62 l1x vss {0.15f*wire_scale*cap_scale}
Cw63 l1 vss {0.15f*wire_scale*cap_scale}
Cw64 m1x vss {0.15f*wire_scale*cap_scale}
Cw65 m1y vss {0.15f*wire_scale*cap_scale}
Cw66 m1 vss {0.15f*wire_scale*cap_scale}
Cw67 l2x vss {0.15f*wire_scale*cap_scale}
Cw68 l2 vss {0.15f*wire_scale*cap_scale}
Cw69 m2x vss {0.15f*wire_scale*cap_scale}
Cw70 m2y vss {0.15f*wire_scale*cap_scale}
Cw71 m2 vss {0.15f*wire_scale*cap_scale}
Cw72 l3x vss {0.15f*wire_scale*cap_scale}
Cw73 l3 vss {0.15f*wire_scale*cap_scale}
Cw74 m3x vss {0.15f*wire_scale*cap_scale}
Cw75 m3y vss {0.15f*wire_scale*cap_scale}
Cw76 m3 vss {0.15f*wire_scale*cap_scale}
Cw77 qn0 vss {0.15f*wire_scale*cap_scale}
Cw78 qn1 vss {0.15f*wire_scale*cap_scale}
Cw79 qn2 vss {0.15f*wire_scale*cap_scale}
Cw80 qn3 vss {0.15f*wire_scale*cap_scale}
Cw81 q0 vss {0.15f*wire_scale*cap_scale}
Cw82 q1 vss {0.15f*wire_scale*cap_scale}
Cw83 q2 vss {0.15f*wire_scale*cap_scale}
Cw84 q3 vss {0.15f*wire_scale*cap_scale}

.ends fl_detect
