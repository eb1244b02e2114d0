* pfd: tri-state phase-frequency detector of kit flip-flops (Tomtapline).
*
* Ports: ref fb en clr up upb dn dnb slip vdd vss
*   ref   line input t0 (rising edges used)        fb   line end t8
*   en    start control, full-swing; low holds up and dn reset
*   clr   high clears the slip flag
*   up    high from a ref edge to the paired fb edge (line late: raise vctrl)
*   dn    high from an fb edge to the paired ref edge (line early: lower vctrl)
*   upb, dnb  complements with matched timing, for the current-steering cp
*   slip  latches high when an up or dn pulse outlasts the slip threshold; cleared by clr
*
* Structure
* - Xarm, a ref-clocked flop, samples en (held reset while en is low); armn, its QN, is
*   the D input of the UP and DN flops, so the first ref edge after en rises sets no UP:
*   that edge enters the empty line, and its line edge (fb) pairs with the next ref edge.
* - UP (clocked by ref) and DN (clocked by fb) are DFFASRHQNx1; set = clocked with D low,
*   so QN is the true up/dn; both set -> an AOI21 pulls their SETN low (clear).
*   The clear's delay is the AOI + the flop's SETN->QN: its low pulse is long enough
*   that the later flop has fully set, so a small phase error still gives both pulses (no
*   dead zone). At zero phase error up and dn overlap by this loop delay, 73 ps at tt
*   (pfd bench deck, schematic); every 10 % of cp up/dn mismatch turns 10 % of it into
*   static phase offset, so no extra delay is added. With the cp as load (Icp 20 uA,
*   vctrl 0.335 V) the net charge per cycle at zero phase error is -0.11 fC (tt).
* - Outputs: the vctrl-side switch inputs (upb, dn) come from INVx2s, their complements
*   (up, dnb) from transmission gates on the same nodes (one inverter delay), so the
*   complements cross within 4.5 ps of each other (tt) and both vctrl switches see
*   the same fast edges.
* - Slip: up AND up delayed by a 12-inverter chain (likewise dn), ORed, clocks a flop
*   with D high. Threshold: an up or dn pulse of 131 ps did not set it, 152 ps did (tt,
*   hand run of the pfd deck), i.e. a phase error of about 60-80 ps beyond the 73 ps
*   overlap. It is a gate delay, so it moves with the corner as the overlap it must
*   stay above does. RESETN of the slip flop = NOT clr.
*
* Kit cells: DFFASRHQNx1, INVx1, INVx2, NAND2xp5 (_ASAP7_75t_R).
* Power at tt, 1 GHz, zero phase error: 32 uW (pfd bench deck; budget 0.4 mW).

.subckt pfd ref fb en clr up upb dn dnb slip vdd vss

* --- start control ---------------------------------------------------------------------
Xarm  vss vdd ref en en vdd armn DFFASRHQNx1_ASAP7_75t_R  $ samples en on ref; reset while en low
*                                                          armn low = armed

* --- UP and DN flops -------------------------------------------------------------------
* Set = clocked with D = armn = 0 (Q low, QN high): QN is the true up/dn. Clear = SETN
* low (QN low): the kit flop's SETN->QN is 39 ps at tt, against 66 ps for RESETN->QN, so
* the clear goes through SETN. While en is low, SETN is held low (both cleared) and D=1.
Xfup  vss vdd ref armn vdd clrn ui DFFASRHQNx1_ASAP7_75t_R $ UP: set by ref, ui = up
Xfdn  vss vdd fb  armn vdd clrn di DFFASRHQNx1_ASAP7_75t_R $ DN: set by fb,  di = dn

