pi block deck: delay tap -> out against code (rising and falling edges), Delta, power, input charge
* kit: BUFx12f_ASAP7_75t_R
* A 1 GHz reference (15 ps edges, 200 ohm) -> refbuf (gate low) -> t0 -> dl_stage -> t1,
* the PI's tap; a second dl_stage loads t1 as the next stage of the line does. The bias
* (spice/bias.sp) runs at vctrl = 0.35 V with its presets off, band 7 (a stage measured
* 125 ps rising there at 08:00 and 159 ps with the line of 09:15: the band wants re-choosing
* as the line settles; benches/pi.py searches it). The PI drives the real combiner
* (spice/combiner.sp, input p0; its clock root is the kit BUFx12f), so out sees its next
* stage. Codes: PWL sources through 200 ohm with 15 ps edges; each code holds two cycles,
* from 0.3 ns into its first cycle, and is measured in its second cycle, so no code
* change is near a measured edge at any corner.
* Figures: dr_CODE / df_CODE = delay t1 (vdd/2) -> out (vdd/2), rising / falling edges, s;
* delta_r / delta_f = B - A inside the PI (the starved stage's Delta), s; ipi = mean PI
* supply current, A; qin = charge into the PI's input over one rising edge, C; tline =
* t0 -> t1 rising (one stage), s.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vss vss 0 0
* the PI's own supply, so its power excludes the line, bias and loads
vdp vdp 0 {vdd}
* reference as an explicit PWL (a long PULSE source can abort ngspice: doc/notes)
vref sref 0 pwl(0 0 0.2000n 0 0.2150n {vdd} 0.7000n {vdd} 0.7150n 0 1.2000n 0 1.2150n {vdd} 1.7000n {vdd} 1.7150n 0 2.2000n 0 2.2150n {vdd} 2.7000n {vdd} 2.7150n 0 3.2000n 0 3.2150n {vdd} 3.7000n {vdd} 3.7150n 0 4.2000n 0 4.2150n {vdd} 4.7000n {vdd} 4.7150n 0 5.2000n 0 5.2150n {vdd} 5.7000n {vdd} 5.7150n 0 6.2000n 0 6.2150n {vdd} 6.7000n {vdd} 6.7150n 0 7.2000n 0 7.2150n {vdd} 7.7000n {vdd} 7.7150n 0 8.2000n 0 8.2150n {vdd} 8.7000n {vdd} 8.7150n 0 9.2000n 0 9.2150n {vdd} 9.7000n {vdd} 9.7150n 0 10.2000n 0 10.2150n {vdd} 10.7000n {vdd} 10.7150n 0 11.2000n 0 11.2150n {vdd} 11.7000n {vdd} 11.7150n 0 12.2000n 0 12.2150n {vdd} 12.7000n {vdd} 12.7150n 0 13.2000n 0 13.2150n {vdd} 13.7000n {vdd} 13.7150n 0 14.2000n 0 14.2150n {vdd} 14.7000n {vdd} 14.7150n 0 15.2000n 0 15.2150n {vdd} 15.7000n {vdd} 15.7150n 0 16.2000n 0 16.2150n {vdd} 16.7000n {vdd} 16.7150n 0 17.2000n 0 17.2150n {vdd} 17.7000n {vdd} 17.7150n 0 18.2000n 0 18.2150n {vdd} 18.7000n {vdd} 18.7150n 0 19.2000n 0 19.2150n {vdd} 19.7000n {vdd} 19.7150n 0 20.2000n 0 20.2150n {vdd} 20.7000n {vdd} 20.7150n 0 21.2000n 0 21.2150n {vdd} 21.7000n {vdd} 21.7150n 0 22.2000n 0 22.2150n {vdd} 22.7000n {vdd} 22.7150n 0 23.2000n 0 23.2150n {vdd} 23.7000n {vdd} 23.7150n 0 24.2000n 0 24.2150n {vdd} 24.7000n {vdd} 24.7150n 0 25.2000n 0 25.2150n {vdd} 25.7000n {vdd} 25.7150n 0 26.2000n 0 26.2150n {vdd} 26.7000n {vdd} 26.7150n 0 27.2000n 0 27.2150n {vdd} 27.7000n {vdd} 27.7150n 0 28.2000n 0 28.2150n {vdd} 28.7000n {vdd} 28.7150n 0 29.2000n 0 29.2150n {vdd} 29.7000n {vdd} 29.7150n 0 30.2000n 0 30.2150n {vdd} 30.7000n {vdd} 30.7150n 0 31.2000n 0 31.2150n {vdd} 31.7000n {vdd} 31.7150n 0 32.2000n 0 32.2150n {vdd} 32.7000n {vdd} 32.7150n 0 33.2000n 0 33.2150n {vdd} 33.7000n {vdd} 33.7150n 0)
rref sref ref_in {200*res_scale}
Xrb ref_in vss ref t0 vdd vss refbuf
vvc svc 0 0.35
rvc svc vctrl {200*res_scale}
cvc vctrl vss {1.0f*wire_scale*cap_scale}
vsel ssel 0 0
rsel ssel vsel {200*res_scale}
vb0 sb0 0 {1*vdd}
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
vc0 sc0 0 pwl(0 {0*vdd} 5.5000n {0*vdd} 5.5150n {1*vdd} 7.5000n {1*vdd} 7.5150n {0*vdd} 9.5000n {0*vdd} 9.5150n {1*vdd} 11.5000n {1*vdd} 11.5150n {0*vdd} 17.5000n {0*vdd} 17.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 21.5000n {0*vdd} 21.5150n {1*vdd} 23.5000n {1*vdd} 23.5150n {0*vdd} 31.5000n {0*vdd} 31.5150n {1*vdd})
rc0 sc0 c0 {200*res_scale}
vc1 sc1 0 pwl(0 {0*vdd} 7.5000n {0*vdd} 7.5150n {1*vdd} 11.5000n {1*vdd} 11.5150n {0*vdd} 17.5000n {0*vdd} 17.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 29.5000n {0*vdd} 29.5150n {1*vdd})
rc1 sc1 c1 {200*res_scale}
vc2 sc2 0 pwl(0 {0*vdd} 9.5000n {0*vdd} 9.5150n {1*vdd} 11.5000n {1*vdd} 11.5150n {0*vdd} 17.5000n {0*vdd} 17.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 29.5000n {0*vdd} 29.5150n {1*vdd})
rc2 sc2 c2 {200*res_scale}
vc3 sc3 0 pwl(0 {0*vdd} 9.5000n {0*vdd} 9.5150n {1*vdd} 11.5000n {1*vdd} 11.5150n {0*vdd} 17.5000n {0*vdd} 17.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 29.5000n {0*vdd} 29.5150n {1*vdd})
rc3 sc3 c3 {200*res_scale}
vc4 sc4 0 pwl(0 {0*vdd} 9.5000n {0*vdd} 9.5150n {1*vdd} 11.5000n {1*vdd} 11.5150n {0*vdd} 17.5000n {0*vdd} 17.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 29.5000n {0*vdd} 29.5150n {1*vdd})
rc4 sc4 c4 {200*res_scale}
vc5 sc5 0 pwl(0 {0*vdd} 11.5000n {0*vdd} 11.5150n {1*vdd} 13.5000n {1*vdd} 13.5150n {0*vdd} 15.5000n {0*vdd} 15.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 23.5000n {0*vdd} 23.5150n {1*vdd} 25.5000n {1*vdd} 25.5150n {0*vdd} 27.5000n {0*vdd} 27.5150n {1*vdd})
rc5 sc5 c5 {200*res_scale}
vc6 sc6 0 pwl(0 {0*vdd} 13.5000n {0*vdd} 13.5150n {1*vdd} 19.5000n {1*vdd} 19.5150n {0*vdd} 25.5000n {0*vdd} 25.5150n {1*vdd})
rc6 sc6 c6 {200*res_scale}
vc7 sc7 0 pwl(0 {0*vdd} 19.5000n {0*vdd} 19.5150n {1*vdd})
rc7 sc7 c7 {200*res_scale}
Xpi in vbn vbp c0 c1 c2 c3 c4 c5 c6 c7 out vdp vss pi
* the next stage: the combiner, out on p0
Xcomb out vss vss vss vss vss vss vss clk vdd vss combiner
* rshunt: 1 Gohm from every node to ground; without it the ff (-40 C) operating point fails
* (floating stack nodes, doc/notes); 0.7 nA is under 1 % of one LSB current
.options method=trap rshunt=1e9
.tran 1p 33.70n
.meas tran dr_000 trig v(in) val={vdd/2} rise=5 targ v(out) val={vdd/2} rise=5
.meas tran df_000 trig v(in) val={vdd/2} fall=5 targ v(out) val={vdd/2} fall=5
.meas tran dr_001 trig v(in) val={vdd/2} rise=7 targ v(out) val={vdd/2} rise=7
.meas tran df_001 trig v(in) val={vdd/2} fall=7 targ v(out) val={vdd/2} fall=7
.meas tran dr_002 trig v(in) val={vdd/2} rise=9 targ v(out) val={vdd/2} rise=9
.meas tran df_002 trig v(in) val={vdd/2} fall=9 targ v(out) val={vdd/2} fall=9
.meas tran dr_031 trig v(in) val={vdd/2} rise=11 targ v(out) val={vdd/2} rise=11
.meas tran df_031 trig v(in) val={vdd/2} fall=11 targ v(out) val={vdd/2} fall=11
.meas tran dr_032 trig v(in) val={vdd/2} rise=13 targ v(out) val={vdd/2} rise=13
.meas tran df_032 trig v(in) val={vdd/2} fall=13 targ v(out) val={vdd/2} fall=13
.meas tran dr_064 trig v(in) val={vdd/2} rise=15 targ v(out) val={vdd/2} rise=15
.meas tran df_064 trig v(in) val={vdd/2} fall=15 targ v(out) val={vdd/2} fall=15
.meas tran dr_096 trig v(in) val={vdd/2} rise=17 targ v(out) val={vdd/2} rise=17
.meas tran df_096 trig v(in) val={vdd/2} fall=17 targ v(out) val={vdd/2} fall=17
.meas tran dr_127 trig v(in) val={vdd/2} rise=19 targ v(out) val={vdd/2} rise=19
.meas tran df_127 trig v(in) val={vdd/2} fall=19 targ v(out) val={vdd/2} fall=19
.meas tran dr_128 trig v(in) val={vdd/2} rise=21 targ v(out) val={vdd/2} rise=21
.meas tran df_128 trig v(in) val={vdd/2} fall=21 targ v(out) val={vdd/2} fall=21
.meas tran dr_129 trig v(in) val={vdd/2} rise=23 targ v(out) val={vdd/2} rise=23
.meas tran df_129 trig v(in) val={vdd/2} fall=23 targ v(out) val={vdd/2} fall=23
.meas tran dr_160 trig v(in) val={vdd/2} rise=25 targ v(out) val={vdd/2} rise=25
.meas tran df_160 trig v(in) val={vdd/2} fall=25 targ v(out) val={vdd/2} fall=25
.meas tran dr_192 trig v(in) val={vdd/2} rise=27 targ v(out) val={vdd/2} rise=27
.meas tran df_192 trig v(in) val={vdd/2} fall=27 targ v(out) val={vdd/2} fall=27
.meas tran dr_224 trig v(in) val={vdd/2} rise=29 targ v(out) val={vdd/2} rise=29
.meas tran df_224 trig v(in) val={vdd/2} fall=29 targ v(out) val={vdd/2} fall=29
.meas tran dr_254 trig v(in) val={vdd/2} rise=31 targ v(out) val={vdd/2} rise=31
.meas tran df_254 trig v(in) val={vdd/2} fall=31 targ v(out) val={vdd/2} fall=31
.meas tran dr_255 trig v(in) val={vdd/2} rise=33 targ v(out) val={vdd/2} rise=33
.meas tran df_255 trig v(in) val={vdd/2} fall=33 targ v(out) val={vdd/2} fall=33
.meas tran delta_r trig v(xpi.ea) val={vdd/2} fall=3 targ v(xpi.eb) val={vdd/2} fall=3
.meas tran delta_f trig v(xpi.ea) val={vdd/2} rise=3 targ v(xpi.eb) val={vdd/2} rise=3
.meas tran tline trig v(t0) val={vdd/2} rise=3 targ v(t1) val={vdd/2} rise=3
.meas tran ipi avg i(vdp) from=3.20n to=33.20n
.meas tran qin integ i(vqin) from=2.20n to=2.65n
.end
