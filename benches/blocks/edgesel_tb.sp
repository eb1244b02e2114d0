edgesel block deck: edge delays, pulse widths and gaps, edge k+1 moves, cal_en low
* kit: DFFASRHQNx1_ASAP7_75t_R BUFx12f_ASAP7_75t_R
.include header.spice
.include cells.spice
.param fref=1.2e9 tstart=0.3n ins=80p insf=0 en=1 kk=0 dsh=0
* k's bits, and the shift dsh on clk_out edge k+1 alone
.param kb0={kk-2*floor(kk/2)} kb1={floor(kk/2)-2*floor(kk/4)} kb2={floor(kk/4)}
.param ksel={kk+1-8*floor((kk+1)/8)}
.param sh0={dsh*(ksel==0)} sh1={dsh*(ksel==1)} sh2={dsh*(ksel==2)} sh3={dsh*(ksel==3)}
.param sh4={dsh*(ksel==4)} sh5={dsh*(ksel==5)} sh6={dsh*(ksel==6)} sh7={dsh*(ksel==7)}
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}

* taps: line-like 40 ps ramps through 200 ohm with the 1.0 fF tap wire, 50 % duty
vt0 st0 0 pulse(0 {vdd} {tstart+0/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt1 st1 0 pulse(0 {vdd} {tstart+1/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt2 st2 0 pulse(0 {vdd} {tstart+2/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt3 st3 0 pulse(0 {vdd} {tstart+3/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt4 st4 0 pulse(0 {vdd} {tstart+4/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt5 st5 0 pulse(0 {vdd} {tstart+5/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt6 st6 0 pulse(0 {vdd} {tstart+6/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
vt7 st7 0 pulse(0 {vdd} {tstart+7/(8*fref)-20p} 40p 40p {0.5/fref-40p} {1/fref})
rt0 st0 t0 {200*res_scale}
rt1 st1 t1 {200*res_scale}
rt2 st2 t2 {200*res_scale}
rt3 st3 t3 {200*res_scale}
rt4 st4 t4 {200*res_scale}
rt5 st5 t5 {200*res_scale}
rt6 st6 t6 {200*res_scale}
rt7 st7 t7 {200*res_scale}
ct0 t0 0 {1.0f*wire_scale*cap_scale}
ct1 t1 0 {1.0f*wire_scale*cap_scale}
ct2 t2 0 {1.0f*wire_scale*cap_scale}
ct3 t3 0 {1.0f*wire_scale*cap_scale}
ct4 t4 0 {1.0f*wire_scale*cap_scale}
ct5 t5 0 {1.0f*wire_scale*cap_scale}
ct6 t6 0 {1.0f*wire_scale*cap_scale}
ct7 t7 0 {1.0f*wire_scale*cap_scale}

* clk_out: four 15 ps pulses in series, pulse m high from edge 2m to edge 2m+1, each
* edge j at t_j + ins + sh_j, through 200 ohm into the kit clock root and its 20 fF.
* insf delays the falling edges by the root's rise-fall difference (set by a first run),
* so every clk_out edge comes a fixed insertion after its tap.
vc0 c1 0 pulse(0 {vdd} {tstart+0/(8*fref)+ins+sh0-7.5p} 15p 15p {1/(8*fref)-15p+sh1-sh0+insf} {1/fref})
vc1 c2 c1 pulse(0 {vdd} {tstart+2/(8*fref)+ins+sh2-7.5p} 15p 15p {1/(8*fref)-15p+sh3-sh2+insf} {1/fref})
vc2 c3 c2 pulse(0 {vdd} {tstart+4/(8*fref)+ins+sh4-7.5p} 15p 15p {1/(8*fref)-15p+sh5-sh4+insf} {1/fref})
vc3 cs c3 pulse(0 {vdd} {tstart+6/(8*fref)+ins+sh6-7.5p} 15p 15p {1/(8*fref)-15p+sh7-sh6+insf} {1/fref})
rcs cs ci {200*res_scale}
Xroot 0 vdd ci clk_out BUFx12f_ASAP7_75t_R
cclk clk_out 0 {20f*wire_scale*cap_scale}

* k and cal_en: static levels
vk0 k0 0 {kb0*vdd}
vk1 k1 0 {kb1*vdd}
vk2 k2 0 {kb2*vdd}
ven cal_en 0 {en*vdd}

* the block; each output drives a 2/2 inverter, about the replica's input gate
X1 clk_out t0 t1 t2 t3 t4 t5 t6 t7 k0 k1 k2 cal_en ea eb vdde 0 edgesel
Xla ea vdd 0 pi_load
Xlb eb vdd 0 pi_load

.options method=trap
.tran 2p 3.6n
.control
set wr_singlescale
* values kept across runs live in the const plot: g[1] eb - ea, g[2] clk edge k+1 - edge k, g[3] T

* ---- reference 1.2e9 Hz: every k, read in the third period; then edge k+1 moved by +4 and -4 ps, read in the second
setplot const
let g = vector(4)
let g[3] = 1/1.2e9
let tstop = 0.3e-9 + 3.45*g[3] + 0.25e-9
let tstops = 0.3e-9 + 2*g[3] + 0.45e-9
let dla = vector(8)
let dlb = vector(8)
let wa = vector(8)
let wb = vector(8)
let ga = vector(8)
let gb = vector(8)
let ep = vector(8)
let em = vector(8)
alterparam fref=1.2e9
alterparam en=1
* falling edges: trim insf so that edge 1 comes as long after t1 as edge 0 after t0
alterparam kk=0
alterparam dsh=0
alterparam insf=0
reset
tran 2p $&tstops
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tk = 0.3e-9 + g[3]
let tk1 = tk + g[3]/8
let tdc = tk + 100e-12 - g[3]/16
let tdc1 = tk1 + 100e-12 - g[3]/16
meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
let d = (tck - tk) - (tck1 - tk1)
let v0 = 1e12*d
echo "root_rise_minus_fall_1g2 = $&v0"
alterparam insf=$&d
foreach k 0 1 2 3 4 5 6 7
  alterparam kk=$k
  alterparam dsh=0
  reset
  tran 2p $&tstop
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 2*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let tkp = tk - g[3]
  let tk1p = tk1 - g[3]
  meas tran teaf when v(ea)=$&th fall=1 td=$&tk
  meas tran tebf when v(eb)=$&th fall=1 td=$&tk1
  meas tran teafp when v(ea)=$&th fall=1 td=$&tkp
  meas tran tebfp when v(eb)=$&th fall=1 td=$&tk1p
  let v0 = 1e12*(tck - tk)
  let v1 = 1e12*(tear - tck)
  let v2 = 1e12*(tebr - tck1)
  let v3 = 1e12*(teaf - tear)
  let v4 = 1e12*(tebf - tebr)
  let v5 = 1e12*(tear - teafp)
  let v6 = 1e12*(tebr - tebfp)
  let dla[$k] = v1
  let dlb[$k] = v2
  let wa[$k] = v3
  let wb[$k] = v4
  let ga[$k] = v5
  let gb[$k] = v6
  let g[1] = tebr - tear
  let g[2] = tck1 - tck
  echo "ins_1g2_k$k = $&v0"
  echo "dly_a_1g2_k$k = $&v1"
  echo "dly_b_1g2_k$k = $&v2"
  echo "width_a_1g2_k$k = $&v3"
  echo "width_b_1g2_k$k = $&v4"
  echo "gap_a_1g2_k$k = $&v5"
  echo "gap_b_1g2_k$k = $&v6"
  if $k = 0
    meas tran iblk avg i(vdde) from=$&tkp to=$&tk
    let pw = -1e6*iblk*vsup
    echo "power_uw_1g2 = $&pw"
  end
  alterparam dsh=+4e-12
  reset
  tran 2p $&tstops
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 1*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let mvc = 1e12*((tck1 - tck) - g[2])
  let v7 = 1e12*((tebr - tear) - g[1]) - mvc
  let ep[$k] = v7
  echo "clk_move_p4_1g2_k$k = $&mvc"
  echo "sep_err_p4_1g2_k$k = $&v7"
  alterparam dsh=-4e-12
  reset
  tran 2p $&tstops
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 1*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let mvc = 1e12*((tck1 - tck) - g[2])
  let v7 = 1e12*((tebr - tear) - g[1]) - mvc
  let em[$k] = v7
  echo "clk_move_m4_1g2_k$k = $&mvc"
  echo "sep_err_m4_1g2_k$k = $&v7"
end
setplot const
let ev = vector(4)
let od = vector(4)
let ev[0] = dla[0]
let ev[1] = dla[2]
let ev[2] = dla[4]
let ev[3] = dla[6]
let s = maximum(ev) - minimum(ev)
echo "dly_a_spread_even_1g2 = $&s"
let od[0] = dla[1]
let od[1] = dla[3]
let od[2] = dla[5]
let od[3] = dla[7]
let s = maximum(od) - minimum(od)
echo "dly_a_spread_odd_1g2 = $&s"
let ev[0] = dlb[0]
let ev[1] = dlb[2]
let ev[2] = dlb[4]
let ev[3] = dlb[6]
let s = maximum(ev) - minimum(ev)
echo "dly_b_spread_even_1g2 = $&s"
let od[0] = dlb[1]
let od[1] = dlb[3]
let od[2] = dlb[5]
let od[3] = dlb[7]
let s = maximum(od) - minimum(od)
echo "dly_b_spread_odd_1g2 = $&s"
let ev[0] = wa[0]
let ev[1] = wa[2]
let ev[2] = wa[4]
let ev[3] = wa[6]
let s = maximum(ev) - minimum(ev)
echo "width_a_spread_even_1g2 = $&s"
let od[0] = wa[1]
let od[1] = wa[3]
let od[2] = wa[5]
let od[3] = wa[7]
let s = maximum(od) - minimum(od)
echo "width_a_spread_odd_1g2 = $&s"
let ev[0] = wb[0]
let ev[1] = wb[2]
let ev[2] = wb[4]
let ev[3] = wb[6]
let s = maximum(ev) - minimum(ev)
echo "width_b_spread_even_1g2 = $&s"
let od[0] = wb[1]
let od[1] = wb[3]
let od[2] = wb[5]
let od[3] = wb[7]
let s = maximum(od) - minimum(od)
echo "width_b_spread_odd_1g2 = $&s"
let w = maximum(wa) - minimum(wa)
echo "width_a_spread_1g2 = $&w"
let w = maximum(wb) - minimum(wb)
echo "width_b_spread_1g2 = $&w"
let w = maximum(ga) - minimum(ga)
echo "gap_a_spread_1g2 = $&w"
let w = maximum(gb) - minimum(gb)
echo "gap_b_spread_1g2 = $&w"
let w = minimum(wa)
echo "width_min_1g2 = $&w"
let w = minimum(ga)
echo "gap_min_1g2 = $&w"
let w = maximum(abs(ep))
echo "sep_err_p4_worst_1g2 = $&w"
let w = maximum(abs(em))
echo "sep_err_m4_worst_1g2 = $&w"
* cal_en low at 1.2e9 Hz
alterparam en=0
alterparam kk=0
alterparam dsh=0
reset
tran 2p $&tstops
meas tran vsup find v(vdd) at=0.1n
meas tran eamax max v(ea) from=0.5n
meas tran ebmax max v(eb) from=0.5n
let tkp = 0.3e-9 + g[3]
let tk = 0.3e-9 + 2*g[3]
meas tran iblk avg i(vdde) from=$&tkp to=$&tk
let a = 1e3*eamax
let b = 1e3*ebmax
let pw = -1e6*iblk*vsup
echo "off_ea_max_mv_1g2 = $&a"
echo "off_eb_max_mv_1g2 = $&b"
echo "off_power_uw_1g2 = $&pw"

* ---- reference 7e8 Hz: every k, read in the third period; then edge k+1 moved by +4 and -4 ps, read in the second
setplot const
let g = vector(4)
let g[3] = 1/7e8
let tstop = 0.3e-9 + 3.45*g[3] + 0.25e-9
let tstops = 0.3e-9 + 2*g[3] + 0.45e-9
let dla = vector(8)
let dlb = vector(8)
let wa = vector(8)
let wb = vector(8)
let ga = vector(8)
let gb = vector(8)
let ep = vector(8)
let em = vector(8)
alterparam fref=7e8
alterparam en=1
* falling edges: trim insf so that edge 1 comes as long after t1 as edge 0 after t0
alterparam kk=0
alterparam dsh=0
alterparam insf=0
reset
tran 2p $&tstops
meas tran vsup find v(vdd) at=0.1n
let th = vsup/2
let tk = 0.3e-9 + g[3]
let tk1 = tk + g[3]/8
let tdc = tk + 100e-12 - g[3]/16
let tdc1 = tk1 + 100e-12 - g[3]/16
meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
let d = (tck - tk) - (tck1 - tk1)
let v0 = 1e12*d
echo "root_rise_minus_fall_0g7 = $&v0"
alterparam insf=$&d
foreach k 0 1 2 3 4 5 6 7
  alterparam kk=$k
  alterparam dsh=0
  reset
  tran 2p $&tstop
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 2*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let tkp = tk - g[3]
  let tk1p = tk1 - g[3]
  meas tran teaf when v(ea)=$&th fall=1 td=$&tk
  meas tran tebf when v(eb)=$&th fall=1 td=$&tk1
  meas tran teafp when v(ea)=$&th fall=1 td=$&tkp
  meas tran tebfp when v(eb)=$&th fall=1 td=$&tk1p
  let v0 = 1e12*(tck - tk)
  let v1 = 1e12*(tear - tck)
  let v2 = 1e12*(tebr - tck1)
  let v3 = 1e12*(teaf - tear)
  let v4 = 1e12*(tebf - tebr)
  let v5 = 1e12*(tear - teafp)
  let v6 = 1e12*(tebr - tebfp)
  let dla[$k] = v1
  let dlb[$k] = v2
  let wa[$k] = v3
  let wb[$k] = v4
  let ga[$k] = v5
  let gb[$k] = v6
  let g[1] = tebr - tear
  let g[2] = tck1 - tck
  echo "ins_0g7_k$k = $&v0"
  echo "dly_a_0g7_k$k = $&v1"
  echo "dly_b_0g7_k$k = $&v2"
  echo "width_a_0g7_k$k = $&v3"
  echo "width_b_0g7_k$k = $&v4"
  echo "gap_a_0g7_k$k = $&v5"
  echo "gap_b_0g7_k$k = $&v6"
  if $k = 0
    meas tran iblk avg i(vdde) from=$&tkp to=$&tk
    let pw = -1e6*iblk*vsup
    echo "power_uw_0g7 = $&pw"
  end
  alterparam dsh=+4e-12
  reset
  tran 2p $&tstops
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 1*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let mvc = 1e12*((tck1 - tck) - g[2])
  let v7 = 1e12*((tebr - tear) - g[1]) - mvc
  let ep[$k] = v7
  echo "clk_move_p4_0g7_k$k = $&mvc"
  echo "sep_err_p4_0g7_k$k = $&v7"
  alterparam dsh=-4e-12
  reset
  tran 2p $&tstops
  meas tran vsup find v(vdd) at=0.1n
  let th = vsup/2
  let tk = 0.3e-9 + 1*g[3] + $k*g[3]/8
  let tk1 = tk + g[3]/8
  let tdc = tk + 100e-12 - g[3]/16
  let tdc1 = tk1 + 100e-12 - g[3]/16
  meas tran tck when v(clk_out)=$&th cross=1 td=$&tdc
  meas tran tck1 when v(clk_out)=$&th cross=1 td=$&tdc1
  meas tran tear when v(ea)=$&th rise=1 td=$&tk
  meas tran tebr when v(eb)=$&th rise=1 td=$&tk1
  let mvc = 1e12*((tck1 - tck) - g[2])
  let v7 = 1e12*((tebr - tear) - g[1]) - mvc
  let em[$k] = v7
  echo "clk_move_m4_0g7_k$k = $&mvc"
  echo "sep_err_m4_0g7_k$k = $&v7"
end
setplot const
let ev = vector(4)
let od = vector(4)
let ev[0] = dla[0]
let ev[1] = dla[2]
let ev[2] = dla[4]
let ev[3] = dla[6]
let s = maximum(ev) - minimum(ev)
echo "dly_a_spread_even_0g7 = $&s"
let od[0] = dla[1]
let od[1] = dla[3]
let od[2] = dla[5]
let od[3] = dla[7]
let s = maximum(od) - minimum(od)
echo "dly_a_spread_odd_0g7 = $&s"
let ev[0] = dlb[0]
let ev[1] = dlb[2]
let ev[2] = dlb[4]
let ev[3] = dlb[6]
let s = maximum(ev) - minimum(ev)
echo "dly_b_spread_even_0g7 = $&s"
let od[0] = dlb[1]
let od[1] = dlb[3]
let od[2] = dlb[5]
let od[3] = dlb[7]
let s = maximum(od) - minimum(od)
echo "dly_b_spread_odd_0g7 = $&s"
let ev[0] = wa[0]
let ev[1] = wa[2]
let ev[2] = wa[4]
let ev[3] = wa[6]
let s = maximum(ev) - minimum(ev)
echo "width_a_spread_even_0g7 = $&s"
let od[0] = wa[1]
let od[1] = wa[3]
let od[2] = wa[5]
let od[3] = wa[7]
let s = maximum(od) - minimum(od)
echo "width_a_spread_odd_0g7 = $&s"
let ev[0] = wb[0]
let ev[1] = wb[2]
let ev[2] = wb[4]
let ev[3] = wb[6]
let s = maximum(ev) - minimum(ev)
echo "width_b_spread_even_0g7 = $&s"
let od[0] = wb[1]
let od[1] = wb[3]
let od[2] = wb[5]
let od[3] = wb[7]
let s = maximum(od) - minimum(od)
echo "width_b_spread_odd_0g7 = $&s"
let w = maximum(wa) - minimum(wa)
echo "width_a_spread_0g7 = $&w"
let w = maximum(wb) - minimum(wb)
echo "width_b_spread_0g7 = $&w"
let w = maximum(ga) - minimum(ga)
echo "gap_a_spread_0g7 = $&w"
let w = maximum(gb) - minimum(gb)
echo "gap_b_spread_0g7 = $&w"
let w = minimum(wa)
echo "width_min_0g7 = $&w"
let w = minimum(ga)
echo "gap_min_0g7 = $&w"
let w = maximum(abs(ep))
echo "sep_err_p4_worst_0g7 = $&w"
let w = maximum(abs(em))
echo "sep_err_m4_worst_0g7 = $&w"
* cal_en low at 7e8 Hz
alterparam en=0
alterparam kk=0
alterparam dsh=0
reset
tran 2p $&tstops
meas tran vsup find v(vdd) at=0.1n
meas tran eamax max v(ea) from=0.5n
meas tran ebmax max v(eb) from=0.5n
let tkp = 0.3e-9 + g[3]
let tk = 0.3e-9 + 2*g[3]
meas tran iblk avg i(vdde) from=$&tkp to=$&tk
let a = 1e3*eamax
let b = 1e3*ebmax
let pw = -1e6*iblk*vsup
echo "off_ea_max_mv_0g7 = $&a"
echo "off_eb_max_mv_0g7 = $&b"
echo "off_power_uw_0g7 = $&pw"
.endc
.end
