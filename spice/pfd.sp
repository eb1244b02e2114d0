* Phase-frequency detector

.subckt pfd ref fb en clr up upb dn dnb slip vdd vss

* input squarers, the same on ref and fb
* ref (t0) comes from refbuf with a fast edge, fb (t8) from a starved stage with a slow
* one. A low first threshold sees the slow edge about as early, from its 50 % point, as
* the fast one, so both flops get equal, fast clocks at equal delays.
Nran  ra    ref   vss   vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ low threshold: slvt NMOS
Nrap  ra    ref   vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ against rvt PMOS, 3:2
Nrcn  rck   ra    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ restores the edge for the UP clock
Nrcp  rck   ra    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcn
Nsan  sa    ref   vss   vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nran, for the start flop
Nsap  sa    ref   vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nrap
Nscn  ack   sa    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcn
Nscp  ack   sa    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcp
Nfan  fa    fb    vss   vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nran
Nfap  fa    fb    vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nrap
Nfcn  fck   fa    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcn, for the DN clock
Nfcp  fck   fa    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcp
Nxan  xa    fb    vss   vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ dummy: fb carries ref's second squarer
Nxap  xa    fb    vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nrap
Nxcn  xck   xa    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcn
Nxcp  xck   xa    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nrcp

* start flop
* Samples en on ref and is reset while en is low. armn, its QN, is the D of the UP and DN
* flops, so the first ref edge after en sets no up: that edge enters the empty line and
* its line edge pairs with the next ref edge.
Xarm vss vdd ack en en vdd armn DFFASRHQNx1_ASAP7_75t_R

* UP and DN flops
* Set = clocked with D = armn low, so QN is the true up (dn); clear = SETN low.
Xfup vss vdd rck armn vdd clrn ui DFFASRHQNx1_ASAP7_75t_R
Xfdn vss vdd fck armn vdd clrn di DFFASRHQNx1_ASAP7_75t_R

* clear: clrn = not(ui and di or not en)
Xenb vss vdd en enb INVx1_ASAP7_75t_R
Nca   clrn  ui    ca    vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ series pair: fast fall into two SETN pins
Ncb   ca    di    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nca
Ncc   clrn  enb   vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ en low holds clrn low (static)
Npc   cp1   enb   vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ pull-up, in series with the pair below
Npa   clrn  ui    cp1   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ parallel pull-ups, as Npc
Npb   clrn  di    cp1   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Npa

* output gate
* The flops take about 40 ps from SETN to QN; up and dn are cut sooner, by g (not(ui
* and di), twice inverted) in the output NANDs, which sets the up/dn overlap. ui and di
* fall together, on one SETN net, before g rises again.
Ngan  gn    ui    gna   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ two stacks of opposite order: whichever input comes
Ngbn  gna   di    vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ last finds one middle node already low, so g falls the
Ngcn  gn    di    gnb   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ same time after it whatever the spacing of ui and di
Ngdn  gnb   ui    vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Ngcn
Ngap  gn    ui    vdd   vdd pmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ pull-ups: their rise only re-enables the NANDs
Ngbp  gn    di    vdd   vdd pmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Ngap
Ng1n  g1    gn    vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ two inverters: the overlap, 25 ps at tt
Ng1p  g1    gn    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Ng1n
Ng2n  g     g1    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ drives both output NANDs
Ng2p  g     g1    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Ng2n

* switch drives
* Each cp switch pair must make before it breaks: its common source sits about 0.1 V
* from vctrl, and with drives crossing at mid-rail both slvt switches of a pair are nearly
* off for a moment, the source node runs away and its charge lands in vctrl. So the
* PMOS pair's drives fall fast and rise slowly (they cross low), the NMOS pair's the
* other way. A TG stands for an inverter's delay where one drive of a pair needs one
* inversion less than the other.

* up: nu = nand(ui, g), then wu = not nu and upb = not wu (PMOS switch into vctrl),
* nt = nu through a TG and up = not nt (PMOS dump switch)
Nuan  nu    ui    nua   vss nmos_rvt  nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ NAND2: fast, so a short pulse settles
Nubn  nua   g     vss   vss nmos_rvt  nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ g at the vss end
Nuap  nu    ui    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ parallel pull-ups
Nubp  nu    g     vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nuap
Nuwn  wu    nu    vss   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ split: inverter
Nuwp  wu    nu    vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nuwn
Nutn  nu    vdd   nt    vss nmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ split: TG, one fin for about the inverter's delay
Nutp  nu    vss   nt    vdd pmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Nutn
Nuon  upb   wu    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ PMOS pair drive: fast fall,
Nuop  upb   wu    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ half-strength rise
Nudn  up    nt    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nuon
Nudp  up    nt    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nuop

