pi carry deck: the DAC's A/B split at every thermometer carry, band 1, -40 C
* kit:
* Run at ss (python3 benches/blocks/run.py pi_carry ss): the deck sets -40 C itself,
* which no sign-off corner visits at ss. The PI's input is held low; the DAC is static.
* For each vctrl (V in mV) and carry 32k-1 -> 32k it prints stepK_mvV, the step of the
* B diode's share of the DAC current, s = I_B / (I_A + I_B), over its mean step
* (s(255) - s(0)) / 255, and stepbK_mvV, the step of I_B alone over its mean step:
* +1 is an ideal step, below 0 a wrong-way step.
.include header.spice
.include cells.spice
.temp -40
vdd vdd 0 {vdd}
vss vss 0 0
vvc vctrl 0 0.4
vsel vsel 0 0
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vin in 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
Xbias vctrl vsel vsel vsel b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias
Xpi in vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss pi
.options rshunt=1e9
.control
* vectors that outlive each op are kept in the const plot
op
let vdc = v(vdd)
setplot const
let vd = op1.vdc
let share = vector(256)
let bsum = vector(256)
let vcv = 0
let k = 0
let c = 0
let bit = 0
let lvl = 0
let ia = 0
let ib = 0
let lsb = 0
let lsbb = 0
let s0 = 0
let s255 = 0
let lo = 0
let st = 0
let stb = 0
foreach mv 385 400 425
  let vcv = $mv / 1000
  alter vvc dc = $&vcv
  foreach code 0 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255
    let k = 0
    let c = $code
    * c0..c7 from the code's bits
    while k < 8
      let bit = floor(c / 2) * 2
      let bit = c - bit
      let lvl = bit * vd
      alter vc$&k dc = $&lvl
      let c = floor(c / 2)
      let k = k + 1
    end
    op
    let ia = @n.xpi.nda[ids]
    let ib = @n.xpi.ndb[ids]
    let share[$code] = ib / (ia + ib)
    let bsum[$code] = ib
    setplot const
  end
  let lsb = (share[255] - share[0]) / 255
  let s0 = share[0]
  let s255 = share[255]
  let lsbb = (bsum[255] - bsum[0]) / 255
  echo "# pi_carry: vctrl $&vcv V, share of B at code 0 and 255: $&s0 $&s255"
  foreach hi 32 64 96 128 160 192 224
    let lo = $hi - 1
    let st = (share[$hi] - share[lo]) / lsb
    let stb = (bsum[$hi] - bsum[lo]) / lsbb
    echo "step{$hi}_mv{$mv} = $&st"
    echo "stepb{$hi}_mv{$mv} = $&stb"
  end
end
quit
.endc
.end