* --- clear path: the reset delay ------------------------------------------------------
* clrn = not(ui and di or not en): one AOI21 stage of hand-sized transistors (no AOI
* among the sign-off cells). Its low pulse lasts SETN->QN + AOI (the up/dn overlap,
* 73 ps at tt, less one AOI delay): long enough that the later flop has fully set
* before it is cleared, so a small
* phase error still gives both pulses (no dead zone). No further delay element: each ps
* of the pulse is up/dn overlap that turns cp up/dn mismatch into phase offset.
Xenb  vss vdd en enb INVx1_ASAP7_75t_R        $ static: en changes only at start-up
Nca   clrn ui ca  vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ series pair pulls clrn low when both set;
Ncb   ca   di vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ nfin 4: fast fall into two SETN pins
Ncc   clrn enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ en low holds clrn low (static)
Npc   cp1 enb vdd vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n   $ pull-up: enb low and (ui or di) low
Npa   clrn ui cp1 vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n   $ parallel pull-ups of the AOI, as Npc
Npb   clrn di cp1 vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n   $ as Npa

* --- outputs: true and complement with matched timing ----------------------------------
* The switch that steers Icp into vctrl is driven by an INVx2 on both sides (upb for the
* PMOS switch, dn for the NMOS one), its dump-side partner by a transmission gate from
* the same node (about one inverter delay), so both vctrl switches see the same fast
* edges and the up and dn current pulses are as wide as their logic pulses. The up side
* has one inverter more than the dn side: that shifts the whole up pulse by one gate
* delay and leaves its width alone.
Xuz   vss vdd ui zu INVx1_ASAP7_75t_R         $ zu = not up, isolates the flop from the cp
Xuw   vss vdd zu wu INVx1_ASAP7_75t_R         $ wu = up polarity
Xuo   vss vdd wu upb INVx2_ASAP7_75t_R        $ upb drives the PMOS switch into vctrl
Nutn  wu vdd up vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n     $ transmission gate wu -> up (dump switch):
Nutp  wu vss up vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n     $ about one inverter delay (INVx1's devices)
Xdz   vss vdd di zd INVx1_ASAP7_75t_R         $ zd = not dn
Xdo   vss vdd zd dn INVx2_ASAP7_75t_R         $ dn drives the NMOS switch out of vctrl
Ndtn  zd vdd dnb vss nmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n    $ transmission gate zd -> dnb (dump switch)
Ndtp  zd vss dnb vdd pmos_rvt nfin=3 l=21n asej=2754a adej=2754a psej=285n pdej=285n    $ PMOS half of the dnb transmission gate, as Ndtn

* --- slip detector ---------------------------------------------------------------------
* 12 INVx1 stages (even: same polarity) delay ui and di by the slip threshold.
Xsu1  vss vdd ui  su1 INVx1_ASAP7_75t_R
Xsu2  vss vdd su1 su2 INVx1_ASAP7_75t_R
Xsu3  vss vdd su2 su3 INVx1_ASAP7_75t_R
Xsu4  vss vdd su3 su4 INVx1_ASAP7_75t_R
Xsu5  vss vdd su4 su5 INVx1_ASAP7_75t_R
Xsu6  vss vdd su5 su6 INVx1_ASAP7_75t_R
Xsu7  vss vdd su6 su7 INVx1_ASAP7_75t_R
Xsu8  vss vdd su7 su8 INVx1_ASAP7_75t_R
Xsu9  vss vdd su8 su9 INVx1_ASAP7_75t_R
Xsu10 vss vdd su9 su10 INVx1_ASAP7_75t_R
Xsu11 vss vdd su10 su11 INVx1_ASAP7_75t_R
Xsu12 vss vdd su11 su12 INVx1_ASAP7_75t_R
Xsd1  vss vdd di  sd1 INVx1_ASAP7_75t_R
Xsd2  vss vdd sd1 sd2 INVx1_ASAP7_75t_R
Xsd3  vss vdd sd2 sd3 INVx1_ASAP7_75t_R
Xsd4  vss vdd sd3 sd4 INVx1_ASAP7_75t_R
Xsd5  vss vdd sd4 sd5 INVx1_ASAP7_75t_R
Xsd6  vss vdd sd5 sd6 INVx1_ASAP7_75t_R
Xsd7  vss vdd sd6 sd7 INVx1_ASAP7_75t_R
Xsd8  vss vdd sd7 sd8 INVx1_ASAP7_75t_R
Xsd9  vss vdd sd8 sd9 INVx1_ASAP7_75t_R
Xsd10 vss vdd sd9 sd10 INVx1_ASAP7_75t_R
Xsd11 vss vdd sd10 sd11 INVx1_ASAP7_75t_R
Xsd12 vss vdd sd11 sd12 INVx1_ASAP7_75t_R
Xsau  vss vdd ui su12 sau NAND2xp5_ASAP7_75t_R  $ low while up outlasts the chain
Xsad  vss vdd di sd12 sad NAND2xp5_ASAP7_75t_R  $ low while dn outlasts the chain
Xsor  vss vdd sau sad sck NAND2xp5_ASAP7_75t_R  $ OR of the two: slip clock
Xclr  vss vdd clr sclrn INVx1_ASAP7_75t_R
Xslf  vss vdd sck vdd sclrn vdd slipn DFFASRHQNx1_ASAP7_75t_R $ D high: latches a slip
Xslo  vss vdd slipn slip INVx1_ASAP7_75t_R

* --- wire loads: every net driven here ---------------------------------------------------
Cw1  armn vss {0.15f*wire_scale*cap_scale}
Cw5  ui   vss {0.15f*wire_scale*cap_scale}
Cw6  di   vss {0.15f*wire_scale*cap_scale}
Cw7  enb  vss {0.15f*wire_scale*cap_scale}
Cw47 ca   vss {0.15f*wire_scale*cap_scale}
Cw48 cp1  vss {0.15f*wire_scale*cap_scale}
Cw10 clrn vss {0.15f*wire_scale*cap_scale}
Cw11 zu   vss {0.15f*wire_scale*cap_scale}
Cw12 zd   vss {0.15f*wire_scale*cap_scale}
Cw49 wu   vss {0.15f*wire_scale*cap_scale}
Cw13 up   vss {0.15f*wire_scale*cap_scale}
Cw14 upb  vss {0.15f*wire_scale*cap_scale}
Cw15 dn   vss {0.15f*wire_scale*cap_scale}
Cw16 dnb  vss {0.15f*wire_scale*cap_scale}
Cw17 su1  vss {0.15f*wire_scale*cap_scale}
Cw18 su2  vss {0.15f*wire_scale*cap_scale}
Cw19 su3  vss {0.15f*wire_scale*cap_scale}
Cw20 su4  vss {0.15f*wire_scale*cap_scale}
Cw21 su5  vss {0.15f*wire_scale*cap_scale}
Cw22 su6  vss {0.15f*wire_scale*cap_scale}
Cw23 su7  vss {0.15f*wire_scale*cap_scale}
Cw24 su8  vss {0.15f*wire_scale*cap_scale}
Cw25 su9  vss {0.15f*wire_scale*cap_scale}
Cw26 su10 vss {0.15f*wire_scale*cap_scale}
Cw27 su11 vss {0.15f*wire_scale*cap_scale}
Cw28 su12 vss {0.15f*wire_scale*cap_scale}
Cw29 sd1  vss {0.15f*wire_scale*cap_scale}
Cw30 sd2  vss {0.15f*wire_scale*cap_scale}
Cw31 sd3  vss {0.15f*wire_scale*cap_scale}
Cw32 sd4  vss {0.15f*wire_scale*cap_scale}
Cw33 sd5  vss {0.15f*wire_scale*cap_scale}
Cw34 sd6  vss {0.15f*wire_scale*cap_scale}
Cw35 sd7  vss {0.15f*wire_scale*cap_scale}
Cw36 sd8  vss {0.15f*wire_scale*cap_scale}
Cw37 sd9  vss {0.15f*wire_scale*cap_scale}
Cw38 sd10 vss {0.15f*wire_scale*cap_scale}
Cw39 sd11 vss {0.15f*wire_scale*cap_scale}
Cw40 sd12 vss {0.15f*wire_scale*cap_scale}
Cw41 sau  vss {0.15f*wire_scale*cap_scale}
Cw42 sad  vss {0.15f*wire_scale*cap_scale}
Cw43 sck  vss {0.15f*wire_scale*cap_scale}
Cw44 sclrn vss {0.15f*wire_scale*cap_scale}
Cw45 slipn vss {0.15f*wire_scale*cap_scale}
Cw46 slip vss {0.15f*wire_scale*cap_scale}

.ends pfd
