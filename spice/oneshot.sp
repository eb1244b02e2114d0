* Band-probe one-shot
*
* Ports: the plan lists ref arm t8 gate early. run is the logic's release: high holds gate
* low, so every edge passes (lock). vbn, vbp and b0..b3 bias the line stage that makes the
* sampling clock ck from ref, so ck is line-like.
*
* ck is ref through one dl_stage loaded as a line tap; ref drives nothing else here.
* refbuf's ref path matches its rline path, so the rising ck after the released edge comes
* T after t0 on the line's stage delay. a1 samples arm on the falling ck, a2 and a3 follow
* on the rising ck. arm moves about 150 ps after a ref_in edge (refdiv and the logic's
* flop), so the falling ck is clear of it while ref_in to ck is under T/2.
* openb = NAND(a2, not a3) is low for one ck period from the first rising ck that sees
* arm. gate = NOR(open, run) falls just after that edge and rises just after the next, and
* refbuf, which latches gate while ref_in is low, passes the one rising edge between them.
* gate moved 156 ps after the rising ck (tt, 1.2 GHz, scratch run), so it stays 40 ps clear
* of the next ref_in edge while ref_in to ck is under T - 0.2 ns.
* While openb is low, rt is held low, which clears early. rs rises on the rising ck after
* the released edge (the sampling instant) and rt on t8, each through an inverter as
* pi_load, a NOR2 with run and a kit flop's clock to QN. The cross-coupled NAND2 pair keeps
* the first, and early = 1 when t8 came first; it holds until the next probe. A line
* longer than T reads 0 however long, because only one edge was released.
* Off in lock: run high stops the two flops before the arbiter; the stage, its three
* inverters and the three arm flops keep running on ck.
* Kit cells: DFFASRHQNx1 and INVx1 (_ASAP7_75t_R). Devices: 36 own, one dl_stage, one
* tap_load, five DFFASRHQNx1, two INVx1.
*
* Block deck benches/blocks/oneshot_tb.sp, `python3 benches/blocks/run.py oneshot C` at
* tt, ss and ff, 2026-12-21, schematic: refbuf, the bias, t0 from rline through a stage,
* t8 from a timed ramp through a stage (t0 and t8 loaded as taps), arm 150 ps after a
* ref_in edge, 50 % reference duty; band 7 at 0.7 GHz and band 2 at 1.2 GHz, both at
* vctrl 0.35 V (stage 171 and 104 ps at tt). 22 runs a corner, 570-610 CPU-s; every case
* right at every corner:
*   D/T 0.90 and 0.97 read early 1; 1.03, 1.10, 1.60 and 2.30 read 0, at 0.7 and 1.2 GHz,
*   with one rising rline edge per probe
*   two probes, D/T 0.9 then 1.1, arm high for six periods the second time: early 1 held
*   until the second probe, cleared by it, then 0; one rline edge each
*   run high: five rline edges in five periods, gate under 0.7 mV
*   corner   flip at 1.2 GHz, D - T    ck - t0       run high, 0.7 / 1.2 GHz
*   tt       +1.01 ps (+0.12 % of T)   1.7-1.8 ps    13.4 / 18.0 uW (19.1 / 25.7 uA)
*   ss       +1.65 ps (+0.20 %)        2.5-2.6 ps    14.2 / 18.1 uW
*   ff       +1.15 ps (+0.14 %)        1.3 ps        14.0 / 19.7 uW
* The flip is from six bisection runs (bracket under 0.8 ps). Most of its offset is ck
* running behind t0: ref carries fl_detect's stage input beside this block's, rline
* carries only the line's first stage. The deck's stages are set by band and vctrl, not
* by D (0.08-0.17 T over the corners); a real line of 2.3 T has stages of 0.29 T, for
* which the margins above are by arithmetic, not run. Not run: doubled wire loads, threshold mismatch, other reference duties, other
* arm timings, refdiv's flop clocks on ref, power during a probe.
* What failed on the way: the first cut sampled its window through a flop that t8 did not
* pass (doc/notes/oneshot-sampling-offset.md); the deck found no operating point at ff
* with run low (doc/notes/oneshot-ff-operating-point.md); and the first full ss run, at
* 1.2 GHz, read the clear 0.5 T after the ref_in edge whose ck starts the second probe and
* found early still 1: it fell before 1.25 T, where the deck reads it now (the bench's
* instant, not the block; every other figure of that run equals the one above).

.subckt oneshot ref arm run t8 vbn vbp b0 b1 b2 b3 gate early vdd vss

