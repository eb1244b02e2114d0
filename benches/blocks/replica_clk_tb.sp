replica_clk block deck: ck - d delay against the replica code, and the 4 GHz pulse test
* kit: INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
.include $ROOT/spice/replica_clk.sp
.include $ROOT/spice/delay_line.sp
* Line bias at the 1 GHz lock point of the cal bench's tuning run (band 4, vctrl 0.285 V,
* schematic tt): the line delay t0 -> t8 is then about 1.0 ns, a stage T/8.
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vvc vctrl 0 0.285
Vz z 0 0
Xbias vctrl z z z b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
* the line on the same bias, driven by the same kind of source: its stage delay is T/8
Vln lng 0 pulse(0 {vdd} 0.1n 15p 15p 485p 1n)
Rln lng t0 200
Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line
Nlp1 lq1 t1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nlpp1 lq1 t1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nlp8 lq8 t8 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nlpp8 lq8 t8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
* replica input: run 1 at clk_out's rate (4 GHz, 125 ps pulses), run 2 at 1 GHz (500 ps
* pulses, the rate a one-edge-per-cycle selection would give); 200 ohm, 15 ps edges
Vin ing 0 pulse(0 {vdd} 0.1n 15p 15p 110p 250p)
Rin ing in 200
Vcal cal_en 0 {vdd}
Vr0 r0 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr1 r1 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr2 r2 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr3 r3 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr4 r4 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr5 r5 0 pwl(0 0 8.600n 0 8.615n {vdd})
Vr6 r6 0 pwl(0 0 2.600n 0 2.615n {vdd} 4.600n {vdd} 4.615n 0 6.600n 0 6.615n {vdd})
Vr7 r7 0 pwl(0 0 4.600n 0 4.615n {vdd})
Xrep in cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd 0 replica_clk
* next stage: the bbpd (windows open, enabled)
Vwin win 0 {vdd}
Xbb d ck win win win q_e q_o vdd 0 bbpd_win
Xq1 0 vdd q_e nq1 INVx1_ASAP7_75t_R
Xq2 0 vdd q_o nq2 INVx1_ASAP7_75t_R
.options method=trap rshunt=1e9 gminsteps=-1
.control
* run 1: 4 GHz, 3 ns: does a 125 ps pulse get through?
tran 1p 3n 0 1.5p
meas tran ck_4g_min min v(ck) from=1.5n to=3n
meas tran ck_4g_max max v(ck) from=1.5n to=3n
meas tran d_4g_min min v(d) from=1.5n to=3n
meas tran d_4g_max max v(d) from=1.5n to=3n
meas tran rs_4g_min min v(xrep.rs) from=1.5n to=3n
meas tran rs_4g_max max v(xrep.rs) from=1.5n to=3n
* run 2: 1 GHz, codes 0 64 128 192 255, two cycles each, measured in the second
alter @vin[pulse] = [ 0 0.7 0.1n 15p 15p 485p 1n ]
tran 1p 10.6n 0 1.5p
* one stage of the line: (t8 - t1) / 7 on the same edge
meas tran tl1 when v(t1)=0.35 rise=3
let tw = tl1 + 0.3n
meas tran tl8 when v(t8)=0.35 rise=1 td=$&tw
let stage_ps = (tl8-tl1)*1e12/7
print stage_ps
meas tran tck0 when v(ck)=0.35 rise=1 td=1.600n
let tw0 = tck0 - 0.4n
meas tran td0 when v(d)=0.35 rise=1 td=$&tw0
let rep_ps_0 = (tck0-td0)*1e12
print rep_ps_0
meas tran tck1 when v(ck)=0.35 rise=1 td=3.600n
let tw1 = tck1 - 0.4n
meas tran td1 when v(d)=0.35 rise=1 td=$&tw1
let rep_ps_64 = (tck1-td1)*1e12
print rep_ps_64
meas tran tck2 when v(ck)=0.35 rise=1 td=5.600n
let tw2 = tck2 - 0.4n
meas tran td2 when v(d)=0.35 rise=1 td=$&tw2
let rep_ps_128 = (tck2-td2)*1e12
print rep_ps_128
meas tran tck3 when v(ck)=0.35 rise=1 td=7.600n
let tw3 = tck3 - 0.4n
meas tran td3 when v(d)=0.35 rise=1 td=$&tw3
let rep_ps_192 = (tck3-td3)*1e12
print rep_ps_192
meas tran tck4 when v(ck)=0.35 rise=1 td=9.600n
let tw4 = tck4 - 0.4n
meas tran td4 when v(d)=0.35 rise=1 td=$&tw4
let rep_ps_255 = (tck4-td4)*1e12
print rep_ps_255
.endc
.end
