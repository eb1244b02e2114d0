pi block deck: delay against code, Delta, supply current and input charge
* kit: BUFx12f_ASAP7_75t_R
* 1 GHz through 200 ohm and refbuf into a line stage, whose tap t1 feeds the PI and a
* second stage; bias at the tt lock point of the line (band 6, vctrl 0.425 V); the PI
* drives the combiner. Each code holds two cycles and is measured in the second; the
* codes change 0.95 ns into the cycle, after both output edges.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vss vss 0 0
* the PI's own supply
vdp vdp 0 {vdd}
vref sref 0 pwl(0 0 0.2000n 0 0.2150n {vdd} 0.7000n {vdd} 0.7150n 0 1.2000n 0 1.2150n {vdd} 1.7000n {vdd} 1.7150n 0 2.2000n 0 2.2150n {vdd} 2.7000n {vdd} 2.7150n 0 3.2000n 0 3.2150n {vdd} 3.7000n {vdd} 3.7150n 0 4.2000n 0 4.2150n {vdd} 4.7000n {vdd} 4.7150n 0 5.2000n 0 5.2150n {vdd} 5.7000n {vdd} 5.7150n 0 6.2000n 0 6.2150n {vdd} 6.7000n {vdd} 6.7150n 0 7.2000n 0 7.2150n {vdd} 7.7000n {vdd} 7.7150n 0 8.2000n 0 8.2150n {vdd} 8.7000n {vdd} 8.7150n 0 9.2000n 0 9.2150n {vdd} 9.7000n {vdd} 9.7150n 0 10.2000n 0 10.2150n {vdd} 10.7000n {vdd} 10.7150n 0 11.2000n 0 11.2150n {vdd} 11.7000n {vdd} 11.7150n 0 12.2000n 0 12.2150n {vdd} 12.7000n {vdd} 12.7150n 0 13.2000n 0 13.2150n {vdd} 13.7000n {vdd} 13.7150n 0 14.2000n 0 14.2150n {vdd} 14.7000n {vdd} 14.7150n 0 15.2000n 0 15.2150n {vdd} 15.7000n {vdd} 15.7150n 0 16.2000n 0 16.2150n {vdd} 16.7000n {vdd} 16.7150n 0 17.2000n 0 17.2150n {vdd} 17.7000n {vdd} 17.7150n 0 18.2000n 0 18.2150n {vdd} 18.7000n {vdd} 18.7150n 0 19.2000n 0 19.2150n {vdd} 19.7000n {vdd} 19.7150n 0 20.2000n 0 20.2150n {vdd} 20.7000n {vdd} 20.7150n 0)
rref sref ref_in {200*res_scale}
Xrb ref_in vss ref t0 vdd vss refbuf
vvc svc 0 0.425
rvc svc vctrl {200*res_scale}
cvc vctrl vss {1.0f*wire_scale*cap_scale}
vsel ssel 0 0
rsel ssel vsel {200*res_scale}
vb0 sb0 0 {0*vdd}
rb0 sb0 b0 {200*res_scale}
vb1 sb1 0 {1*vdd}
rb1 sb1 b1 {200*res_scale}
vb2 sb2 0 {1*vdd}
rb2 sb2 b2 {200*res_scale}
vb3 sb3 0 {0*vdd}
rb3 sb3 b3 {200*res_scale}
Xbias vctrl vsel vsel vsel b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias
Xs1 t0 t1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs2 t1 t2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
* 0 V probe of the PI's input current
vqin t1 in 0
vc0 sc0 0 pwl(0 {0*vdd} 3.1500n {0*vdd} 3.1650n {1*vdd} 7.1500n {1*vdd} 7.1650n {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 13.1500n {0*vdd} 13.1650n {1*vdd} 15.1500n {1*vdd} 15.1650n {0*vdd} 17.1500n {0*vdd} 17.1650n {1*vdd})
rc0 sc0 c0 {200*res_scale}
vc1 sc1 0 pwl(0 {0*vdd} 5.1500n {0*vdd} 5.1650n {1*vdd} 7.1500n {1*vdd} 7.1650n {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 17.1500n {0*vdd} 17.1650n {1*vdd})
rc1 sc1 c1 {200*res_scale}
vc2 sc2 0 pwl(0 {0*vdd} 5.1500n {0*vdd} 5.1650n {1*vdd} 7.1500n {1*vdd} 7.1650n {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 17.1500n {0*vdd} 17.1650n {1*vdd})
rc2 sc2 c2 {200*res_scale}
vc3 sc3 0 pwl(0 {0*vdd} 5.1500n {0*vdd} 5.1650n {1*vdd} 7.1500n {1*vdd} 7.1650n {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 17.1500n {0*vdd} 17.1650n {1*vdd})
rc3 sc3 c3 {200*res_scale}
vc4 sc4 0 pwl(0 {0*vdd} 5.1500n {0*vdd} 5.1650n {1*vdd} 7.1500n {1*vdd} 7.1650n {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 17.1500n {0*vdd} 17.1650n {1*vdd})
rc4 sc4 c4 {200*res_scale}
vc5 sc5 0 pwl(0 {0*vdd} 7.1500n {0*vdd} 7.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 15.1500n {0*vdd} 15.1650n {1*vdd})
rc5 sc5 c5 {200*res_scale}
vc6 sc6 0 pwl(0 {0*vdd} 9.1500n {0*vdd} 9.1650n {1*vdd} 11.1500n {1*vdd} 11.1650n {0*vdd} 15.1500n {0*vdd} 15.1650n {1*vdd})
rc6 sc6 c6 {200*res_scale}
vc7 sc7 0 pwl(0 {0*vdd} 11.1500n {0*vdd} 11.1650n {1*vdd})
rc7 sc7 c7 {200*res_scale}
Xpi in vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out vdp vss pi
Xcomb out vss vss vss vss vss vss vss clk vdd vss combiner
.options method=trap rshunt=1e9
.tran 1p 20.2000n
.meas tran dr_000 trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran df_000 trig v(in) val={vdd/2} fall=3 targ v(out) val={vdd/2} fall=3
.meas tran dr_001 trig v(in) val={vdd/2} rise=5 targ v(out) val={vdd/2} rise=5
.meas tran df_001 trig v(in) val={vdd/2} fall=5 targ v(out) val={vdd/2} fall=5
.meas tran dr_031 trig v(in) val={vdd/2} rise=7 targ v(out) val={vdd/2} rise=7
.meas tran df_031 trig v(in) val={vdd/2} fall=7 targ v(out) val={vdd/2} fall=7
.meas tran dr_032 trig v(in) val={vdd/2} rise=9 targ v(out) val={vdd/2} rise=9
.meas tran df_032 trig v(in) val={vdd/2} fall=9 targ v(out) val={vdd/2} fall=9
.meas tran dr_127 trig v(in) val={vdd/2} rise=11 targ v(out) val={vdd/2} rise=11
.meas tran df_127 trig v(in) val={vdd/2} fall=11 targ v(out) val={vdd/2} fall=11
.meas tran dr_128 trig v(in) val={vdd/2} rise=13 targ v(out) val={vdd/2} rise=13
.meas tran df_128 trig v(in) val={vdd/2} fall=13 targ v(out) val={vdd/2} fall=13
.meas tran dr_129 trig v(in) val={vdd/2} rise=15 targ v(out) val={vdd/2} rise=15
.meas tran df_129 trig v(in) val={vdd/2} fall=15 targ v(out) val={vdd/2} fall=15
.meas tran dr_224 trig v(in) val={vdd/2} rise=17 targ v(out) val={vdd/2} rise=17
.meas tran df_224 trig v(in) val={vdd/2} fall=17 targ v(out) val={vdd/2} fall=17
.meas tran dr_255 trig v(in) val={vdd/2} rise=19 targ v(out) val={vdd/2} rise=19
.meas tran df_255 trig v(in) val={vdd/2} fall=19 targ v(out) val={vdd/2} fall=19
.meas tran delta_r trig v(xpi.ea) val={vdd/2} rise=3 targ v(xpi.eb) val={vdd/2} rise=3
.meas tran delta_f trig v(xpi.ea) val={vdd/2} fall=3 targ v(xpi.eb) val={vdd/2} fall=3
.meas tran stage trig v(t1) val={vdd/2} rise=3 targ v(t2) val={vdd/2} rise=3
.meas tran ipi avg i(vdp) from=2.2000n to=19.2000n
.meas tran qin integ i(vqin) from=2.2000n to=2.6500n
.end
