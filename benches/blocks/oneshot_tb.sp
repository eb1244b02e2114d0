oneshot block deck: one released edge per probe, early against D/T, flip point, run and power
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice
* The reference through refbuf; t0 from rline through one dl_stage; t8 from a
* source-timed 40 ps ramp through one dl_stage, so t8 is a line edge D after t0. t0 and
* t8 carry a tap's loads. ref carries, beside the oneshot, fl_detect's stage input.
* arm rises and falls 150 ps after a ref_in edge (refdiv's 82 ps and a logic flop).
* Per frequency: a calibration run with run high (edges passed, ref_in to t0, the t8
* stage's delay, power), one probe for each D/T, two probes (the second with arm high
* for six periods); at 1.2 GHz six bisection runs between D/T 0.97 and 1.03 for the flip.
* Bands: 0.7 GHz band 7, 1.2 GHz band 2, both at vctrl 0.35 V (a stage near T/8 at tt).
.param per=833.3p ka1=1 ka1f=5 ka2=1000 ka2f=1001 dx1=50 dx2=50 dref=150p ds8=120p runv=1
.param vcp=0.35 bb0=0 bb1=1 bb2=0 bb3=0 tst=0.2n
.func te(n) {tst + 7.5p + n*per}
vdd vdd 0 {vdd}
vdo vdo 0 {vdd}
vvc vc 0 {vcp}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
vb3 b3 0 {bb3*vdd}
Xbias vc 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
.nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31
* reference
vref srefin 0 pulse(0 {vdd} {tst} 15p 15p {per/2-15p} {per})
rref srefin ref_in {200*res_scale}
Xrb ref_in gate ref rline vdd 0 refbuf
Nrfn rfd ref 0 0 nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Nrfp rfd ref vdd vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Crfd rfd 0 {0.15f*wire_scale*cap_scale}
* t0 and its tap loads
Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xt0a t0 vdd 0 pi_load
Xt0b t0 vdd 0 pi_load
Xt0t t0 vdd 0 tap_load
Nt0n t0d t0 0 0 nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Nt0p t0d t0 vdd vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Ct0d t0d 0 {0.15f*wire_scale*cap_scale}
* t8: a probe edge for arm rises at ka1 and ka2 (D = dx1, dx2 times T), and with run high
* one edge a period at D = T
vt8 st8 m8 pwl(0 0 {te(ka1+2)+dref+dx1*per-ds8-20p} 0 {te(ka1+2)+dref+dx1*per-ds8+20p} {vdd}
+ {te(ka1+2)+dref+dx1*per-ds8+per/2-20p} {vdd} {te(ka1+2)+dref+dx1*per-ds8+per/2+20p} 0
+ {te(ka2+2)+dref+dx2*per-ds8-20p} 0 {te(ka2+2)+dref+dx2*per-ds8+20p} {vdd}
+ {te(ka2+2)+dref+dx2*per-ds8+per/2-20p} {vdd} {te(ka2+2)+dref+dx2*per-ds8+per/2+20p} 0)
vt8p m8 0 pulse(0 {runv*vdd} {te(0)+dref+per-ds8-20p} 40p 40p {per/2-40p} {per})
rt8 st8 s8 {200*res_scale}
cs8 s8 0 {0.15f*wire_scale*cap_scale}
Xs8 s8 t8 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage
Xt8a t8 vdd 0 pi_load
Xt8t t8 vdd 0 tap_load
Nt8n t8d t8 0 0 nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Nt8p t8d t8 vdd vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n
Ct8d t8d 0 {0.15f*wire_scale*cap_scale}
* logic levels; run starts high and falls before the first edge, because with run low
* the operating point came out NaN at ff in band 2
varm sarm 0 pwl(0 0 {te(ka1)+140p} 0 {te(ka1)+160p} {vdd} {te(ka1f)+140p} {vdd} {te(ka1f)+160p} 0
+ {te(ka2)+140p} 0 {te(ka2)+160p} {vdd} {te(ka2f)+140p} {vdd} {te(ka2f)+160p} 0)
rarm sarm arm {200*res_scale}
vrun srun 0 pwl(0 {vdd} 0.1n {vdd} 0.12n {runv*vdd})
rrun srun run {200*res_scale}
* the block, on its own supply
Xos ref arm run t8 vbn vbp b0 b1 b2 b3 gate early vdo 0 oneshot
* next stage: the logic's flop input on early (a 2/2-fin inverter stands in)
Nlen len early 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nlep len early vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Clen len 0 {0.15f*wire_scale*cap_scale}
.options method=trap gminsteps=-1
.control
set wrongv = 0
set runsv = 0
foreach ft 07 12
  let fg = $ft/10
  let per = 1e-9/fg
  set perv = "$&per"
  if fg lt 1
    alterparam bb0 = 1
    alterparam bb1 = 1
    alterparam bb2 = 1
  else
    alterparam bb0 = 0
    alterparam bb1 = 1
    alterparam bb2 = 0
  end
  alterparam per = $perv
  * calibration: run high, an edge a period on t8
  alterparam runv = 1
  alterparam ka1 = 1000
  alterparam ka1f = 1001
  alterparam ka2 = 1002
  alterparam ka2f = 1003
  alterparam dx1 = 50
  alterparam dx2 = 50
  reset
  let tstop = 0.2n + 6*$perv
  tran 2p $&tstop 0 5p
  let per = $perv
  let half = v(vdd)[0]/2
  let te3 = 0.2n + 7.5p + 2.75*per
  meas tran dr trig v(ref_in) val=$&half td=$&te3 rise=1 targ v(t0) val=$&half td=$&te3 rise=1
  meas tran dk trig v(ref_in) val=$&half td=$&te3 rise=1 targ v(xos.ck) val=$&half td=$&te3 rise=1
  meas tran d8 trig v(s8) val=$&half td=$&te3 rise=1 targ v(t8) val=$&half td=$&te3 rise=1
  let ta = 0.2n + 7.5p + 0.75*per
  let tb = 0.2n + 7.5p + 5.75*per
  let h = (v(rline) gt half)*(time gt ta)*(time lt tb)
  let n = length(h)
  let e = h[1,n-1] - h[0,n-2]
  let edges = floor(mean(e gt 0.5)*length(e) + 0.5)
  let gmax = vecmax(v(gate)*(time gt ta))
  let skew = (dk - dr)*1e12
  let te2 = 0.2n + 7.5p + 2*per
  meas tran iq avg i(vdo) from=$&te2 to=$&tstop
  let pw = -iq*v(vdd)[0]*1e6
  let drp = dr*1e12
  let d8p = d8*1e12
  echo "f{$ft}_run_edges_of_5 = $&edges"
  echo "f{$ft}_run_gate_max_v = $&gmax"
  echo "f{$ft}_ref_in_to_t0_ps = $&drp"
  echo "f{$ft}_ck_minus_t0_ps = $&skew"
  echo "f{$ft}_stage_ps = $&d8p"
  let iua = -iq*1e6
  echo "f{$ft}_run_power_uw = $&pw"
  echo "f{$ft}_run_current_ua = $&iua"
  let w = $wrongv + (edges ne 5)
  set wrongv = "$&w"
  let w = $runsv + 1
  set runsv = "$&w"
  set drv = "$&dr"
  set d8v = "$&d8"
  alterparam dref = $drv
  alterparam ds8 = $d8v
  destroy all
  * one probe for each D/T
  alterparam runv = 0
  alterparam ka1 = 1
  alterparam ka1f = 5
  foreach tag 090 097 103 110 160 230
    let dx = $tag/100
    alterparam dx1 = $&dx
    reset
    let tstop = 0.2n + 7.5p + 3*$perv + $drv + $perv*(dx*(dx gt 1) + (dx le 1)) + 300p
    tran 2p $&tstop 0 5p
    let per = $perv
    let dx = $tag/100
    let half = v(vdd)[0]/2
    let te3 = 0.2n + 7.5p + 3*per
    meas tran tt0 when v(t0)=$&half td=$&te3 rise=1
    meas tran tt8 when v(t8)=$&half td=$&te3 rise=1
    let tr = tstop - 5p
    meas tran ev find v(early) at=$&tr
    let ta = 0.2n + 7.5p + 1.75*per
    let h = (v(rline) gt half)*(time gt ta)
    let n = length(h)
    let e = h[1,n-1] - h[0,n-2]
    let edges = floor(mean(e gt 0.5)*length(e) + 0.5)
    let eb = ev gt half
    let dt = (tt8 - tt0)/per
    echo "f{$ft}_d{$tag}_early = $&eb"
    echo "f{$ft}_d{$tag}_edges = $&edges"
    echo "f{$ft}_d{$tag}_d_over_t = $&dt"
    let w = $wrongv + (eb ne (dx lt 1)) + (edges ne 1)
    set wrongv = "$&w"
    let w = $runsv + 1
    set runsv = "$&w"
    if abs(dx - 0.97) lt 0.001
      set dlov = "$&dt"
    end
    if abs(dx - 1.03) lt 0.001
      set dhiv = "$&dt"
    end
    destroy all
  end
  * two probes: D = 0.9 T, then D = 1.1 T with arm high for six periods
  alterparam ka2 = 9
  alterparam ka2f = 15
  alterparam dx1 = 0.9
  alterparam dx2 = 1.1
  reset
  let tstop = 0.2n + 7.5p + 16*$perv
  tran 2p $&tstop 0 5p
  let per = $perv
  let half = v(vdd)[0]/2
  let ta = 0.2n + 7.5p + 1.75*per
  let tm = 0.2n + 7.5p + 8.75*per
  let tc = 0.2n + 7.5p + 11.25*per
  let h = (v(rline) gt half)*(time gt ta)*(time lt tm)
  let n = length(h)
  let e = h[1,n-1] - h[0,n-2]
  let edges1 = floor(mean(e gt 0.5)*length(e) + 0.5)
  let h = (v(rline) gt half)*(time gt tm)
  let e = h[1,n-1] - h[0,n-2]
  let edges2 = floor(mean(e gt 0.5)*length(e) + 0.5)
  meas tran e1 find v(early) at=$&tm
  meas tran ec find v(early) at=$&tc
  let tr = tstop - 5p
  meas tran e2 find v(early) at=$&tr
  let early1 = e1 gt half
  let cleared = ec lt half
  let early2 = e2 gt half
  echo "f{$ft}_two_first_early = $&early1"
  echo "f{$ft}_two_first_edges = $&edges1"
  echo "f{$ft}_two_cleared = $&cleared"
  echo "f{$ft}_two_second_early = $&early2"
  echo "f{$ft}_two_second_edges_arm6 = $&edges2"
  let w = $wrongv + (early1 ne 1) + (edges1 ne 1) + (cleared ne 1) + (early2 ne 0) + (edges2 ne 1)
  set wrongv = "$&w"
  let w = $runsv + 1
  set runsv = "$&w"
  destroy all
  alterparam ka2 = 1000
  alterparam ka2f = 1001
  alterparam dx2 = 50
end
* flip point at 1.2 GHz: bisection by count between D/T 0.97 and 1.03
set xlov = 0.97
set xhiv = 1.03
foreach nb 1 2 3 4 5 6
  let xm = ($xlov + $xhiv)/2
  set xmv = "$&xm"
  alterparam dx1 = $xmv
  reset
  let tstop = 0.2n + 7.5p + 3*$perv + $drv + $perv*1.03 + 300p
  tran 2p $&tstop 0 5p
  let per = $perv
  let half = v(vdd)[0]/2
  let te3 = 0.2n + 7.5p + 3*per
  meas tran tt0 when v(t0)=$&half td=$&te3 rise=1
  meas tran tt8 when v(t8)=$&half td=$&te3 rise=1
  let tr = tstop - 5p
    meas tran ev find v(early) at=$&tr
  let dt = (tt8 - tt0)/per
  if ev gt half
    set xlov = $xmv
    set dlov = "$&dt"
  else
    set xhiv = $xmv
    set dhiv = "$&dt"
  end
  let eb = ev gt half
  echo "flip_run{$nb}_d_over_t = $&dt"
  echo "flip_run{$nb}_early = $&eb"
  let w = $runsv + 1
  set runsv = "$&w"
  destroy all
end
let flip = ($dlov + $dhiv)/2
let flip_ps = (flip - 1)*$perv*1e12
let flip_pct = (flip - 1)*100
let step_ps = ($dhiv - $dlov)*$perv*1e12
echo "flip_1g2_ps = $&flip_ps"
echo "flip_1g2_pct = $&flip_pct"
echo "flip_bracket_ps = $&step_ps"
echo "runs = $runsv"
echo "wrong = $wrongv"
.endc
.end
