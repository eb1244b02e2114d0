bias: vctrl presets (vc_en high, each vc_sel code) into Cloop, then released; biases at 0.35 V
* kit:
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* vctrl is Cloop (550 fF, as in cp) and its 1.0 fF wire: no source on it
Cloop vctrl 0 {550f*cap_scale}
Cwv vctrl 0 {1.0f*wire_scale*cap_scale}
.ic v(vctrl)=0
* vc_en high 0..1.2 us, codes 00 01 10 11 for 300 ns each (the preset settles with tau ~18 ns
* on Cloop); then vc_en low (presets off) for 0.3 us
Ven en 0 PWL(0 {vdd} 1.2u {vdd} 1.2001u 0)
Vs0 s0 0 PWL(0 0 0.3u 0 0.3001u {vdd} 0.6u {vdd} 0.6001u 0 0.9u 0 0.9001u {vdd})
Vs1 s1 0 PWL(0 0 0.6u 0 0.6001u {vdd})
Xb vctrl s0 s1 en 0 0 0 0 vbn vbp icpn icpp vdd 0 bias
* the charge pump's current units, drains at mid-rail
Vmn dn 0 0.35
Ncn dn icpn 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
Vmp dp 0 0.35
Ncp dp icpp vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
.options method=trap rshunt=1e12
.tran 100p 1.5u uic
.meas tran v_sel00 find v(vctrl) at=0.299u
.meas tran v_sel01 find v(vctrl) at=0.599u
.meas tran v_sel10 find v(vctrl) at=0.899u
.meas tran v_sel11 find v(vctrl) at=1.199u
* settling of the first preset from 0 V: time to 95 % of the 0.50 V tap
.meas tran t_pre00 when v(vctrl)={0.95*0.5*vdd/0.7} rise=1
* released at 1.2 us: vctrl must hold (leakage of the off switches against Cloop)
.meas tran v_rel_a find v(vctrl) at=1.201u
.meas tran v_rel_b find v(vctrl) at=1.499u
.meas tran p_bias_uw avg par('-i(Vdd)*vdd*1e6') from=1.3u to=1.49u
.meas tran p_bias_en_uw avg par('-i(Vdd)*vdd*1e6') from=1.0u to=1.19u
.end
