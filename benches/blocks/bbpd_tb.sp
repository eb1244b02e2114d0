bbpd block deck: vernier of the d edge across the ck edge, power, power-down
* kit: INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice

* supplies: the block on its own source for its power and leakage
Vdd  vdd 0 {vdd}
Vddb vddb 0 {vdd}

* ck and d: 250 ps pulses (T/4) once per 1 ns, 15 ps edges, through 200 ohm
* Run 1: d's period is 1 ps longer, so its rising edge walks from 20 ps before ck's to
* 40 ps after (q rises at the flip). Run 2: 1 ps shorter, back from 40 ps after to 20 ps
* before (q falls at the flip). Behavioural sources, because a long periodic PULSE source
* stops on "timestep too small" at one of its edges (doc/notes/sizing-pulse-breakpoint.md).
.param dtd=0.98n dper=1.001n
.func wave(x) {min(max(x/15p, 0), 1) - min(max((x - 250p)/15p, 0), 1)}
.func phase(t, td, per) {(t - td) - per*floor((t - td)/per)}
Bck ckg 0 v = {vdd}*u(time - 0.5n)*wave(phase(time, 1n, 1n))
Rck ckg ck 200
Bd  dg 0 v = {vdd}*u(time - 0.5n)*wave(phase(time, dtd, dper))
Rd  dg d 200

* en: high from 0.3 ns, low again after the vernier (power-down); 200 ohm like a gate
Ven eng 0 pwl(0 0 0.3n 0 0.315n {vdd} 62.2n {vdd} 62.215n 0)
Ren eng en 200

X1 d ck en q vddb 0 bbpd
Xl 0 vdd q qn INVx1_ASAP7_75t_R

.options method=trap
.control
* leakage: en, d and ck low at the operating point
* The node shunts (1 and 100 Gohm) are extrapolated out: without them the ff operating
* point fails (doc/notes/cal-bbpd-ff-op.md).
op
let i1 = -i(vddb)*1e9
set leak1 = "$&i1"
option rshunt=1e11
op
let i2 = -i(vddb)*1e9
let leak_na = i2 - ($leak1 - i2)/99
print leak_na
option rshunt=1e9

* run 1
tran 1p 64n 0 1p
let pp = -i(vddb)*v(vddb)
meas tran pavg avg pp from=1n to=62n
meas tran q_off find v(q) at=63.9n
meas tran on_off find v(x1.on) at=63.9n
meas tran op_off find v(x1.op) at=63.9n

* flip: the first cycle that reads long, and the one before
meas tran tq when v(q)=0.35 rise=1 td=1n
let w1 = tq - 0.6n
meas tran tck1 when v(ck)=0.35 rise=1 td=$&w1
meas tran td1 when v(d)=0.35 rise=1 td=$&w1
let w0 = tq - 1.6n
meas tran tck0 when v(ck)=0.35 rise=1 td=$&w0
meas tran td0 when v(d)=0.35 rise=1 td=$&w0
let skew1_ps = (td1 - tck1)*1e12
let skew0_ps = (td0 - tck0)*1e12
let flip_up_ps = (skew0_ps + skew1_ps)/2

* q holds long to the end
let w2 = tq + 0.2n
meas tran q_min_after min v(q) from=$&w2 to=62n

* decision time: ck at the pin to the falling latch side at half the supply
meas tran tl1 when v(x1.on)=0.35 fall=1 td=$&tck1
meas tran tl0 when v(x1.op)=0.35 fall=1 td=$&tck0
let dec_long_ps = (tl1 - tck1)*1e12
let dec_short_ps = (tl0 - tck0)*1e12
let ckq_ps = (tq - tck1)*1e12

* away from the flip: the first cycle (20 ps short) and the last (40 ps long)
meas tran tckf when v(ck)=0.35 rise=1 td=0.9n
meas tran tlf when v(x1.op)=0.35 fall=1 td=$&tckf
meas tran tckl when v(ck)=0.35 rise=1 td=60.9n
meas tran tll when v(x1.on)=0.35 fall=1 td=$&tckl
let dec_far_short_ps = (tlf - tckf)*1e12
let dec_far_long_ps = (tll - tckl)*1e12
let pwr_uw = pavg*1e6
print flip_up_ps dec_short_ps dec_long_ps ckq_ps dec_far_short_ps dec_far_long_ps
print pwr_uw q_min_after q_off on_off op_off
set flip_up = "$&flip_up_ps"

* run 2
alterparam dtd=1.04n
alterparam dper=0.999n
reset
tran 1p 63n 0 1p
meas tran tqr when v(q)=0.35 rise=1 td=1n
meas tran tqf when v(q)=0.35 fall=1 td=1.5n
let w3 = tqf - 0.6n
meas tran tck3 when v(ck)=0.35 rise=1 td=$&w3
meas tran td3 when v(d)=0.35 rise=1 td=$&w3
let w4 = tqf - 1.6n
meas tran tck4 when v(ck)=0.35 rise=1 td=$&w4
meas tran td4 when v(d)=0.35 rise=1 td=$&w4
let flip_down_ps = ((td3 - tck3) + (td4 - tck4))*1e12/2
let ckq_fall_ps = (tqf - tck3)*1e12
let w5 = tqf + 0.2n
meas tran q_max_after max v(q) from=$&w5 to=62n

let flip_ps = ($flip_up + flip_down_ps)/2
let hyst_ps = $flip_up - flip_down_ps
print flip_down_ps ckq_fall_ps q_max_after flip_ps hyst_ps
.endc
.end
