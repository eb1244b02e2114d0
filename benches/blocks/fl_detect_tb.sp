fl_detect block deck: code q3..q0 for true lock, line short and long, harmonic, stuck and no edge
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
* The detector alone on the bias, its six dl_stage copies on band and vctrl: band 3 at
* 0.35 V for lock, short and stuck lines, band 15 at 0.30 V for the harmonic ones (so T
* stays near the reference's range). The taps are sources, line-like 40 ps ramps through
* 200 ohm with the taps' 1.0 fF: tap tm rises (m + 1) ds after each rising ref edge (t0
* is one stage after ref), ds being the detector's own stage delay on that bias, measured
* first from its clock path (ck1 to ck2) and put into the sources. A case sets D/T = x
* by the period, T = 8 ds / x. The code is read twice, 80 ps after the sample of the
* first edge whose levels see a running line (n = ceil(13 x / 8) + 1) and one period
* later, as a number whose digits are q3 q2 q1 q0; en is low for the first period
* (code_en_low). The taps-high case starts with the taps low and raises them at T/4, while
* en is still low: started with them high, the operating point was not found.
* Cases (name, x, duty, bias; no edge: taps held low or high), and the law's code:
*   true            1.000  0.50  band 3  0100
*   true_m5ps       0.994  0.45  band 3  0100
*   true_p5ps       1.006  0.55  band 3  0100
*   true_low_edge   0.900  0.50  band 3  0100
*   true_high_edge  1.130  0.50  band 3  0100
*   short           0.800  0.50  band 3  1000
*   stuck05         0.500  0.50  band 3  0000
*   stuck03         0.300  0.50  band 3  0000
*   long13          1.300  0.50  band 3  0010
*   harm15          1.500  0.50  band 15  1010
*   harm17          1.700  0.50  band 15  1001
*   harm2           2.000  0.50  band 15  0101
*   harm3           3.000  0.50  band 15  1110
*   noedge_low      1.000  0.50  band 3  0000
*   noedge_high     1.000  0.50  band 3  0000
.param ds=120p x=1 duty=0.5 vl=0 vh=1 hold=0 vcp=0.35 bb0=1 bb1=1 bb2=0 bb3=0
.param per={8*ds/x}
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vvc vc 0 {vcp}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
vb3 b3 0 {bb3*vdd}
Xbias vc 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
.nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31  $ the bias loop's start, as bench falselock's line decks
vref refs 0 pulse(0 {vdd} {per} 40p 40p {duty*per-40p} {per})
rref refs ref {200*res_scale}
cref ref 0 {0.15f*wire_scale*cap_scale}
vt2 st2 0 pulse({vl*vdd} {vh*vdd} {hold > 0.5 ? 0.25*per : per + 3*ds - per*floor(3*ds/per)} 40p 40p {hold > 0.5 ? 1 : duty*per-40p} {hold > 0.5 ? 2 : per})
rt2 st2 t2 {200*res_scale}
ct2 t2 0 {1.0f*wire_scale*cap_scale}
vt4 st4 0 pulse({vl*vdd} {vh*vdd} {hold > 0.5 ? 0.25*per : per + 5*ds - per*floor(5*ds/per)} 40p 40p {hold > 0.5 ? 1 : duty*per-40p} {hold > 0.5 ? 2 : per})
rt4 st4 t4 {200*res_scale}
ct4 t4 0 {1.0f*wire_scale*cap_scale}
vt6 st6 0 pulse({vl*vdd} {vh*vdd} {hold > 0.5 ? 0.25*per : per + 7*ds - per*floor(7*ds/per)} 40p 40p {hold > 0.5 ? 1 : duty*per-40p} {hold > 0.5 ? 2 : per})
rt6 st6 t6 {200*res_scale}
ct6 t6 0 {1.0f*wire_scale*cap_scale}
vt8 st8 0 pulse({vl*vdd} {vh*vdd} {hold > 0.5 ? 0.25*per : per + 9*ds - per*floor(9*ds/per)} 40p 40p {hold > 0.5 ? 1 : duty*per-40p} {hold > 0.5 ? 2 : per})
rt8 st8 t8 {200*res_scale}
ct8 t8 0 {1.0f*wire_scale*cap_scale}
ven ens 0 pwl(0 0 {per} 0 {per+20p} {vdd})
ren ens en {200*res_scale}
Xfl ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 vddf 0 fl_detect
* next stage: the logic's synchroniser flops
Xl0 0 vdd ref q0 0 vdd ln0 DFFASRHQNx1_ASAP7_75t_R
Xl1 0 vdd ref q1 0 vdd ln1 DFFASRHQNx1_ASAP7_75t_R
Xl2 0 vdd ref q2 0 vdd ln2 DFFASRHQNx1_ASAP7_75t_R
Xl3 0 vdd ref q3 0 vdd ln3 DFFASRHQNx1_ASAP7_75t_R
.options method=trap
.control
  * the detector's stage delay on the lock bias, from its clock path
  alterparam x = 1
  alterparam ds = 120p
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  tran 2p 2.5n 0 5p
  let half = v(vdd)[1]/2
  meas tran dsf trig v(xfl.ck1) val=$&half rise=1 targ v(xfl.ck2) val=$&half rise=1
  set dsfval = $&dsf
  let dsp = dsf*1e12
  echo "stage_lock_ps = $&dsp"
  destroy all
  * the detector's stage delay on the harmonic bias, from its clock path
  alterparam x = 1
  alterparam ds = 330p
  alterparam vcp = 0.3
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 1
  alterparam bb3 = 1
  reset
  tran 2p 7n 0 5p
  let half = v(vdd)[1]/2
  meas tran dss trig v(xfl.ck1) val=$&half rise=1 targ v(xfl.ck2) val=$&half rise=1
  set dssval = $&dss
  let dsp = dss*1e12
  echo "stage_harmonic_ps = $&dsp"
  destroy all
  alterparam x = 1.0
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.0
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_true = $&code"
  echo "again_true = $&again"
  let te = 0.9*per
  meas tran e0 find v(q0) at=$&te
  meas tran e1 find v(q1) at=$&te
  meas tran e2 find v(q2) at=$&te
  meas tran e3 find v(q3) at=$&te
  let code = 1000*(e3 gt half) + 100*(e2 gt half) + 10*(e1 gt half) + (e0 gt half)
  echo "code_en_low = $&code"
  let t1 = 2*per
  meas tran ivf avg i(vddf) from=$&t1 to=$&tstop
  let pw = -ivf*v(vdd)[1]*1e6
  echo "p_fl_detect_uw = $&pw"
  destroy all
  alterparam x = 0.994
  alterparam duty = 0.45
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/0.994
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_true_m5ps = $&code"
  echo "again_true_m5ps = $&again"
  destroy all
  alterparam x = 1.006
  alterparam duty = 0.55
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.006
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_true_p5ps = $&code"
  echo "again_true_p5ps = $&again"
  destroy all
  alterparam x = 0.9
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/0.9
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_true_low_edge = $&code"
  echo "again_true_low_edge = $&again"
  destroy all
  alterparam x = 1.13
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.13
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_true_high_edge = $&code"
  echo "again_true_high_edge = $&again"
  destroy all
  alterparam x = 0.8
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/0.8
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_short = $&code"
  echo "again_short = $&again"
  destroy all
  alterparam x = 0.5
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/0.5
  let ta = (2 + 1)*per + 2*$dsfval + 80p
  let tb = (2 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_stuck05 = $&code"
  echo "again_stuck05 = $&again"
  destroy all
  alterparam x = 0.3
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/0.3
  let ta = (2 + 1)*per + 2*$dsfval + 80p
  let tb = (2 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_stuck03 = $&code"
  echo "again_stuck03 = $&again"
  destroy all
  alterparam x = 1.3
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.3
  let ta = (4 + 1)*per + 2*$dsfval + 80p
  let tb = (4 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_long13 = $&code"
  echo "again_long13 = $&again"
  destroy all
  alterparam x = 1.5
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dssval
  alterparam vcp = 0.3
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 1
  alterparam bb3 = 1
  reset
  let per = 8*$dssval/1.5
  let ta = (4 + 1)*per + 2*$dssval + 80p
  let tb = (4 + 2)*per + 2*$dssval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_harm15 = $&code"
  echo "again_harm15 = $&again"
  destroy all
  alterparam x = 1.7
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dssval
  alterparam vcp = 0.3
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 1
  alterparam bb3 = 1
  reset
  let per = 8*$dssval/1.7
  let ta = (4 + 1)*per + 2*$dssval + 80p
  let tb = (4 + 2)*per + 2*$dssval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_harm17 = $&code"
  echo "again_harm17 = $&again"
  destroy all
  alterparam x = 2.0
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dssval
  alterparam vcp = 0.3
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 1
  alterparam bb3 = 1
  reset
  let per = 8*$dssval/2.0
  let ta = (5 + 1)*per + 2*$dssval + 80p
  let tb = (5 + 2)*per + 2*$dssval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_harm2 = $&code"
  echo "again_harm2 = $&again"
  destroy all
  alterparam x = 3.0
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 0
  alterparam ds = $dssval
  alterparam vcp = 0.3
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 1
  alterparam bb3 = 1
  reset
  let per = 8*$dssval/3.0
  let ta = (6 + 1)*per + 2*$dssval + 80p
  let tb = (6 + 2)*per + 2*$dssval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_harm3 = $&code"
  echo "again_harm3 = $&again"
  destroy all
  alterparam x = 1.0
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 0
  alterparam hold = 0
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.0
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_noedge_low = $&code"
  echo "again_noedge_low = $&again"
  destroy all
  alterparam x = 1.0
  alterparam duty = 0.5
  alterparam vl = 0
  alterparam vh = 1
  alterparam hold = 1
  alterparam ds = $dsfval
  alterparam vcp = 0.35
  alterparam bb0 = 1
  alterparam bb1 = 1
  alterparam bb2 = 0
  alterparam bb3 = 0
  reset
  let per = 8*$dsfval/1.0
  let ta = (3 + 1)*per + 2*$dsfval + 80p
  let tb = (3 + 2)*per + 2*$dsfval + 80p
  let tstop = tb + 0.1*per
  tran 2p $&tstop 0 5p
  let half = v(vdd)[1]/2
  meas tran a0 find v(q0) at=$&ta
  meas tran a1 find v(q1) at=$&ta
  meas tran a2 find v(q2) at=$&ta
  meas tran a3 find v(q3) at=$&ta
  meas tran c0 find v(q0) at=$&tb
  meas tran c1 find v(q1) at=$&tb
  meas tran c2 find v(q2) at=$&tb
  meas tran c3 find v(q3) at=$&tb
  let code = 1000*(a3 gt half) + 100*(a2 gt half) + 10*(a1 gt half) + (a0 gt half)
  let again = 1000*(c3 gt half) + 100*(c2 gt half) + 10*(c1 gt half) + (c0 gt half)
  echo "code_noedge_high = $&code"
  echo "again_noedge_high = $&again"
  destroy all
.endc
.end