* dn: nd = nand(di, g), inverted to xd, which splits as nu does: wd = not xd and dn =
* not wd (NMOS switch out of vctrl), xt = xd through a TG and dnb = not xt (NMOS dump)
Ndan  nd    di    nda   vss nmos_rvt  nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ as Nuan
Ndbn  nda   g     vss   vss nmos_rvt  nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ as Nubn
Ndap  nd    di    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nuap
Ndbp  nd    g     vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nubp
Ndxn  xd    nd    vss   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ the inversion the dn side needs more
Ndxp  xd    nd    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ its rise starts the dn pulse: 4 fins put the zero-charge phase at -1.8 to +0.8 ps with line-like t0 and t8 (6 fins: +0.7 to +3.3 ps)
Ndmn  nd    vdd   nm    vss nmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ dummy TG and its load: nd carries nu's load
Ndmp  nd    vss   nm    vdd pmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Ndmn
Ndqn  nq    nm    vss   vss nmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nudn
Ndqp  nq    nm    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nudp
Ndwn  wd    xd    vss   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ split: inverter, as Nuwn
Ndwp  wd    xd    vdd   vdd pmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nuwp
Ndtn  xd    vdd   xt    vss nmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ split: TG, as Nutn
Ndtp  xd    vss   xt    vdd pmos_rvt  nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ as Nutp
Ndon  dn    wd    vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ NMOS pair drive: half-strength fall,
Ndop  dn    wd    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ fast rise
Ndsn  dnb   xt    vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Ndon
Ndsp  dnb   xt    vdd   vdd pmos_rvt  nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Ndop

* slip detector
* ui or di still high at the end of a ten-inverter chain sets the slip latch. The
* chain's delay, 130 ps at tt, lies well above the flops' 71 ps pulse in lock and well
* below the 221 ps of a 150 ps error, and moves with the corner as the pulse does (an RC
* threshold did not: it missed the 150 ps error at ss).
Nsu1n su1   ui    vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ chain: one fin, twice minimum length: slow stages
Nsu1p su1   ui    vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu2n su2   su1   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu2p su2   su1   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu3n su3   su2   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu3p su3   su2   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu4n su4   su3   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu4p su4   su3   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu5n su5   su4   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu5p su5   su4   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu6n su6   su5   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu6p su6   su5   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu7n su7   su6   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu7p su7   su6   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu8n su8   su7   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu8p su8   su7   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu9n su9   su8   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu9p su9   su8   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu10n su10  su9   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsu10p su10  su9   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd1n sd1   di    vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd1p sd1   di    vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd2n sd2   sd1   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd2p sd2   sd1   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd3n sd3   sd2   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd3p sd3   sd2   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd4n sd4   sd3   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd4p sd4   sd3   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd5n sd5   sd4   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd5p sd5   sd4   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd6n sd6   sd5   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd6p sd6   sd5   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd7n sd7   sd6   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd7p sd7   sd6   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd8n sd8   sd7   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd8p sd8   sd7   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd9n sd9   sd8   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd9p sd9   sd8   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd10n sd10  sd9   vss   vss nmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsd10p sd10  sd9   vdd   vdd pmos_rvt  nfin=1 l=42n asej=918a adej=918a psej=95n pdej=95n  $ as Nsu1n
Nsa1  sau   ui    sa1   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ NAND(ui, su10): 2 fins, so a 30 ps overlap still sets the latch at ss
Nsa2  sa1   su10  vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1
Nsa3  sau   ui    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1
Nsa4  sau   su10  vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1
Nsb1  sad   di    sb1   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ NAND(di, sd10), as Nsa1
Nsb2  sb1   sd10  vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1
Nsb3  sad   di    vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1
Nsb4  sad   sd10  vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsa1

* slip latch: slq = nand(sau, sad, slipn) is set by either detector, slipn = nand(slq,
* sclrn) clears it; a latch, because a detector's low pulse can be shorter than a
* flop's clock needs
Nsl1  slq   sau   sl1   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ NAND3, series pull-downs
Nsl2  sl1   sad   sl2   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nsl1
Nsl3  sl2   slipn vss   vss nmos_rvt  nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n  $ as Nsl1
Nsl4  slq   sau   vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ parallel pull-ups: a detector flips the latch within a gate delay
Nsl5  slq   sad   vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsl4
Nsl6  slq   slipn vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsl4
Nsl7  slipn slq   sl7   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ NAND2 with the clear
Nsl8  sl7   sclrn vss   vss nmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsl7
Nsl9  slipn slq   vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsl7
Nsla  slipn sclrn vdd   vdd pmos_rvt  nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as Nsl7
Xclr vss vdd clr sclrn INVx1_ASAP7_75t_R
Xslo vss vdd slipn slip INVx1_ASAP7_75t_R

