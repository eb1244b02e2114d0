combiner block deck: eight taps T/8 apart into the combiner, clk_out at 4x
* kit: BUFx12f_ASAP7_75t_R
* Taps p0..p7: pulse sources with 15 ps edges through 200 ohm (about a PI output's
* impedance), each net with its 1.0 fF tap wire (the driver's load, per the block
* conventions), 50 % duty, p_k delayed k*T/8. The combiner carries its own clk_out load
* (the clock root and 20 fF). Runs at 1.0, 1.2 and 0.7 GHz in; for each it prints, over
* the third reference cycle, the four output periods and high times (s), the delay from
* each tap's rising edge to its clk_out edge (even taps: rising, odd taps: falling),
* clk_out's 20-80 % edges, then a summary in ps, the duty in % and the combiner's supply
* power in uW. A fourth run repeats 1 GHz with the taps' duty at 35 % (the output depends
* only on rising tap edges, so it must not change). Searches on clk_out start 30 ps after
* the reference edge: after window 3's falling edge and before window 0's rising edge for
* p -> clk_out delays of 35 to 130 ps.
.include header.spice
.include cells.spice
.param fref=1e9 tstart=0.2n duty=0.5
vdd vdd 0 {vdd}
vs0 s0 0 pulse(0 {vdd} {tstart+0/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs0 s0 p0 {200*res_scale}
cp0 p0 0 {1.0f*wire_scale*cap_scale}
vs1 s1 0 pulse(0 {vdd} {tstart+1/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs1 s1 p1 {200*res_scale}
cp1 p1 0 {1.0f*wire_scale*cap_scale}
vs2 s2 0 pulse(0 {vdd} {tstart+2/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs2 s2 p2 {200*res_scale}
cp2 p2 0 {1.0f*wire_scale*cap_scale}
vs3 s3 0 pulse(0 {vdd} {tstart+3/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs3 s3 p3 {200*res_scale}
cp3 p3 0 {1.0f*wire_scale*cap_scale}
vs4 s4 0 pulse(0 {vdd} {tstart+4/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs4 s4 p4 {200*res_scale}
cp4 p4 0 {1.0f*wire_scale*cap_scale}
vs5 s5 0 pulse(0 {vdd} {tstart+5/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs5 s5 p5 {200*res_scale}
cp5 p5 0 {1.0f*wire_scale*cap_scale}
vs6 s6 0 pulse(0 {vdd} {tstart+6/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs6 s6 p6 {200*res_scale}
cp6 p6 0 {1.0f*wire_scale*cap_scale}
vs7 s7 0 pulse(0 {vdd} {tstart+7/(8*fref)} 15p 15p {duty/fref-15p} {1/fref})
rs7 s7 p7 {200*res_scale}
cp7 p7 0 {1.0f*wire_scale*cap_scale}
X1 p0 p1 p2 p3 p4 p5 p6 p7 clk_out vdd 0 combiner
.options method=trap
.tran 1p 4.2n
.control
set wr_singlescale
* ---- reference 1 GHz
alterparam fref=1e+09
reset
tran 1p 4.2000e-09
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tper = 1.000000e-09
let ts = 0.2e-9 + 2*tper - tper/16
let te = 0.2e-9 + 4*tper
let tg = 0.2e-9 + 2*tper + 30p
meas tran per_1g0_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran high_1g0_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran per_1g0_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran high_1g0_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran per_1g0_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran high_1g0_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran per_1g0_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg rise=5
meas tran high_1g0_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran dly_1g0_p0 trig v(p0) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=1
meas tran dly_1g0_p1 trig v(p1) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran dly_1g0_p2 trig v(p2) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran dly_1g0_p3 trig v(p3) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran dly_1g0_p4 trig v(p4) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran dly_1g0_p5 trig v(p5) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran dly_1g0_p6 trig v(p6) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran dly_1g0_p7 trig v(p7) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran tr_1g0 trig v(clk_out) val=$&th*0.4 td=$&tg rise=1 targ v(clk_out) val=$&th*1.6 td=$&tg rise=1
meas tran tf_1g0 trig v(clk_out) val=$&th*1.6 td=$&tg fall=1 targ v(clk_out) val=$&th*0.4 td=$&tg fall=1
meas tran iavg avg i(vdd) from=$&ts to=$&te
let pers = vector(4)
let pers[0] = per_1g0_0
let pers[1] = per_1g0_1
let pers[2] = per_1g0_2
let pers[3] = per_1g0_3
let highs = vector(4)
let highs[0] = high_1g0_0
let highs[1] = high_1g0_1
let highs[2] = high_1g0_2
let highs[3] = high_1g0_3
let dlys = vector(8)
let dlys[0] = dly_1g0_p0
let dlys[1] = dly_1g0_p1
let dlys[2] = dly_1g0_p2
let dlys[3] = dly_1g0_p3
let dlys[4] = dly_1g0_p4
let dlys[5] = dly_1g0_p5
let dlys[6] = dly_1g0_p6
let dlys[7] = dly_1g0_p7
let dev = vector(4)
let dev[0] = abs(pers[0] - tper/4)
let dev[1] = abs(pers[1] - tper/4)
let dev[2] = abs(pers[2] - tper/4)
let dev[3] = abs(pers[3] - tper/4)
let summ_1g0_period_err_max_ps = 1e12*maximum(dev)
let summ_1g0_high_mean_ps = 1e12*mean(highs)
let summ_1g0_duty_pct = 100*mean(highs)/(tper/4)
let summ_1g0_high_spread_ps = 1e12*(maximum(highs) - minimum(highs))
let summ_1g0_dly_mean_ps = 1e12*mean(dlys)
let summ_1g0_dly_spread_ps = 1e12*(maximum(dlys) - minimum(dlys))
let summ_1g0_power_uw = -1e6*iavg*vsup
print summ_1g0_period_err_max_ps
print summ_1g0_high_mean_ps
print summ_1g0_duty_pct
print summ_1g0_high_spread_ps
print summ_1g0_dly_mean_ps
print summ_1g0_dly_spread_ps
print summ_1g0_power_uw
* ---- reference 1.2 GHz
alterparam fref=1.2e+09
reset
tran 1p 3.5333e-09
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tper = 8.333333e-10
let ts = 0.2e-9 + 2*tper - tper/16
let te = 0.2e-9 + 4*tper
let tg = 0.2e-9 + 2*tper + 30p
meas tran per_1g2_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran high_1g2_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran per_1g2_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran high_1g2_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran per_1g2_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran high_1g2_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran per_1g2_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg rise=5
meas tran high_1g2_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran dly_1g2_p0 trig v(p0) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=1
meas tran dly_1g2_p1 trig v(p1) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran dly_1g2_p2 trig v(p2) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran dly_1g2_p3 trig v(p3) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran dly_1g2_p4 trig v(p4) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran dly_1g2_p5 trig v(p5) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran dly_1g2_p6 trig v(p6) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran dly_1g2_p7 trig v(p7) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran tr_1g2 trig v(clk_out) val=$&th*0.4 td=$&tg rise=1 targ v(clk_out) val=$&th*1.6 td=$&tg rise=1
meas tran tf_1g2 trig v(clk_out) val=$&th*1.6 td=$&tg fall=1 targ v(clk_out) val=$&th*0.4 td=$&tg fall=1
meas tran iavg avg i(vdd) from=$&ts to=$&te
let pers = vector(4)
let pers[0] = per_1g2_0
let pers[1] = per_1g2_1
let pers[2] = per_1g2_2
let pers[3] = per_1g2_3
let highs = vector(4)
let highs[0] = high_1g2_0
let highs[1] = high_1g2_1
let highs[2] = high_1g2_2
let highs[3] = high_1g2_3
let dlys = vector(8)
let dlys[0] = dly_1g2_p0
let dlys[1] = dly_1g2_p1
let dlys[2] = dly_1g2_p2
let dlys[3] = dly_1g2_p3
let dlys[4] = dly_1g2_p4
let dlys[5] = dly_1g2_p5
let dlys[6] = dly_1g2_p6
let dlys[7] = dly_1g2_p7
let dev = vector(4)
let dev[0] = abs(pers[0] - tper/4)
let dev[1] = abs(pers[1] - tper/4)
let dev[2] = abs(pers[2] - tper/4)
let dev[3] = abs(pers[3] - tper/4)
let summ_1g2_period_err_max_ps = 1e12*maximum(dev)
let summ_1g2_high_mean_ps = 1e12*mean(highs)
let summ_1g2_duty_pct = 100*mean(highs)/(tper/4)
let summ_1g2_high_spread_ps = 1e12*(maximum(highs) - minimum(highs))
let summ_1g2_dly_mean_ps = 1e12*mean(dlys)
let summ_1g2_dly_spread_ps = 1e12*(maximum(dlys) - minimum(dlys))
let summ_1g2_power_uw = -1e6*iavg*vsup
print summ_1g2_period_err_max_ps
print summ_1g2_high_mean_ps
print summ_1g2_duty_pct
print summ_1g2_high_spread_ps
print summ_1g2_dly_mean_ps
print summ_1g2_dly_spread_ps
print summ_1g2_power_uw
* ---- reference 0.7 GHz
alterparam fref=7e+08
reset
tran 1p 5.9143e-09
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tper = 1.428571e-09
let ts = 0.2e-9 + 2*tper - tper/16
let te = 0.2e-9 + 4*tper
let tg = 0.2e-9 + 2*tper + 30p
meas tran per_0g7_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran high_0g7_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran per_0g7_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran high_0g7_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran per_0g7_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran high_0g7_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran per_0g7_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg rise=5
meas tran high_0g7_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran dly_0g7_p0 trig v(p0) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=1
meas tran dly_0g7_p1 trig v(p1) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran dly_0g7_p2 trig v(p2) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran dly_0g7_p3 trig v(p3) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran dly_0g7_p4 trig v(p4) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran dly_0g7_p5 trig v(p5) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran dly_0g7_p6 trig v(p6) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran dly_0g7_p7 trig v(p7) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran tr_0g7 trig v(clk_out) val=$&th*0.4 td=$&tg rise=1 targ v(clk_out) val=$&th*1.6 td=$&tg rise=1
meas tran tf_0g7 trig v(clk_out) val=$&th*1.6 td=$&tg fall=1 targ v(clk_out) val=$&th*0.4 td=$&tg fall=1
meas tran iavg avg i(vdd) from=$&ts to=$&te
let pers = vector(4)
let pers[0] = per_0g7_0
let pers[1] = per_0g7_1
let pers[2] = per_0g7_2
let pers[3] = per_0g7_3
let highs = vector(4)
let highs[0] = high_0g7_0
let highs[1] = high_0g7_1
let highs[2] = high_0g7_2
let highs[3] = high_0g7_3
let dlys = vector(8)
let dlys[0] = dly_0g7_p0
let dlys[1] = dly_0g7_p1
let dlys[2] = dly_0g7_p2
let dlys[3] = dly_0g7_p3
let dlys[4] = dly_0g7_p4
let dlys[5] = dly_0g7_p5
let dlys[6] = dly_0g7_p6
let dlys[7] = dly_0g7_p7
let dev = vector(4)
let dev[0] = abs(pers[0] - tper/4)
let dev[1] = abs(pers[1] - tper/4)
let dev[2] = abs(pers[2] - tper/4)
let dev[3] = abs(pers[3] - tper/4)
let summ_0g7_period_err_max_ps = 1e12*maximum(dev)
let summ_0g7_high_mean_ps = 1e12*mean(highs)
let summ_0g7_duty_pct = 100*mean(highs)/(tper/4)
let summ_0g7_high_spread_ps = 1e12*(maximum(highs) - minimum(highs))
let summ_0g7_dly_mean_ps = 1e12*mean(dlys)
let summ_0g7_dly_spread_ps = 1e12*(maximum(dlys) - minimum(dlys))
let summ_0g7_power_uw = -1e6*iavg*vsup
print summ_0g7_period_err_max_ps
print summ_0g7_high_mean_ps
print summ_0g7_duty_pct
print summ_0g7_high_spread_ps
print summ_0g7_dly_mean_ps
print summ_0g7_dly_spread_ps
print summ_0g7_power_uw
* ---- reference 1 GHz with the taps' duty at 35 %: the output must not change
alterparam fref=1e+09
alterparam duty=0.35
reset
tran 1p 4.2000e-09
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tper = 1.000000e-09
let ts = 0.2e-9 + 2*tper - tper/16
let te = 0.2e-9 + 4*tper
let tg = 0.2e-9 + 2*tper + 30p
meas tran per_1g0d35_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran high_1g0d35_0 trig v(clk_out) val=$&th td=$&tg rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran per_1g0d35_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran high_1g0d35_1 trig v(clk_out) val=$&th td=$&tg rise=2 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran per_1g0d35_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran high_1g0d35_2 trig v(clk_out) val=$&th td=$&tg rise=3 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran per_1g0d35_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg rise=5
meas tran high_1g0d35_3 trig v(clk_out) val=$&th td=$&tg rise=4 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran dly_1g0d35_p0 trig v(p0) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=1
meas tran dly_1g0d35_p1 trig v(p1) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=1
meas tran dly_1g0d35_p2 trig v(p2) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=2
meas tran dly_1g0d35_p3 trig v(p3) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=2
meas tran dly_1g0d35_p4 trig v(p4) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=3
meas tran dly_1g0d35_p5 trig v(p5) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=3
meas tran dly_1g0d35_p6 trig v(p6) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg rise=4
meas tran dly_1g0d35_p7 trig v(p7) val=$&th td=$&ts rise=1 targ v(clk_out) val=$&th td=$&tg fall=4
meas tran tr_1g0d35 trig v(clk_out) val=$&th*0.4 td=$&tg rise=1 targ v(clk_out) val=$&th*1.6 td=$&tg rise=1
meas tran tf_1g0d35 trig v(clk_out) val=$&th*1.6 td=$&tg fall=1 targ v(clk_out) val=$&th*0.4 td=$&tg fall=1
meas tran iavg avg i(vdd) from=$&ts to=$&te
let pers = vector(4)
let pers[0] = per_1g0d35_0
let pers[1] = per_1g0d35_1
let pers[2] = per_1g0d35_2
let pers[3] = per_1g0d35_3
let highs = vector(4)
let highs[0] = high_1g0d35_0
let highs[1] = high_1g0d35_1
let highs[2] = high_1g0d35_2
let highs[3] = high_1g0d35_3
let dlys = vector(8)
let dlys[0] = dly_1g0d35_p0
let dlys[1] = dly_1g0d35_p1
let dlys[2] = dly_1g0d35_p2
let dlys[3] = dly_1g0d35_p3
let dlys[4] = dly_1g0d35_p4
let dlys[5] = dly_1g0d35_p5
let dlys[6] = dly_1g0d35_p6
let dlys[7] = dly_1g0d35_p7
let dev = vector(4)
let dev[0] = abs(pers[0] - tper/4)
let dev[1] = abs(pers[1] - tper/4)
let dev[2] = abs(pers[2] - tper/4)
let dev[3] = abs(pers[3] - tper/4)
let summ_1g0d35_period_err_max_ps = 1e12*maximum(dev)
let summ_1g0d35_high_mean_ps = 1e12*mean(highs)
let summ_1g0d35_duty_pct = 100*mean(highs)/(tper/4)
let summ_1g0d35_high_spread_ps = 1e12*(maximum(highs) - minimum(highs))
let summ_1g0d35_dly_mean_ps = 1e12*mean(dlys)
let summ_1g0d35_dly_spread_ps = 1e12*(maximum(dlys) - minimum(dlys))
let summ_1g0d35_power_uw = -1e6*iavg*vsup
print summ_1g0d35_period_err_max_ps
print summ_1g0d35_high_mean_ps
print summ_1g0d35_duty_pct
print summ_1g0d35_high_spread_ps
print summ_1g0d35_dly_mean_ps
print summ_1g0d35_dly_spread_ps
print summ_1g0d35_power_uw
.endc
.end
