pfd gain block deck: charge per cycle into a held vctrl against phase error, line-like edges
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
* The lock point: band code and vctrl (tt, 1 GHz: band 5 near 0.40 V). Set both to the
* corner's lock point; the phase errors are measured, so an aim a few ps off only shifts them.
.param vc=0.40 bb0=1 bb1=0 bb2=1 bb3=0
* t0 from refbuf through a line stage, as the whole deck makes it; t8 from two line stages
* on a delayed copy of the reference. Each tap carries the line's next stage, two PI-input
* copies (pi_load) and the pfd's input or its copy (tap_load), as in the whole deck. Pair k:
* t8 edge k against t0 edge k+1 at phi_k,
* each phase held two cycles, the second read.
* phi_k (ps): 0 0 -20 -20 -10 -10 -5 -5 0 0 5 5 10 10 20 20
vdd vdd 0 pwl(0 0 50p {vdd})
vc vctrl 0 {vc}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
vb3 b3 0 {bb3*vdd}
vr rs 0 pwl(0 0 1000.0p 0 1015.0p {vdd} 1500.0p {vdd} 1515.0p 0 2000.0p 0 2015.0p {vdd} 2500.0p {vdd} 2515.0p 0 3000.0p 0 3015.0p {vdd} 3500.0p {vdd} 3515.0p 0 4000.0p 0 4015.0p {vdd} 4500.0p {vdd} 4515.0p 0 5000.0p 0 5015.0p {vdd} 5500.0p {vdd} 5515.0p 0 6000.0p 0 6015.0p {vdd} 6500.0p {vdd} 6515.0p 0 7000.0p 0 7015.0p {vdd} 7500.0p {vdd} 7515.0p 0 8000.0p 0 8015.0p {vdd} 8500.0p {vdd} 8515.0p 0 9000.0p 0 9015.0p {vdd} 9500.0p {vdd} 9515.0p 0 10000.0p 0 10015.0p {vdd} 10500.0p {vdd} 10515.0p 0 11000.0p 0 11015.0p {vdd} 11500.0p {vdd} 11515.0p 0 12000.0p 0 12015.0p {vdd} 12500.0p {vdd} 12515.0p 0 13000.0p 0 13015.0p {vdd} 13500.0p {vdd} 13515.0p 0 14000.0p 0 14015.0p {vdd} 14500.0p {vdd} 14515.0p 0 15000.0p 0 15015.0p {vdd} 15500.0p {vdd} 15515.0p 0 16000.0p 0 16015.0p {vdd} 16500.0p {vdd} 16515.0p 0 17000.0p 0 17015.0p {vdd} 17500.0p {vdd} 17515.0p 0)
rr rs ref_in {200*res_scale}
v8 s8 0 pwl(0 0 1907.0p 0 1922.0p {vdd} 2407.0p {vdd} 2422.0p 0 2907.0p 0 2922.0p {vdd} 3407.0p {vdd} 3422.0p 0 3887.0p 0 3902.0p {vdd} 4387.0p {vdd} 4402.0p 0 4887.0p 0 4902.0p {vdd} 5387.0p {vdd} 5402.0p 0 5897.0p 0 5912.0p {vdd} 6397.0p {vdd} 6412.0p 0 6897.0p 0 6912.0p {vdd} 7397.0p {vdd} 7412.0p 0 7902.0p 0 7917.0p {vdd} 8402.0p {vdd} 8417.0p 0 8902.0p 0 8917.0p {vdd} 9402.0p {vdd} 9417.0p 0 9907.0p 0 9922.0p {vdd} 10407.0p {vdd} 10422.0p 0 10907.0p 0 10922.0p {vdd} 11407.0p {vdd} 11422.0p 0 11912.0p 0 11927.0p {vdd} 12412.0p {vdd} 12427.0p 0 12912.0p 0 12927.0p {vdd} 13412.0p {vdd} 13427.0p 0 13917.0p 0 13932.0p {vdd} 14417.0p {vdd} 14432.0p 0 14917.0p 0 14932.0p {vdd} 15417.0p {vdd} 15432.0p 0 15927.0p 0 15942.0p {vdd} 16427.0p {vdd} 16442.0p 0 16927.0p 0 16942.0p {vdd} 17427.0p {vdd} 17442.0p 0)
r8 s8 in8 {200*res_scale}
ven ens 0 pwl(0 0 600p 0 615p {vdd})
ren ens en {200*res_scale}
vclr clrs 0 pwl(0 {vdd} 600p {vdd} 615p 0)
rclr clrs clr {200*res_scale}
Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp
Xpfd t0 t8 en clr up upb dn dnb slip vdd 0 pfd
Xrb ref_in 0 ref rline vdd 0 refbuf
Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xs1 t0 t1 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xs7 in8 t7 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xs8 t7 t8 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xs9 t8 t9 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xplt0 t0 vdd 0 pi_load
Xfdt0 t0 vdd 0 pi_load
Xplt1 t1 vdd 0 pi_load
Xfdt1 t1 vdd 0 pi_load
Xplt7 t7 vdd 0 pi_load
Xfdt7 t7 vdd 0 pi_load
Xplt8 t8 vdd 0 pi_load
Xfdt8 t8 vdd 0 pi_load
Xtlt1 t1 vdd 0 tap_load
Xtlt7 t7 vdd 0 tap_load
* powered up from zero, as the IP: the flops' operating point is slow to find
.options method=trap
.tran 1p 17600.0p 0 2p uic
* per read pair: phase error (t8 less t0), charge from cp into vctrl over the whole
* period, up and dn widths at the switches (upb low, dn high)
.meas tran ph0 trig v(t0) val={vdd/2} rise=1 td=2600.0p targ v(t8) val={vdd/2} rise=1 td=2500.0p
.meas tran q0 integ i(vc) from=2600.0p to=3600.0p
.meas tran wup0 trig v(upb) val={vdd/2} fall=1 td=2600.0p targ v(upb) val={vdd/2} rise=1 td=2600.0p
.meas tran wdn0 trig v(dn) val={vdd/2} rise=1 td=2600.0p targ v(dn) val={vdd/2} fall=1 td=2600.0p
.meas tran ph1 trig v(t0) val={vdd/2} rise=1 td=4600.0p targ v(t8) val={vdd/2} rise=1 td=4500.0p
.meas tran q1 integ i(vc) from=4600.0p to=5600.0p
.meas tran wup1 trig v(upb) val={vdd/2} fall=1 td=4600.0p targ v(upb) val={vdd/2} rise=1 td=4600.0p
.meas tran wdn1 trig v(dn) val={vdd/2} rise=1 td=4600.0p targ v(dn) val={vdd/2} fall=1 td=4600.0p
.meas tran ph2 trig v(t0) val={vdd/2} rise=1 td=6600.0p targ v(t8) val={vdd/2} rise=1 td=6500.0p
.meas tran q2 integ i(vc) from=6600.0p to=7600.0p
.meas tran wup2 trig v(upb) val={vdd/2} fall=1 td=6600.0p targ v(upb) val={vdd/2} rise=1 td=6600.0p
.meas tran wdn2 trig v(dn) val={vdd/2} rise=1 td=6600.0p targ v(dn) val={vdd/2} fall=1 td=6600.0p
.meas tran ph3 trig v(t0) val={vdd/2} rise=1 td=8600.0p targ v(t8) val={vdd/2} rise=1 td=8500.0p
.meas tran q3 integ i(vc) from=8600.0p to=9600.0p
.meas tran wup3 trig v(upb) val={vdd/2} fall=1 td=8600.0p targ v(upb) val={vdd/2} rise=1 td=8600.0p
.meas tran wdn3 trig v(dn) val={vdd/2} rise=1 td=8600.0p targ v(dn) val={vdd/2} fall=1 td=8600.0p
.meas tran ph4 trig v(t0) val={vdd/2} rise=1 td=10600.0p targ v(t8) val={vdd/2} rise=1 td=10500.0p
.meas tran q4 integ i(vc) from=10600.0p to=11600.0p
.meas tran wup4 trig v(upb) val={vdd/2} fall=1 td=10600.0p targ v(upb) val={vdd/2} rise=1 td=10600.0p
.meas tran wdn4 trig v(dn) val={vdd/2} rise=1 td=10600.0p targ v(dn) val={vdd/2} fall=1 td=10600.0p
.meas tran ph5 trig v(t0) val={vdd/2} rise=1 td=12600.0p targ v(t8) val={vdd/2} rise=1 td=12500.0p
.meas tran q5 integ i(vc) from=12600.0p to=13600.0p
.meas tran wup5 trig v(upb) val={vdd/2} fall=1 td=12600.0p targ v(upb) val={vdd/2} rise=1 td=12600.0p
.meas tran wdn5 trig v(dn) val={vdd/2} rise=1 td=12600.0p targ v(dn) val={vdd/2} fall=1 td=12600.0p
.meas tran ph6 trig v(t0) val={vdd/2} rise=1 td=14600.0p targ v(t8) val={vdd/2} rise=1 td=14500.0p
.meas tran q6 integ i(vc) from=14600.0p to=15600.0p
.meas tran wup6 trig v(upb) val={vdd/2} fall=1 td=14600.0p targ v(upb) val={vdd/2} rise=1 td=14600.0p
.meas tran wdn6 trig v(dn) val={vdd/2} rise=1 td=14600.0p targ v(dn) val={vdd/2} fall=1 td=14600.0p
.meas tran ph7 trig v(t0) val={vdd/2} rise=1 td=16600.0p targ v(t8) val={vdd/2} rise=1 td=16500.0p
.meas tran q7 integ i(vc) from=16600.0p to=17600.0p
.meas tran wup7 trig v(upb) val={vdd/2} fall=1 td=16600.0p targ v(upb) val={vdd/2} rise=1 td=16600.0p
.meas tran wdn7 trig v(dn) val={vdd/2} rise=1 td=16600.0p targ v(dn) val={vdd/2} fall=1 td=16600.0p
* q is positive when cp pushes into vctrl; dQ/de is the slope of q against ph, the pump's
* DC current the cp deck's (bench model, icp_b*.log)
.end
