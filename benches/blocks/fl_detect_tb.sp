fl_detect block deck: code q3..q0 (t8 t6 t4 t2) for true, harmonic and stuck line delays
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
.include header.spice
.include cells.spice
* Each case: ref at f, taps t2..t8 as the line would give them with delay D = x T
* (tap t(2m) rises m x T/4 after each ref edge), 50 % duty, 20 ps ramps, through 200 ohm
* with the taps' 1.0 fF load. Code printed as a number whose digits are q3 q2 q1 q0,
* (3 ps largest step: 5 ps aborted at ff, as in doc/notes/pi-ff-timestep.md) read 4.5 periods in (after three sampling edges with en high). en is low for the first 1.5 periods:
* code_en_low is read then. Cases (name, f GHz, D/T; -1/-2: taps stuck low/high):
*   true_f100 1.0 1.0
*   true_m10_f100 1.0 0.9
*   true_p10_f100 1.0 1.1
*   true_f070 0.7 1.0
*   true_f120 1.2 1.0
*   harm2_f100 1.0 2.0
*   harm2_f070 0.7 2.0
*   harm2_f120 1.2 2.0
*   harm15_f100 1.0 1.5
*   harm3_f100 1.0 3.0
*   stuck05_f100 1.0 0.5
*   stuck03_f120 1.2 0.3
*   noedge_low 1.0 -1
*   noedge_high 1.0 -2
.param f=1 x=1 vl=0 vh=1
.param per={1n/f}
.param a1={x/4} a2={x/2} a3={3*x/4} a4={x}
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vref refs 0 pulse(0 {vdd} {per} 20p 20p {per/2-20p} {per})
rref refs ref {200*res_scale}
cref ref 0 {0.15f*wire_scale*cap_scale}
vt2 st2 0 pulse({vl*vdd} {vh*vdd} {per + per*(a1-floor(a1))} 20p 20p {per/2-20p} {per})
rt2 st2 t2 {200*res_scale}
ct2 t2 0 {1.0f*wire_scale*cap_scale}
vt4 st4 0 pulse({vl*vdd} {vh*vdd} {per + per*(a2-floor(a2))} 20p 20p {per/2-20p} {per})
rt4 st4 t4 {200*res_scale}
ct4 t4 0 {1.0f*wire_scale*cap_scale}
vt6 st6 0 pulse({vl*vdd} {vh*vdd} {per + per*(a3-floor(a3))} 20p 20p {per/2-20p} {per})
rt6 st6 t6 {200*res_scale}
ct6 t6 0 {1.0f*wire_scale*cap_scale}
vt8 st8 0 pulse({vl*vdd} {vh*vdd} {per + per*(a4-floor(a4))} 20p 20p {per/2-20p} {per})
rt8 st8 t8 {200*res_scale}
ct8 t8 0 {1.0f*wire_scale*cap_scale}
ven ens 0 pwl(0 0 {1.5*per} 0 {1.5*per+20p} {vdd})
ren ens en {200*res_scale}
Xfl ref t2 t4 t6 t8 en q0 q1 q2 q3 vddf 0 fl_detect
* next stage: the logic's synchroniser flops, one kit flop per bit
Xl0 0 vdd ref q0 ln0 DFFHQNx1_ASAP7_75t_R
Xl1 0 vdd ref q1 ln1 DFFHQNx1_ASAP7_75t_R
Xl2 0 vdd ref q2 ln2 DFFHQNx1_ASAP7_75t_R
Xl3 0 vdd ref q3 ln3 DFFHQNx1_ASAP7_75t_R
.options method=trap rshunt=1e9
.control
  alterparam f = 1.0
  alterparam x = 1.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_true_f100 = $&code"
  meas tran e0 find v(q0) at=1.4000n
  meas tran e1 find v(q1) at=1.4000n
  meas tran e2 find v(q2) at=1.4000n
  meas tran e3 find v(q3) at=1.4000n
  let code = 1000*(e3 gt 0.35) + 100*(e2 gt 0.35) + 10*(e1 gt 0.35) + (e0 gt 0.35)
  echo "code_en_low = $&code"
  meas tran s_ps trig v(ref) val=0.35 rise=3 targ v(xfl.ck) val=0.35 rise=3
  let sp = s_ps*1e12
  echo "sample_delay_ps = $&sp"
  meas tran ivf avg i(vddf) from=2.0000n to=5.0000n
  let pw = -ivf*0.7*1e6
  echo "p_fl_detect_uw = $&pw"
  destroy all
  alterparam f = 1.0
  alterparam x = 0.9
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_true_m10_f100 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 1.1
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_true_p10_f100 = $&code"
  destroy all
  alterparam f = 0.7
  alterparam x = 1.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 7.143n
  meas tran b0 find v(q0) at=6.4286n
  meas tran b1 find v(q1) at=6.4286n
  meas tran b2 find v(q2) at=6.4286n
  meas tran b3 find v(q3) at=6.4286n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_true_f070 = $&code"
  destroy all
  alterparam f = 1.2
  alterparam x = 1.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 4.167n
  meas tran b0 find v(q0) at=3.7500n
  meas tran b1 find v(q1) at=3.7500n
  meas tran b2 find v(q2) at=3.7500n
  meas tran b3 find v(q3) at=3.7500n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_true_f120 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 2.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_harm2_f100 = $&code"
  destroy all
  alterparam f = 0.7
  alterparam x = 2.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 7.143n
  meas tran b0 find v(q0) at=6.4286n
  meas tran b1 find v(q1) at=6.4286n
  meas tran b2 find v(q2) at=6.4286n
  meas tran b3 find v(q3) at=6.4286n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_harm2_f070 = $&code"
  destroy all
  alterparam f = 1.2
  alterparam x = 2.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 4.167n
  meas tran b0 find v(q0) at=3.7500n
  meas tran b1 find v(q1) at=3.7500n
  meas tran b2 find v(q2) at=3.7500n
  meas tran b3 find v(q3) at=3.7500n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_harm2_f120 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 1.5
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_harm15_f100 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 3.0
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_harm3_f100 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 0.5
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_stuck05_f100 = $&code"
  destroy all
  alterparam f = 1.2
  alterparam x = 0.3
  alterparam vl = 0
  alterparam vh = 1
  reset
  tran 3p 4.167n
  meas tran b0 find v(q0) at=3.7500n
  meas tran b1 find v(q1) at=3.7500n
  meas tran b2 find v(q2) at=3.7500n
  meas tran b3 find v(q3) at=3.7500n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_stuck03_f120 = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 1
  alterparam vl = 0
  alterparam vh = 0
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_noedge_low = $&code"
  destroy all
  alterparam f = 1.0
  alterparam x = 1
  alterparam vl = 1
  alterparam vh = 1
  reset
  tran 3p 5.000n
  meas tran b0 find v(q0) at=4.5000n
  meas tran b1 find v(q1) at=4.5000n
  meas tran b2 find v(q2) at=4.5000n
  meas tran b3 find v(q3) at=4.5000n
  let code = 1000*(b3 gt 0.35) + 100*(b2 gt 0.35) + 10*(b1 gt 0.35) + (b0 gt 0.35)
  echo "code_noedge_high = $&code"
  destroy all
.endc
.end
