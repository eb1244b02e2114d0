delay_line: tap delays of the 8-stage line, band 4, vctrl 0.35 V, 1 GHz reference
* kit:
.include header.spice
.include cells.spice
.include $ROOT/spice/delay_line.sp
Vdd vdd 0 {vdd}
Vc vctrl 0 0.35
Vhi hi 0 {vdd}
* band 4 = 4 b2: D ~ 1 ns at tt
Vdb vddb 0 {vdd}
Vdp vddp 0 {vdd}  $ the PI-input stand-ins have their own supply
Xb vctrl 0 0 0 0 0 hi 0 vbn vbp icpn icpp vddb 0 bias
* 1 GHz reference through 200 ohm, 15 ps edges
Vin src 0 PULSE(0 {vdd} 50p 15p 15p 485p 1n)
Rin src t0 {200*res_scale}
Xl t0 vbn vbp 0 0 hi 0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line
* each tap drives one PI input inverter
Np1 q1 t1 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn1 q1 t1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np2 q2 t2 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn2 q2 t2 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np3 q3 t3 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn3 q3 t3 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np4 q4 t4 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn4 q4 t4 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np5 q5 t5 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn5 q5 t5 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np6 q6 t6 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn6 q6 t6 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np7 q7 t7 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn7 q7 t7 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Np8 q8 t8 vddp vddp pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn8 q8 t8 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
.options method=trap rshunt=1e12  $ see doc/notes/line-op-convergence.md
.nodeset v(xb.pa)=0.38 v(vbn)=0.46 v(vbp)=0.30
.tran 1p 4.4n 0 5p
* first edge from rest (as the bands bench and the band search see it) and the third
* edge of a running train (as the locked loop sees it): they must agree
.meas tran d_first_ns trig v(t0) val={vdd/2} rise=1 targ v(t8) val={vdd/2} rise=1
.meas tran d_line_ns trig v(t0) val={vdd/2} rise=3 targ v(t8) val={vdd/2} rise=3
.meas tran s1_ps trig v(t0) val={vdd/2} rise=3 targ v(t1) val={vdd/2} rise=3
.meas tran s4_ps trig v(t3) val={vdd/2} rise=3 targ v(t4) val={vdd/2} rise=3
.meas tran s8_ps trig v(t7) val={vdd/2} rise=3 targ v(t8) val={vdd/2} rise=3
.meas tran d_fall_ns trig v(t0) val={vdd/2} fall=3 targ v(t8) val={vdd/2} fall=3
* supply current over whole reference periods 2..4: bias alone (its own source) and line
.meas tran i_line_ua avg par('-i(Vdd)*1e6') from=1.05n to=4.05n  $ 8 stages + dummy, 1 GHz, band 4
.meas tran i_bias_ua avg par('-i(Vdb)*1e6') from=1.05n to=4.05n
.end