* wire loads
Cwra    ra    vss {0.15f*wire_scale*cap_scale}
Cwrck   rck   vss {0.15f*wire_scale*cap_scale}
Cwsa    sa    vss {0.15f*wire_scale*cap_scale}
Cwack   ack   vss {0.15f*wire_scale*cap_scale}
Cwfa    fa    vss {0.15f*wire_scale*cap_scale}
Cwfck   fck   vss {0.15f*wire_scale*cap_scale}
Cwxa    xa    vss {0.15f*wire_scale*cap_scale}
Cwxck   xck   vss {0.15f*wire_scale*cap_scale}
Cwarmn  armn  vss {0.15f*wire_scale*cap_scale}
Cwui    ui    vss {0.15f*wire_scale*cap_scale}
Cwdi    di    vss {0.15f*wire_scale*cap_scale}
Cwenb   enb   vss {0.15f*wire_scale*cap_scale}
Cwclrn  clrn  vss {0.15f*wire_scale*cap_scale}
Cwca    ca    vss {0.15f*wire_scale*cap_scale}
Cwcp1   cp1   vss {0.15f*wire_scale*cap_scale}
Cwgn    gn    vss {0.15f*wire_scale*cap_scale}
Cwgna   gna   vss {0.15f*wire_scale*cap_scale}
Cwgnb   gnb   vss {0.15f*wire_scale*cap_scale}
Cwg1    g1    vss {0.15f*wire_scale*cap_scale}
Cwg     g     vss {0.15f*wire_scale*cap_scale}
Cwnu    nu    vss {0.15f*wire_scale*cap_scale}
Cwnua   nua   vss {0.15f*wire_scale*cap_scale}
Cwwu    wu    vss {0.15f*wire_scale*cap_scale}
Cwnt    nt    vss {0.15f*wire_scale*cap_scale}
Cwupb   upb   vss {0.15f*wire_scale*cap_scale}
Cwup    up    vss {0.15f*wire_scale*cap_scale}
Cwnd    nd    vss {0.15f*wire_scale*cap_scale}
Cwnda   nda   vss {0.15f*wire_scale*cap_scale}
Cwxd    xd    vss {0.15f*wire_scale*cap_scale}
Cwnm    nm    vss {0.15f*wire_scale*cap_scale}
Cwnq    nq    vss {0.15f*wire_scale*cap_scale}
Cwwd    wd    vss {0.15f*wire_scale*cap_scale}
Cwxt    xt    vss {0.15f*wire_scale*cap_scale}
Cwdn    dn    vss {0.15f*wire_scale*cap_scale}
Cwdnb   dnb   vss {0.15f*wire_scale*cap_scale}
Cwsu1   su1   vss {0.15f*wire_scale*cap_scale}
Cwsu2   su2   vss {0.15f*wire_scale*cap_scale}
Cwsu3   su3   vss {0.15f*wire_scale*cap_scale}
Cwsu4   su4   vss {0.15f*wire_scale*cap_scale}
Cwsu5   su5   vss {0.15f*wire_scale*cap_scale}
Cwsu6   su6   vss {0.15f*wire_scale*cap_scale}
Cwsu7   su7   vss {0.15f*wire_scale*cap_scale}
Cwsu8   su8   vss {0.15f*wire_scale*cap_scale}
Cwsu9   su9   vss {0.15f*wire_scale*cap_scale}
Cwsu10  su10  vss {0.15f*wire_scale*cap_scale}
Cwsd1   sd1   vss {0.15f*wire_scale*cap_scale}
Cwsd2   sd2   vss {0.15f*wire_scale*cap_scale}
Cwsd3   sd3   vss {0.15f*wire_scale*cap_scale}
Cwsd4   sd4   vss {0.15f*wire_scale*cap_scale}
Cwsd5   sd5   vss {0.15f*wire_scale*cap_scale}
Cwsd6   sd6   vss {0.15f*wire_scale*cap_scale}
Cwsd7   sd7   vss {0.15f*wire_scale*cap_scale}
Cwsd8   sd8   vss {0.15f*wire_scale*cap_scale}
Cwsd9   sd9   vss {0.15f*wire_scale*cap_scale}
Cwsd10  sd10  vss {0.15f*wire_scale*cap_scale}
Cwsau   sau   vss {0.15f*wire_scale*cap_scale}
Cwsa1   sa1   vss {0.15f*wire_scale*cap_scale}
Cwsad   sad   vss {0.15f*wire_scale*cap_scale}
Cwsb1   sb1   vss {0.15f*wire_scale*cap_scale}
Cwslq   slq   vss {0.15f*wire_scale*cap_scale}
Cwsl1   sl1   vss {0.15f*wire_scale*cap_scale}
Cwsl2   sl2   vss {0.15f*wire_scale*cap_scale}
Cwslipn slipn vss {0.15f*wire_scale*cap_scale}
Cwsl7   sl7   vss {0.15f*wire_scale*cap_scale}
Cwsclrn sclrn vss {0.15f*wire_scale*cap_scale}
Cwslip  slip  vss {0.15f*wire_scale*cap_scale}

.ends pfd
