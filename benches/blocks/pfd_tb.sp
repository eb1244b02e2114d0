pfd block deck: pairing, up/dn widths vs phase, first-edge mask, slip, with the cp as load
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AND2x2_ASAP7_75t_R
.include header.spice
.include cells.spice
* ref (t0) and fb (t8): full swing, 20 ps ramps, through 200 ohm with the taps' 1.0 fF
* line load. fb edge k is the line edge of ref edge k+1 shifted by phi_k; ref edge k+2
* pairs with it. phi_k (ps), one a cycle: 0 -200 -100 -40 -10 -3 0 3 10 40 100 200 30 50 70 90 -50 -90
vdd vdd 0 {vdd}
vref refs 0 pwl(0 0 1000.0p 0 1020.0p {vdd} 1500.0p {vdd} 1520.0p 0 2000.0p 0 2020.0p {vdd} 2500.0p {vdd} 2520.0p 0 3000.0p 0 3020.0p {vdd} 3500.0p {vdd} 3520.0p 0 4000.0p 0 4020.0p {vdd} 4500.0p {vdd} 4520.0p 0 5000.0p 0 5020.0p {vdd} 5500.0p {vdd} 5520.0p 0 6000.0p 0 6020.0p {vdd} 6500.0p {vdd} 6520.0p 0 7000.0p 0 7020.0p {vdd} 7500.0p {vdd} 7520.0p 0 8000.0p 0 8020.0p {vdd} 8500.0p {vdd} 8520.0p 0 9000.0p 0 9020.0p {vdd} 9500.0p {vdd} 9520.0p 0 10000.0p 0 10020.0p {vdd} 10500.0p {vdd} 10520.0p 0 11000.0p 0 11020.0p {vdd} 11500.0p {vdd} 11520.0p 0 12000.0p 0 12020.0p {vdd} 12500.0p {vdd} 12520.0p 0 13000.0p 0 13020.0p {vdd} 13500.0p {vdd} 13520.0p 0 14000.0p 0 14020.0p {vdd} 14500.0p {vdd} 14520.0p 0 15000.0p 0 15020.0p {vdd} 15500.0p {vdd} 15520.0p 0 16000.0p 0 16020.0p {vdd} 16500.0p {vdd} 16520.0p 0 17000.0p 0 17020.0p {vdd} 17500.0p {vdd} 17520.0p 0 18000.0p 0 18020.0p {vdd} 18500.0p {vdd} 18520.0p 0 19000.0p 0 19020.0p {vdd} 19500.0p {vdd} 19520.0p 0 20000.0p 0 20020.0p {vdd} 20500.0p {vdd} 20520.0p 0)
vfb fbs 0 pwl(0 0 2000.0p 0 2020.0p {vdd} 2500.0p {vdd} 2520.0p 0 2800.0p 0 2820.0p {vdd} 3300.0p {vdd} 3320.0p 0 3900.0p 0 3920.0p {vdd} 4400.0p {vdd} 4420.0p 0 4960.0p 0 4980.0p {vdd} 5460.0p {vdd} 5480.0p 0 5990.0p 0 6010.0p {vdd} 6490.0p {vdd} 6510.0p 0 6997.0p 0 7017.0p {vdd} 7497.0p {vdd} 7517.0p 0 8000.0p 0 8020.0p {vdd} 8500.0p {vdd} 8520.0p 0 9003.0p 0 9023.0p {vdd} 9503.0p {vdd} 9523.0p 0 10010.0p 0 10030.0p {vdd} 10510.0p {vdd} 10530.0p 0 11040.0p 0 11060.0p {vdd} 11540.0p {vdd} 11560.0p 0 12100.0p 0 12120.0p {vdd} 12600.0p {vdd} 12620.0p 0 13200.0p 0 13220.0p {vdd} 13700.0p {vdd} 13720.0p 0 14030.0p 0 14050.0p {vdd} 14530.0p {vdd} 14550.0p 0 15050.0p 0 15070.0p {vdd} 15550.0p {vdd} 15570.0p 0 16070.0p 0 16090.0p {vdd} 16570.0p {vdd} 16590.0p 0 17090.0p 0 17110.0p {vdd} 17590.0p {vdd} 17610.0p 0 17950.0p 0 17970.0p {vdd} 18450.0p {vdd} 18470.0p 0 18910.0p 0 18930.0p {vdd} 19410.0p {vdd} 19430.0p 0)
rref refs ref {200*res_scale}
rfb fbs fb {200*res_scale}
cref ref 0 {1.0f*wire_scale*cap_scale}
cfb fb 0 {1.0f*wire_scale*cap_scale}
* en rises at 0.3 ns on an empty line (the first fb edge comes from ref edge 1)
ven ens 0 pwl(0 0 300p 0 320p {vdd})
ren ens en {200*res_scale}
* clr high until 0.2 ns (the slip latch starts cleared), then pulses high 450-550 ps
* after each ref edge, after that cycle's pulses
vclr clrs 0 pwl(0 {vdd} 200p {vdd} 220p 0 1450.0p 0 1470.0p {vdd} 1550.0p {vdd} 1570.0p 0 2450.0p 0 2470.0p {vdd} 2550.0p {vdd} 2570.0p 0 3450.0p 0 3470.0p {vdd} 3550.0p {vdd} 3570.0p 0 4450.0p 0 4470.0p {vdd} 4550.0p {vdd} 4570.0p 0 5450.0p 0 5470.0p {vdd} 5550.0p {vdd} 5570.0p 0 6450.0p 0 6470.0p {vdd} 6550.0p {vdd} 6570.0p 0 7450.0p 0 7470.0p {vdd} 7550.0p {vdd} 7570.0p 0 8450.0p 0 8470.0p {vdd} 8550.0p {vdd} 8570.0p 0 9450.0p 0 9470.0p {vdd} 9550.0p {vdd} 9570.0p 0 10450.0p 0 10470.0p {vdd} 10550.0p {vdd} 10570.0p 0 11450.0p 0 11470.0p {vdd} 11550.0p {vdd} 11570.0p 0 12450.0p 0 12470.0p {vdd} 12550.0p {vdd} 12570.0p 0 13450.0p 0 13470.0p {vdd} 13550.0p {vdd} 13570.0p 0 14450.0p 0 14470.0p {vdd} 14550.0p {vdd} 14570.0p 0 15450.0p 0 15470.0p {vdd} 15550.0p {vdd} 15570.0p 0 16450.0p 0 16470.0p {vdd} 16550.0p {vdd} 16570.0p 0 17450.0p 0 17470.0p {vdd} 17550.0p {vdd} 17570.0p 0 18450.0p 0 18470.0p {vdd} 18550.0p {vdd} 18570.0p 0 19450.0p 0 19470.0p {vdd} 19550.0p {vdd} 19570.0p 0)
rclr clrs clr {200*res_scale}
vddp vddp 0 {vdd}
Xpfd ref fb en clr up upb dn dnb slip vddp 0 pfd
* next stage: the charge pump, its units biased from diode-connected copies at 20 uA
Nbn icpn icpn 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
Nbp icpp icpp vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
ibn vdd icpn 20u
ibp icpp 0 20u
Xcp up upb dn dnb icpn icpp vctrl vdd 0 cp
.ic v(vctrl)=0.35
* slip flag read by a kit inverter (the logic's input)
Xsl 0 vdd slip slipb INVx1_ASAP7_75t_R
* gmin stepping fails on the kit flops' latches; source stepping finds the point
.options method=trap rshunt=1e9 gminsteps=0
.tran 2p 20500p
* clear (reset) pulse: clrn, the UP/DN flops' SETN, low at the first zero-error pairing
.meas tran clr_width trig v(xpfd.clrn) val=0.35 fall=1 targ v(xpfd.clrn) val=0.35 rise=2
* first-edge mask: up first rises at the second ref edge after en (2.0 ns)
.meas tran t_up_first when v(up)=0.35 rise=1
.meas tran t_dn_first when v(dn)=0.35 rise=1
* cycle 0: phi = 0 ps
.meas tran upw_c00 trig v(up) val=0.35 rise=1 from=1700p targ v(up) val=0.35 fall=1 from=1700p
.meas tran dnw_c00 trig v(dn) val=0.35 rise=1 from=1700p targ v(dn) val=0.35 fall=1 from=1700p
.meas tran slip_c00 find v(slip) at=2440p
* cycle 1: phi = -200 ps
.meas tran upw_c01 trig v(up) val=0.35 rise=1 from=2700p targ v(up) val=0.35 fall=1 from=2700p
.meas tran dnw_c01 trig v(dn) val=0.35 rise=1 from=2700p targ v(dn) val=0.35 fall=1 from=2700p
.meas tran slip_c01 find v(slip) at=3440p
* cycle 2: phi = -100 ps
.meas tran upw_c02 trig v(up) val=0.35 rise=1 from=3700p targ v(up) val=0.35 fall=1 from=3700p
.meas tran dnw_c02 trig v(dn) val=0.35 rise=1 from=3700p targ v(dn) val=0.35 fall=1 from=3700p
.meas tran slip_c02 find v(slip) at=4440p
* cycle 3: phi = -40 ps
.meas tran upw_c03 trig v(up) val=0.35 rise=1 from=4700p targ v(up) val=0.35 fall=1 from=4700p
.meas tran dnw_c03 trig v(dn) val=0.35 rise=1 from=4700p targ v(dn) val=0.35 fall=1 from=4700p
.meas tran slip_c03 find v(slip) at=5440p
* cycle 4: phi = -10 ps
.meas tran upw_c04 trig v(up) val=0.35 rise=1 from=5700p targ v(up) val=0.35 fall=1 from=5700p
.meas tran dnw_c04 trig v(dn) val=0.35 rise=1 from=5700p targ v(dn) val=0.35 fall=1 from=5700p
.meas tran slip_c04 find v(slip) at=6440p
* cycle 5: phi = -3 ps
.meas tran upw_c05 trig v(up) val=0.35 rise=1 from=6700p targ v(up) val=0.35 fall=1 from=6700p
.meas tran dnw_c05 trig v(dn) val=0.35 rise=1 from=6700p targ v(dn) val=0.35 fall=1 from=6700p
.meas tran slip_c05 find v(slip) at=7440p
* cycle 6: phi = 0 ps
.meas tran upw_c06 trig v(up) val=0.35 rise=1 from=7700p targ v(up) val=0.35 fall=1 from=7700p
.meas tran dnw_c06 trig v(dn) val=0.35 rise=1 from=7700p targ v(dn) val=0.35 fall=1 from=7700p
.meas tran slip_c06 find v(slip) at=8440p
* cycle 7: phi = 3 ps
.meas tran upw_c07 trig v(up) val=0.35 rise=1 from=8700p targ v(up) val=0.35 fall=1 from=8700p
.meas tran dnw_c07 trig v(dn) val=0.35 rise=1 from=8700p targ v(dn) val=0.35 fall=1 from=8700p
.meas tran slip_c07 find v(slip) at=9440p
* cycle 8: phi = 10 ps
.meas tran upw_c08 trig v(up) val=0.35 rise=1 from=9700p targ v(up) val=0.35 fall=1 from=9700p
.meas tran dnw_c08 trig v(dn) val=0.35 rise=1 from=9700p targ v(dn) val=0.35 fall=1 from=9700p
.meas tran slip_c08 find v(slip) at=10440p
* cycle 9: phi = 40 ps
.meas tran upw_c09 trig v(up) val=0.35 rise=1 from=10700p targ v(up) val=0.35 fall=1 from=10700p
.meas tran dnw_c09 trig v(dn) val=0.35 rise=1 from=10700p targ v(dn) val=0.35 fall=1 from=10700p
.meas tran slip_c09 find v(slip) at=11440p
* cycle 10: phi = 100 ps
.meas tran upw_c10 trig v(up) val=0.35 rise=1 from=11700p targ v(up) val=0.35 fall=1 from=11700p
.meas tran dnw_c10 trig v(dn) val=0.35 rise=1 from=11700p targ v(dn) val=0.35 fall=1 from=11700p
.meas tran slip_c10 find v(slip) at=12440p
* cycle 11: phi = 200 ps
.meas tran upw_c11 trig v(up) val=0.35 rise=1 from=12700p targ v(up) val=0.35 fall=1 from=12700p
.meas tran dnw_c11 trig v(dn) val=0.35 rise=1 from=12700p targ v(dn) val=0.35 fall=1 from=12700p
.meas tran slip_c11 find v(slip) at=13440p
* cycle 12: phi = 30 ps
.meas tran upw_c12 trig v(up) val=0.35 rise=1 from=13700p targ v(up) val=0.35 fall=1 from=13700p
.meas tran dnw_c12 trig v(dn) val=0.35 rise=1 from=13700p targ v(dn) val=0.35 fall=1 from=13700p
.meas tran slip_c12 find v(slip) at=14440p
* cycle 13: phi = 50 ps
.meas tran upw_c13 trig v(up) val=0.35 rise=1 from=14700p targ v(up) val=0.35 fall=1 from=14700p
.meas tran dnw_c13 trig v(dn) val=0.35 rise=1 from=14700p targ v(dn) val=0.35 fall=1 from=14700p
.meas tran slip_c13 find v(slip) at=15440p
* cycle 14: phi = 70 ps
.meas tran upw_c14 trig v(up) val=0.35 rise=1 from=15700p targ v(up) val=0.35 fall=1 from=15700p
.meas tran dnw_c14 trig v(dn) val=0.35 rise=1 from=15700p targ v(dn) val=0.35 fall=1 from=15700p
.meas tran slip_c14 find v(slip) at=16440p
* cycle 15: phi = 90 ps
.meas tran upw_c15 trig v(up) val=0.35 rise=1 from=16700p targ v(up) val=0.35 fall=1 from=16700p
.meas tran dnw_c15 trig v(dn) val=0.35 rise=1 from=16700p targ v(dn) val=0.35 fall=1 from=16700p
.meas tran slip_c15 find v(slip) at=17440p
* cycle 16: phi = -50 ps
.meas tran upw_c16 trig v(up) val=0.35 rise=1 from=17700p targ v(up) val=0.35 fall=1 from=17700p
.meas tran dnw_c16 trig v(dn) val=0.35 rise=1 from=17700p targ v(dn) val=0.35 fall=1 from=17700p
.meas tran slip_c16 find v(slip) at=18440p
* cycle 17: phi = -90 ps
.meas tran upw_c17 trig v(up) val=0.35 rise=1 from=18700p targ v(up) val=0.35 fall=1 from=18700p
.meas tran dnw_c17 trig v(dn) val=0.35 rise=1 from=18700p targ v(dn) val=0.35 fall=1 from=18700p
.meas tran slip_c17 find v(slip) at=19440p
.meas tran skew_upb_r trig v(up) val=0.35 rise=1 from=7700.0p targ v(upb) val=0.35 fall=1 from=7700.0p
.meas tran skew_upb_f trig v(up) val=0.35 fall=1 from=7700.0p targ v(upb) val=0.35 rise=1 from=7700.0p
.meas tran skew_dnb_r trig v(dn) val=0.35 rise=1 from=7700.0p targ v(dnb) val=0.35 fall=1 from=7700.0p
.meas tran skew_dnb_f trig v(dn) val=0.35 fall=1 from=7700.0p targ v(dnb) val=0.35 rise=1 from=7700.0p
.meas tran up_rise1090 trig v(up) val=0.07 rise=1 from=7700.0p targ v(up) val=0.63 rise=1 from=7700.0p
.meas tran upb_fall9010 trig v(upb) val=0.63 fall=1 from=7700.0p targ v(upb) val=0.07 fall=1 from=7700.0p
* vctrl change over zero-phase-error cycle 6 (from 7.5 to 8.5 ns): charge = 501 fF x dv
.meas tran vc_a find v(vctrl) at=7500p
.meas tran vc_b find v(vctrl) at=8500p
.meas tran q_zero_fc param='(vc_b-vc_a)*501'
* pfd supply power over the last two cycles (zero phase error, 1 GHz)
.meas tran p_pfd_w avg par('-{vdd}*i(vddp)') from=18000p to=20000p
.end
