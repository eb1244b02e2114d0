replica block deck: T_rep against r and rc, and a seeded mismatch run
* kit: INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/replica.sp
.csparam vddc={vdd}

* supply, band and control voltage (the control section sets band and vctrl)
* The runs skip the operating point (it fails at ff): the supply ramps from zero in
* 50 ps, and the first measured edge comes a reference period later.
Vdd vdd 0 pwl(0 0 50p {vdd})
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Vvc vctrl 0 dc 0.35
Vz z 0 0
Xbias vctrl z z z b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias

* the line on the same bias, every tap loaded as in the whole deck
Vln lng 0 pulse(0 {vdd} 0.1n 15p 15p 485p 1n)
Rln lng t0 {200*res_scale}
Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line
Xlp1 t1 vdd 0 pi_load
Xlt1 t1 vdd 0 tap_load
Xlf1 t1 vdd 0 pi_load
Xlp2 t2 vdd 0 pi_load
Xlt2 t2 vdd 0 tap_load
Xlf2 t2 vdd 0 pi_load
Xlp3 t3 vdd 0 pi_load
Xlt3 t3 vdd 0 tap_load
Xlf3 t3 vdd 0 pi_load
Xlp4 t4 vdd 0 pi_load
Xlt4 t4 vdd 0 tap_load
Xlf4 t4 vdd 0 pi_load
Xlp5 t5 vdd 0 pi_load
Xlt5 t5 vdd 0 tap_load
Xlf5 t5 vdd 0 pi_load
Xlp6 t6 vdd 0 pi_load
Xlt6 t6 vdd 0 tap_load
Xlf6 t6 vdd 0 pi_load
Xlp7 t7 vdd 0 pi_load
Xlt7 t7 vdd 0 tap_load
Xlf7 t7 vdd 0 pi_load
Xlp8 t8 vdd 0 pi_load
Xlt8 t8 vdd 0 tap_load
Xlf8 t8 vdd 0 pi_load

* ea and eb as edgesel gives them: T/4 pulses once a period, eb T/8 after ea
Vea eag 0 pulse(0 {vdd} 0.3n 15p 15p 235p 1n)
Rea eag ea {200*res_scale}
Veb ebg 0 pulse(0 {vdd} 0.425n 15p 15p 235p 1n)
Reb ebg eb {200*res_scale}
Vcal cal_en 0 dc {vdd}

* codes: one cycle a state, changed 200 ps before ea rises
* state 0 (cycles 0 to 2) rc = 2, r = 128; then rc = 0..3, each with r = 0 64 128 192 255
Vrl rl 0 pwl(0 0 7.100n 0 7.115n {vdd} 8.100n {vdd} 8.115n 0 12.100n 0 12.115n {vdd} 13.100n {vdd} 13.115n 0 17.100n 0 17.115n {vdd} 18.100n {vdd} 18.115n 0 22.100n 0 22.115n {vdd})
Vr6 r6 0 pwl(0 0 4.100n 0 4.115n {vdd} 5.100n {vdd} 5.115n 0 6.100n 0 6.115n {vdd} 8.100n {vdd} 8.115n 0 9.100n 0 9.115n {vdd} 10.100n {vdd} 10.115n 0 11.100n 0 11.115n {vdd} 13.100n {vdd} 13.115n 0 14.100n 0 14.115n {vdd} 15.100n {vdd} 15.115n 0 16.100n 0 16.115n {vdd} 18.100n {vdd} 18.115n 0 19.100n 0 19.115n {vdd} 20.100n {vdd} 20.115n 0 21.100n 0 21.115n {vdd})
Vr7 r7 0 pwl(0 {vdd} 3.100n {vdd} 3.115n 0 5.100n 0 5.115n {vdd} 8.100n {vdd} 8.115n 0 10.100n 0 10.115n {vdd} 13.100n {vdd} 13.115n 0 15.100n 0 15.115n {vdd} 18.100n {vdd} 18.115n 0 20.100n 0 20.115n {vdd})
Vrc0 rc0 0 pwl(0 0 8.100n 0 8.115n {vdd} 13.100n {vdd} 13.115n 0 18.100n 0 18.115n {vdd})
Vrc1 rc1 0 pwl(0 {vdd} 3.100n {vdd} 3.115n 0 13.100n 0 13.115n {vdd})

Xrep ea eb cal_en vbn vbp b0 b1 b2 b3 rl rl rl rl rl rl r6 r7 rc0 rc1 ck d vdd 0 replica