* sampling clock: ref through one line stage, loaded as a line tap
Xc ref ck vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xlt ck vdd vss tap_load
Ncdn cdn ck vss vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ dummy: a next stage's input (dl_stage Nni1)
Ncdp cdn ck vdd vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ dummy: as dl_stage Npi1

* sequencing clocks: cks rises on the falling ck, ckq on the rising one
Nksn cks ck vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi_load: the tap's PI input
Nksp cks ck vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nkqn ckq cks vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins: two flop clocks
Nkqp ckq cks vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* arm edge: a1 on the falling ck, a2 and a3 on the rising one
Xf1 vss vdd cks arm vdd vdd a1n DFFASRHQNx1_ASAP7_75t_R
Xf2 vss vdd ckq a1n vdd vdd a2 DFFASRHQNx1_ASAP7_75t_R
Xf3 vss vdd ckq a2 vdd vdd a3n DFFASRHQNx1_ASAP7_75t_R

* openb = NAND(a2, not a3): low for one ck period after the first edge that sees arm
Nnaa openb a2 nax vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins in series: as quick as a 1-fin inverter
Nnab nax a3n vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnac openb a2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnad openb a3n vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nopn open openb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ smallest
Nopp open openb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n

* gate = NOR(open, run)
Ngna gate open vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ smallest: refbuf's latch input
Ngnb gate run vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ngpa gx run vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins in series
Ngpb gate open gx vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* The sampling instant and t8 reach the arbiter through the same gates: an inverter as
* pi_load, a NOR2 with run, a flop's clock to QN. Their offsets cancel at every corner.
* sampling path
Nkbn ckb ck vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi_load: the tap's PI-input copy
Nkbp ckb ck vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nkwa ckw ckb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ one flop clock; also stops it while run is high
Nkwb ckw run vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nkwc ckx run vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins in series
Nkwd ckw ckb ckx vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xfw vss vdd ckw open vdd vdd rs DFFASRHQNx1_ASAP7_75t_R

* t8 path
Ni8n tb8 t8 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi_load
Ni8p tb8 t8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nt8a t8c tb8 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Nkwa
Nt8b t8c run vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nt8c t8x run vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nkwc
Nt8d t8c tb8 t8x vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xfs vss vdd t8c vss vdd openb rt DFFASRHQNx1_ASAP7_75t_R

* arbiter: the first of rs and rt to rise wins; yb = NAND(rt, xb) low means t8 first
* rt is held low from the probe's start, so yb is high (early 0) until t8 wins.
Nxa xb rs xx vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2 fins in series; the two halves alike
Nxb xx yb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nxc xb rs vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nxd xb yb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nya yb rt yx vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nxa
Nyb yx xb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nyc yb rt vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nyd yb xb vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Xoe vss vdd yb early INVx1_ASAP7_75t_R
Xox vss vdd xb xd INVx1_ASAP7_75t_R  $ dummy: loads xb as early's inverter loads yb

* wire loads of the nets driven here
Cw1 cdn vss {0.15f*wire_scale*cap_scale}
Cw2 cks vss {0.15f*wire_scale*cap_scale}
Cw3 ckq vss {0.15f*wire_scale*cap_scale}
Cw4 a1n vss {0.15f*wire_scale*cap_scale}
Cw5 a2 vss {0.15f*wire_scale*cap_scale}
Cw6 a3n vss {0.15f*wire_scale*cap_scale}
Cw7 nax vss {0.15f*wire_scale*cap_scale}
Cw8 openb vss {0.15f*wire_scale*cap_scale}
Cw9 open vss {0.15f*wire_scale*cap_scale}
Cw10 gx vss {0.15f*wire_scale*cap_scale}
Cw11 gate vss {0.15f*wire_scale*cap_scale}
Cw12 ckb vss {0.15f*wire_scale*cap_scale}
Cw13 ckx vss {0.15f*wire_scale*cap_scale}
Cw14 ckw vss {0.15f*wire_scale*cap_scale}
Cw15 rs vss {0.15f*wire_scale*cap_scale}
Cw16 tb8 vss {0.15f*wire_scale*cap_scale}
Cw17 t8x vss {0.15f*wire_scale*cap_scale}
Cw18 t8c vss {0.15f*wire_scale*cap_scale}
Cw19 rt vss {0.15f*wire_scale*cap_scale}
Cw20 xb vss {0.15f*wire_scale*cap_scale}
Cw21 xx vss {0.15f*wire_scale*cap_scale}
Cw22 yb vss {0.15f*wire_scale*cap_scale}
Cw23 yx vss {0.15f*wire_scale*cap_scale}
Cw24 xd vss {0.15f*wire_scale*cap_scale}
Cw25 early vss {0.15f*wire_scale*cap_scale}

.ends oneshot
