dl_stage: stage delay in band 0 and band 15 at vctrl 0.35 V, with its next stage as load
* kit:
.include header.spice
.include cells.spice
* bias from vctrl (presets off); the cp units' gates left as they are
Vdd vdd 0 {vdd}
Vc vctrl 0 0.35
Vhi hi 0 {vdd}
Xb0 vctrl 0 0 0 0 0 0 0 vbn vbp icpn icpp vdd 0 bias
* one edge through 200 ohm, 15 ps
Vin src 0 PWL(0 0 50p 0 65p {vdd} 1.05n {vdd} 1.065n 0)
Rin src in {200*res_scale}
* band 0: DUT, then the next stage as its load, which drives one PI-like inverter
X0 in a0 vbn vbp 0 0 0 0 vdd 0 dl_stage
X0l a0 a0l vbn vbp 0 0 0 0 vdd 0 dl_stage
Np0 q0 a0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn0 q0 a0 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
* band 15
X1 in a1 vbn vbp hi hi hi hi vdd 0 dl_stage
X1l a1 a1l vbn vbp hi hi hi hi vdd 0 dl_stage
Np1 q1 a1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nn1 q1 a1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
.options method=trap rshunt=1e12
.nodeset v(xb0.pa)=0.38 v(vbn)=0.46 v(vbp)=0.30
.tran 1p 2n 0 5p
.meas tran tr_b0_ps trig v(in) val={vdd/2} rise=1 targ v(a0) val={vdd/2} rise=1
.meas tran tf_b0_ps trig v(in) val={vdd/2} fall=1 targ v(a0) val={vdd/2} fall=1
.meas tran tr_b15_ps trig v(in) val={vdd/2} rise=1 targ v(a1) val={vdd/2} rise=1
.meas tran tf_b15_ps trig v(in) val={vdd/2} fall=1 targ v(a1) val={vdd/2} fall=1
.meas tran trl_b0_ps trig v(a0) val={vdd/2} rise=1 targ v(a0l) val={vdd/2} rise=1
.meas tran trl_b15_ps trig v(a1) val={vdd/2} rise=1 targ v(a1l) val={vdd/2} rise=1
.end
