* Delay line stage

.subckt dl_stage in out vbn vbp b0 b1 b2 b3 vdd vss

* first inverter
Nps1 sp1 vbp vdd vdd pmos_lvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n   $ starver, 1:1 with bias's vbp diode; 2x L for flicker
Npi1 mid in  sp1 vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ switch: slvt is fully on early in a slow input edge, so the starver sets I (lvt/rvt: delay ratio over the window 1.36, slvt 1.45)
Nni1 mid in  sn1 vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ switch, as Npi1; 6 fins: 4 cut that ratio to 1.39, 8 cost 15 % in speed (ss 125 C, doc/notes/line-junction-load.md)
Nns1 sn1 vbn vss vss nmos_rvt nfin=6 l=42n asej=5508a adej=5508a psej=570n pdej=570n   $ starver, 1:1 with bias's vbn diode (gmid_tt.csv nmos_rvt nfin=6 l=42n vds=0.35 vgs=0.44: 28.6 uA at vctrl 0.35 V)

* second inverter
Nps2 sp2 vbp vdd vdd pmos_lvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n   $ as Nps1
Npi2 out mid sp2 vdd pmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ as Npi1
Nni2 out mid sn2 vss nmos_slvt nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ as Nni1
Nns2 sn2 vbn vss vss nmos_rvt nfin=6 l=42n asej=5508a adej=5508a psej=570n pdej=570n   $ as Nns1

* bit complements
Nib0p bb0 b0 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ static, smallest
Nib0n bb0 b0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib1p bb1 b1 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib1n bb1 b1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib2p bb2 b2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib2n bb2 b2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib3p bb3 b3 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib3n bb3 b3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n

* band bank on mid
* Transmission gates, because an NMOS switch charges its capacitor only to vdd - Vt and
* the load then depends on how long mid sat high (doc/notes/line-nmos-band-switch.md).
* A keeper holds each far plate at vss while its bit is off, so no node floats. Each bit's
* own switch, keeper and wire add about 0.1 fF, so the capacitors run a little above
* 1:2:4:8 to make the delay steps equal.
* bit 0
Nsm0 mid b0  km0 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ one fin per unit: equal switch RC in every bit
Ntm0 mid bb0 km0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nhm0 km0 bb0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ keeper, smallest
Ckm0 km0 vss {0.6f*cap_scale}                $ unit: a band step adds ~17 % to band 0 (C0 ~ 6 units, as bias's Icp law takes it); overlap 56 % at ss 125 C (bench bands)
* bit 1
Nsm1 mid b1  km1 vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Ntm1 mid bb1 km1 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nhm1 km1 bb1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ckm1 km1 vss {1.37f*cap_scale}               $ 2 units
* bit 2
Nsm2 mid b2  km2 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Ntm2 mid bb2 km2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nhm2 km2 bb2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ckm2 km2 vss {2.9f*cap_scale}                $ 4 units
* bit 3
Nsm3 mid b3  km3 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Ntm3 mid bb3 km3 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nhm3 km3 bb3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Ckm3 km3 vss {6.0f*cap_scale}                $ 8 units

* wire loads
Cwsp1 sp1 vss {0.15f*wire_scale*cap_scale}
Cwsn1 sn1 vss {0.15f*wire_scale*cap_scale}
Cwsp2 sp2 vss {0.15f*wire_scale*cap_scale}
Cwsn2 sn2 vss {0.15f*wire_scale*cap_scale}
Cwmid mid vss {0.15f*wire_scale*cap_scale}
Cwkm0 km0 vss {0.15f*wire_scale*cap_scale}
Cwkm1 km1 vss {0.15f*wire_scale*cap_scale}
Cwkm2 km2 vss {0.15f*wire_scale*cap_scale}
Cwkm3 km3 vss {0.15f*wire_scale*cap_scale}
Cwbb0 bb0 vss {0.15f*wire_scale*cap_scale}
Cwbb1 bb1 vss {0.15f*wire_scale*cap_scale}
Cwbb2 bb2 vss {0.15f*wire_scale*cap_scale}
Cwbb3 bb3 vss {0.15f*wire_scale*cap_scale}
Ctap  out vss {1.0f*wire_scale*cap_scale}    $ tap wire, the stated load

.ends dl_stage