* a logic input on ck and d, in place of the bbpd
Xlck 0 vdd ck nck INVx1_ASAP7_75t_R
Xld 0 vdd d nd INVx1_ASAP7_75t_R

.options method=trap rshunt=1e9

.control
* scalars that outlive the runs live in the const plot: create them before the first run
let vmid = vddc/2
let s = 0
let stage_ps = 0
let rep = vector(21)
let mm = vector(10)
let x = 0
let seed = 1
let ndev = 0

* the 1 GHz lock point of each corner, found by bisecting vctrl on this deck's line
* (2026-12-21); the stage delay measured below shows the lock error that is left
let band = 4
let vctrl_v = 0.3793
if vddc < 0.68
  let band = 2
  let vctrl_v = 0.4285
end
if vddc > 0.72
  let band = 10
  let vctrl_v = 0.4098
end
let bit0 = vddc*(band - 2*floor(band/2))
let bit1 = vddc*(floor(band/2) - 2*floor(band/4))
let bit2 = vddc*(floor(band/4) - 2*floor(band/8))
let bit3 = vddc*floor(band/8)
alter @vb0[dc] = bit0
alter @vb1[dc] = bit1
alter @vb2[dc] = bit2
alter @vb3[dc] = bit3
alter @vvc[dc] = vctrl_v
print band vctrl_v

* sweep: state s measured in cycle s + 2
tran 1p 23.2n 0 1.5p uic
meas tran l1 when v(t1)=$&vmid rise=1 td=12.05n
meas tran l8 when v(t8)=$&vmid rise=1 td=l1
let stage_ps = (l8 - l1)*1e12/7
print stage_ps
let s = 0
while s < 21
  let tw = (s + 2.2)*1e-9
  meas tran ta when v(ea)=$&vmid rise=1 td=$&tw
  meas tran tb when v(eb)=$&vmid rise=1 td=$&tw
  meas tran tc when v(ck)=$&vmid rise=1 td=ta
  meas tran td when v(d)=$&vmid rise=1 td=tb
  let rep[s] = ((tc - ta) - (td - tb))*1e12
  let s = s + 1
end
let rc = 0
while rc < 4
  let i = 1 + 5*rc
  let a0 = rep[i]
  let a1 = rep[i+1]
  let a2 = rep[i+2]
  let a3 = rep[i+3]
  let a4 = rep[i+4]
  echo rep_rc{$&rc}_r0_ps = $&a0
  echo rep_rc{$&rc}_r64_ps = $&a1
  echo rep_rc{$&rc}_r128_ps = $&a2
  echo rep_rc{$&rc}_r192_ps = $&a3
  echo rep_rc{$&rc}_r255_ps = $&a4
  let span = a4 - a0
  echo span_rc{$&rc}_ps = $&span
  let rc = rc + 1
end

* figures: start rc = 2, r = 128; r's code from its span at rc = 2
let start_ps = rep[13]
let lsb_ps = (rep[15] - rep[11])/255
let step01 = (rep[8] - rep[3])/lsb_ps
let step12 = (rep[13] - rep[8])/lsb_ps
let step23 = (rep[18] - rep[13])/lsb_ps
let reach_below_ps = rep[13] - rep[1]
let reach_above_ps = rep[20] - rep[13]
let tcell = 8*stage_ps
let reach_below_pct = 100*reach_below_ps/tcell
let reach_above_pct = 100*reach_above_ps/tcell
let offset_ps = start_ps - stage_ps
let state0_ps = rep[0]
print start_ps state0_ps lsb_ps step01 step12 step23 offset_ps
print reach_below_ps reach_above_ps reach_below_pct reach_above_pct

