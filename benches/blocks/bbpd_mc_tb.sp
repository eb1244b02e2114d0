bbpd mismatch deck: flip point over ten fixed seeds
* kit: INVx1_ASAP7_75t_R
.include header.spice
.include cells.spice

* the sources of bbpd_tb.sp, run 1: d walks from 20 ps before ck to 40 ps after
Vdd  vdd 0 {vdd}
Vddb vddb 0 {vdd}
.func wave(x) {min(max(x/15p, 0), 1) - min(max((x - 250p)/15p, 0), 1)}
.func phase(t, td, per) {(t - td) - per*floor((t - td)/per)}
Bck ckg 0 v = {vdd}*u(time - 0.5n)*wave(phase(time, 1n, 1n))
Rck ckg ck 200
Bd  dg 0 v = {vdd}*u(time - 0.5n)*wave(phase(time, 0.98n, 1.001n))
Rd  dg d 200
Ven eng 0 pwl(0 0 0.3n 0 0.315n {vdd})
Ren eng en 200

X1 d ck en q vddb 0 bbpd
Xl 0 vdd q qn INVx1_ASAP7_75t_R

.options method=trap
.control
* threshold sigma by size: 1.2 mV.um / sqrt(nfin x 70.5 nm x L)
let s1 = 1.2e-9/sqrt(1*70.5e-9*21e-9)
let s2 = 1.2e-9/sqrt(2*70.5e-9*21e-9)
let s4 = 1.2e-9/sqrt(4*70.5e-9*21e-9)
let s1l = 1.2e-9/sqrt(1*70.5e-9*42e-9)
set sig1 = "$&s1"
set sig2 = "$&s2"
set sig4 = "$&s4"
set sig1l = "$&s1l"

set n = 0
set sum = 0
set sumsq = 0
foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed

  * every own device of the block, its own draw
  foreach dev n.x1.nnen n.x1.npen n.x1.nnc2 n.x1.nnp2 n.x1.nnn2 n.x1.nnsh n.x1.np1 n.x1.np2 n.x1.np5 n.x1.np6 n.x1.nnsn n.x1.npsn n.x1.nnsp n.x1.npsp n.x1.nnb1 n.x1.nnb2 n.x1.npb1 n.x1.npb2 n.x1.nnx1 n.x1.nnx2 n.x1.nnx3 n.x1.npx1 n.x1.npx2 n.x1.npx3 n.x1.nnq n.x1.npq
    let dv = $sig1*sgauss(0)
    alter $dev delvtrand = $&dv
  end
  foreach dev n.x1.nnci n.x1.npci n.x1.nnc1 n.x1.nnp1 n.x1.nnn1 n.x1.nn3 n.x1.nn4 n.x1.np3 n.x1.np4
    let dv = $sig2*sgauss(0)
    alter $dev delvtrand = $&dv
  end
  foreach dev n.x1.npc1 n.x1.npc2 n.x1.npp1 n.x1.npp2 n.x1.npn1 n.x1.npn2 n.x1.nnt n.x1.nn1 n.x1.nn2
    let dv = $sig4*sgauss(0)
    alter $dev delvtrand = $&dv
  end
  foreach dev n.x1.nndi n.x1.npdi n.x1.nndt n.x1.npdt
    let dv = $sig1l*sgauss(0)
    alter $dev delvtrand = $&dv
  end

  * flip: the first cycle that reads long, and the one before
  tran 1p 62n 0 1p
  meas tran tq when v(q)=0.35 rise=1 td=1n
  let w1 = tq - 0.6n
  meas tran tck1 when v(ck)=0.35 rise=1 td=$&w1
  meas tran td1 when v(d)=0.35 rise=1 td=$&w1
  let w0 = tq - 1.6n
  meas tran tck0 when v(ck)=0.35 rise=1 td=$&w0
  meas tran td0 when v(d)=0.35 rise=1 td=$&w0
  let flip = ((td1 - tck1) + (td0 - tck0))*1e12/2
  echo flip_seed$seed = $&flip
  let newsum = $sum + flip
  let newsumsq = $sumsq + flip*flip
  set sum = "$&newsum"
  set sumsq = "$&newsumsq"
  let newn = $n + 1
  set n = "$&newn"
  destroy
end

let flip_mean_ps = $sum/$n
let flip_sigma_ps = sqrt(($sumsq - $n*flip_mean_ps^2)/($n - 1))
let seeds = $n
print seeds flip_mean_ps flip_sigma_ps
.endc
.end
