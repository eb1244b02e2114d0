bbpd_win block deck: vernier sweep of the d edge across the ck edge, even and odd flops
* kit: INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
* ck: 1 GHz, 15 ps edges, through 200 ohm. d: period 1 ns + 0.5 ps, so its edges walk
* 0.5 ps later each cycle across ck's edges (falling d vs rising ck: even flop; rising d
* vs falling ck: odd flop). Both start 12 ps early and end 13 ps late.
Vdd vdd 0 {vdd}
Vck ckg 0 pulse(0 {vdd} 1n 15p 15p 485p 1n)
Rck ckg ck 200
Vd  dg 0 pulse(0 {vdd} 0.47n 15p 15p 485.5p 1.001n)
Rd  dg d 200
* windows open; en rises at 0.3 ns (the latches start from reset; the odd flop takes one
* sample there, ignored: measures start at 2 ns) and falls at 60.2 ns (power-down check)
Vwe win_e 0 {vdd}
Vwo win_o 0 {vdd}
Ven en 0 dc 0 pwl(0 0 0.3n 0 0.315n {vdd} 60.2n {vdd} 60.215n 0)
X1 d ck win_e win_o en q_e q_o vdd 0 bbpd_win
* load: one logic gate input on each output (a kit inverter)
Xle 0 vdd q_e qne INVx1_ASAP7_75t_R
Xlo 0 vdd q_o qno INVx1_ASAP7_75t_R
.options method=trap rshunt=1e9
* rshunt: the -40 C (ff) operating point gives NaN without it (floating stack nodes)
.tran 1p 64n 0 2p
.control
run
let pp = -i(vdd)*v(vdd)
meas tran pavg avg pp from=2n to=60n
meas tran qe_off find v(q_e) at=63.9n
meas tran qo_off find v(q_o) at=63.9n
meas tran tqe when v(q_e)=0.35 rise=1 td=2n
meas tran tqo when v(q_o)=0.35 rise=1 td=2n
let t1 = tqe - 0.6n
meas tran tck_e when v(ck)=0.35 rise=1 td=$&t1
meas tran td_e when v(d)=0.35 fall=1 td=$&t1
let t2 = tqo - 0.6n
meas tran tck_o when v(ck)=0.35 fall=1 td=$&t2
meas tran td_o when v(d)=0.35 rise=1 td=$&t2
* first passing cycle's (d - ck) less half a vernier step = the 50 % point
let off_e_ps = (td_e - tck_e)*1e12 - 0.5
let off_o_ps = (td_o - tck_o)*1e12 - 0.5
let pwr_cal_uw = pavg*1e6
print off_e_ps
print off_o_ps
print pwr_cal_uw
print qe_off
print qo_off
.endc
.end
