cp block deck: charge per pulse vs width, charge at zero phase offset, up/dn currents, vctrl C
* kit: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
.include header.spice
.include cells.spice
.param icp=20u vc=0.35
vdd vdd 0 {vdd}
* Icp units biased from diode-connected copies of the unit fed by the deck's current
Nbn icpn icpn 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
Nbp icpp icpp vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
ibn vdd icpn {icp}
ibp icpp 0 {icp}
* up/upb/dn/dnb: PWL through 200 ohm into two kit inverters each, as the pfd drives them
* cycles (up ps, dn ps) from 300 ps into each 1 ns cycle: 0/0 100/100 100/100 50/0 100/0 200/0 0/50 0/100 0/200 100/100 0/0
* then up held high 11-13 ns, dn held high 14-16 ns (static currents)
vup sup 0 pwl(0 0 1300p 0 1320p {vdd} 1400p {vdd} 1420p 0 2300p 0 2320p {vdd} 2400p {vdd} 2420p 0 3300p 0 3320p {vdd} 3350p {vdd} 3370p 0 4300p 0 4320p {vdd} 4400p {vdd} 4420p 0 5300p 0 5320p {vdd} 5500p {vdd} 5520p 0 9300p 0 9320p {vdd} 9400p {vdd} 9420p 0 11000p 0 11020p {vdd} 13000p {vdd} 13020p 0)
rup sup iup {200*res_scale}
Xup1 0 vdd iup mup INVx1_ASAP7_75t_R
Xup2 0 vdd mup up INVx2_ASAP7_75t_R
cupm mup 0 {0.15f*wire_scale*cap_scale}
cupo up 0 {0.15f*wire_scale*cap_scale}
vupb supb 0 pwl(0 {vdd} 1300p {vdd} 1320p 0 1400p 0 1420p {vdd} 2300p {vdd} 2320p 0 2400p 0 2420p {vdd} 3300p {vdd} 3320p 0 3350p 0 3370p {vdd} 4300p {vdd} 4320p 0 4400p 0 4420p {vdd} 5300p {vdd} 5320p 0 5500p 0 5520p {vdd} 9300p {vdd} 9320p 0 9400p 0 9420p {vdd} 11000p {vdd} 11020p 0 13000p 0 13020p {vdd})
rupb supb iupb {200*res_scale}
Xupb1 0 vdd iupb mupb INVx1_ASAP7_75t_R
Xupb2 0 vdd mupb upb INVx2_ASAP7_75t_R
cupbm mupb 0 {0.15f*wire_scale*cap_scale}
cupbo upb 0 {0.15f*wire_scale*cap_scale}
vdn sdn 0 pwl(0 0 1300p 0 1320p {vdd} 1400p {vdd} 1420p 0 2300p 0 2320p {vdd} 2400p {vdd} 2420p 0 6300p 0 6320p {vdd} 6350p {vdd} 6370p 0 7300p 0 7320p {vdd} 7400p {vdd} 7420p 0 8300p 0 8320p {vdd} 8500p {vdd} 8520p 0 9300p 0 9320p {vdd} 9400p {vdd} 9420p 0 14000p 0 14020p {vdd} 16000p {vdd} 16020p 0)
rdn sdn idn {200*res_scale}
Xdn1 0 vdd idn mdn INVx1_ASAP7_75t_R
Xdn2 0 vdd mdn dn INVx2_ASAP7_75t_R
cdnm mdn 0 {0.15f*wire_scale*cap_scale}
cdno dn 0 {0.15f*wire_scale*cap_scale}
vdnb sdnb 0 pwl(0 {vdd} 1300p {vdd} 1320p 0 1400p 0 1420p {vdd} 2300p {vdd} 2320p 0 2400p 0 2420p {vdd} 6300p {vdd} 6320p 0 6350p 0 6370p {vdd} 7300p {vdd} 7320p 0 7400p 0 7420p {vdd} 8300p {vdd} 8320p 0 8500p 0 8520p {vdd} 9300p {vdd} 9320p 0 9400p 0 9420p {vdd} 14000p {vdd} 14020p 0 16000p 0 16020p {vdd})
rdnb sdnb idnb {200*res_scale}
Xdnb1 0 vdd idnb mdnb INVx1_ASAP7_75t_R
Xdnb2 0 vdd mdnb dnb INVx2_ASAP7_75t_R
cdnbm mdnb 0 {0.15f*wire_scale*cap_scale}
cdnbo dnb 0 {0.15f*wire_scale*cap_scale}
* vctrl held at vc by a source (the charge then is the current's integral); Cloop inside
vf vf 0 {vc} ac 1
vm vctrl vf 0
Xcp up upb dn dnb icpn icpp vctrl vdd 0 cp
.options method=trap rshunt=1e9
.control
foreach vcv 020 035 050
  if $vcv = 020
    alterparam vc = 0.2
  end
  if $vcv = 035
    alterparam vc = 0.35
  end
  if $vcv = 050
    alterparam vc = 0.5
  end
  reset
  op
  ac lin 1 100meg 100meg
  * total C on vctrl; the cp holds Cloop 500 fF and the 1.0 fF wire, both x cap_scale,
  * so the device part is this less 501 fF x cap_scale (1.2 at ss, 0.8 at ff)
  let cdev = (-imag(i(vm))/(2*pi*100e6))*1e15
  echo "cvctrl_total_ff_$vcv = $&cdev"
  tran 2p 17000p
  meas tran q0 integ i(vm) from=0p to=1000p
  meas tran q1 integ i(vm) from=1000p to=2000p
  meas tran q2 integ i(vm) from=2000p to=3000p
  meas tran q3 integ i(vm) from=3000p to=4000p
  meas tran q4 integ i(vm) from=4000p to=5000p
  meas tran q5 integ i(vm) from=5000p to=6000p
  meas tran q6 integ i(vm) from=6000p to=7000p
  meas tran q7 integ i(vm) from=7000p to=8000p
  meas tran q8 integ i(vm) from=8000p to=9000p
  meas tran q9 integ i(vm) from=9000p to=10000p
  meas tran q10 integ i(vm) from=10000p to=11000p
  meas tran iup avg i(vm) from=12000p to=12900p
  meas tran idn avg i(vm) from=15000p to=15900p
  meas tran ivdd avg i(vdd) from=1000p to=3000p
  meas tran dump_min min v(xcp.dump) from=1000p to=11000p
  meas tran dump_max max v(xcp.dump) from=1000p to=11000p
  * charge into vctrl per cycle in fC (positive raises vctrl; i(vm) flows out of the cp)
  let qidle = q0*1e15
  let qzero = (q1+q2+q9)/3*1e15
  echo "q_zero_err_fc_$vcv = $&qzero"
  echo "q_idle_fc_$vcv = $&qidle"
  let qq = q3*1e15
  echo "q_up50ps_fc_$vcv = $&qq"
  let qq = q4*1e15
  echo "q_up100ps_fc_$vcv = $&qq"
  let qq = q5*1e15
  echo "q_up200ps_fc_$vcv = $&qq"
  let qq = q6*1e15
  echo "q_dn50ps_fc_$vcv = $&qq"
  let qq = q7*1e15
  echo "q_dn100ps_fc_$vcv = $&qq"
  let qq = q8*1e15
  echo "q_dn200ps_fc_$vcv = $&qq"
  let iu = iup*1e6
  let id = -idn*1e6
  let mm = 200*(iu-id)/(iu+id)
  echo "iup_ua_$vcv = $&iu"
  echo "idn_ua_$vcv = $&id"
  echo "mismatch_pct_$vcv = $&mm"
  let pw = -ivdd*0.7*1e6
  echo "p_uw_deck_$vcv = $&pw"
  echo "dump_min_$vcv = $&dump_min"
  echo "dump_max_$vcv = $&dump_max"
end
.endc
.end