* mismatch (tt only): every own device of the replica, r = 128, rc = 2 (state 0)
if vddc > 0.68
if vddc < 0.72
* Names as in spice/replica.sp, dl_stage.sp, pi.sp, tap_load.sp and pi_load.sp: a device
* added there stays nominal here until it is listed.
set own0 = ( nnia1 nnia2 npia1 npia2 nnib1 nnib2 npib1 npib2 nnja1 nnja2 npja1 npja2 nnjb1 nnjb2 )
set own1 = ( npjb1 npjb2 nncb npcb nntn nptn nnpd nntp nptp nppu nrc0n nrc0p nrc1n nrc1p )
set own2 = ( nsc0 ntc0 nhc0 nsc1 ntc1 nhc1 nsd0 ntd0 nhd0 nsd1 ntd1 nhd1 nntd npth )
set own3 = ( nntl nnoc1 nnoc2 npoc1 npoc2 nnoi npoi nnod1 nnod2 npod1 npod2 nndi npdi )
set stg0 = ( nps1 npi1 nni1 nns1 nps2 npi2 nni2 nns2 nib0p nib0n nib1p nib1n nib2p nib2n )
set stg1 = ( nib3p nib3n nsm0 ntm0 nhm0 nsm1 ntm1 nhm1 nsm2 ntm2 nhm2 nsm3 ntm3 nhm3 )
set pid0 = ( nnin npin nnea npea npsd npid nnid nnsd nneb npeb nib0p nib0n nib1p nib1n )
set pid1 = ( nib2p nib2n nib3p nib3n nsm0 ntm0 nhm0 nsm1 ntm1 nhm1 nsm2 ntm2 nhm2 nsm3 )
set pid2 = ( ntm3 nhm3 npta npia nnta nnia nptb npib npcb nntb nnib nncb nno npo )
set pid3 = ( nref nrd nrd0 nrs0 nrd1 nrs1 nrd2 nrs2 nrd3 nrs3 nda nca nsa ndpa )
set pid4 = ( nspa ndb ncb nsb ndpb nspb nfa nfb nl0 nl0a nl0b nl1 nl1a nl1b )
set pid5 = ( nl2 nl2a nl2b nl3 nl3a nl3b nl4 nl4a nl4b nm1 nm2 nm3 nm4 nm5 )
set pid6 = ( nm6 nm7 n1a n1b n2a n2b n3a n3b n4a n4b n5a n5b n6a n6b )
set pid7 = ( n7a n7b ng2p7 ng2p6 ng2n6 ng2n7 ng6n7 ng6n6 ng6p6 ng6p7 ng3p6 ng3p5 ng3n7 ng3n6 )
set pid8 = ( ng3n5 ng5n6 ng5n5 ng5p7 ng5p6 ng5p5 nc5p nc5n ng1p5 ng1p2 ng1n5 ng1n2 ng7n5 ng7n6 )
set pid9 = ( ng7p5 ng7p6 ni2p ni2n ni3p ni3n ni5p ni5n ni6p ni6n )
set devs = ( )
foreach dv $own0 $own1 $own2 $own3
  set devs = ( $devs n.xrep.$dv )
end
foreach inst xsc1 xsc2 xsd1 xsd2 xbc xrs xbd xddr xddb
  foreach dv $stg0 $stg1
    set devs = ( $devs n.xrep.{$inst}.{$dv} )
  end
end
foreach inst xpc xpd
  foreach dv $pid0 $pid1 $pid2 $pid3 $pid4 $pid5 $pid6 $pid7 $pid8 $pid9
    set devs = ( $devs n.xrep.{$inst}.{$dv} )
  end
end
foreach inst xbcp xbct xbcf xrst xrsf xbdt xbdf
  foreach dv nn np
    set devs = ( $devs n.xrep.{$inst}.{$dv} )
  end
end
while seed < 11
  setseed $&seed
  let ndev = 0
  foreach nm $devs
    let nf = @{$nm}[nfin]
    let ll = @{$nm}[l]
    let dvt = 1.2e-9/sqrt(nf*70.5e-9*ll)*sgauss(0)
    alter $nm delvtrand = $&dvt
    let ndev = ndev + 1
  end
  tran 1p 3.2n 0 1.5p uic
  meas tran ta when v(ea)=$&vmid rise=1 td=2.2n
  meas tran tb when v(eb)=$&vmid rise=1 td=2.2n
  meas tran tc when v(ck)=$&vmid rise=1 td=ta
  meas tran td when v(d)=$&vmid rise=1 td=tb
  let x = ((tc - ta) - (td - tb))*1e12
  let mm[seed-1] = x
  echo rep_seed{$&seed}_ps = $&x
  destroy all
  let seed = seed + 1
end
let mm_mean_ps = mean(mm)
let mm_offset_ps = mm_mean_ps - stage_ps
let mm_sigma_ps = sqrt(mean((mm - mm_mean_ps)^2)*10/9)
let four_sigma_plus_offset_ps = 4*mm_sigma_ps + abs(mm_offset_ps)
print ndev mm_mean_ps mm_offset_ps mm_sigma_ps four_sigma_plus_offset_ps
end
end
.endc
.end
