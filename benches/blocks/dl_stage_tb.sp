dl_stage: stage delay in every band at vctrl 0.35 V, inside a chain of three stages
* kit:
.include header.spice
.include cells.spice
* from rest (uic): the supply ramps in 50 ps; the line and its biases settle by 1.5 ns
Vdd vdd 0 PWL(0 0 50p {vdd})
Vc vctrl 0 0.35
* one rising and one falling edge through 200 ohm, 15 ps
Vin src 0 PWL(0 0 2n 0 2.015n {vdd} 4n {vdd} 4.015n 0)
* band k: its own bias (so that the chains do not kick one another's), a driver
* stage, the stage measured, its next stage; a PI input inverter on each tap
Xb0 vctrl 0 0 0 0 0 0 0 vbn0 vbp0 icn0 icp0 vdd 0 bias
Rin0 src i0 {200*res_scale}
Xa0 i0 a0 vbn0 vbp0 0 0 0 0 vdd 0 dl_stage
Xm0 a0 m0 vbn0 vbp0 0 0 0 0 vdd 0 dl_stage
Xl0 m0 l0 vbn0 vbp0 0 0 0 0 vdd 0 dl_stage
Npa0 qa0 a0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna0 qa0 a0 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm0 qm0 m0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm0 qm0 m0 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl0 ql0 l0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl0 ql0 l0 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb1 vctrl 0 0 0 vdd 0 0 0 vbn1 vbp1 icn1 icp1 vdd 0 bias
Rin1 src i1 {200*res_scale}
Xa1 i1 a1 vbn1 vbp1 vdd 0 0 0 vdd 0 dl_stage
Xm1 a1 m1 vbn1 vbp1 vdd 0 0 0 vdd 0 dl_stage
Xl1 m1 l1 vbn1 vbp1 vdd 0 0 0 vdd 0 dl_stage
Npa1 qa1 a1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna1 qa1 a1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm1 qm1 m1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm1 qm1 m1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl1 ql1 l1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl1 ql1 l1 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb2 vctrl 0 0 0 0 vdd 0 0 vbn2 vbp2 icn2 icp2 vdd 0 bias
Rin2 src i2 {200*res_scale}
Xa2 i2 a2 vbn2 vbp2 0 vdd 0 0 vdd 0 dl_stage
Xm2 a2 m2 vbn2 vbp2 0 vdd 0 0 vdd 0 dl_stage
Xl2 m2 l2 vbn2 vbp2 0 vdd 0 0 vdd 0 dl_stage
Npa2 qa2 a2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna2 qa2 a2 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm2 qm2 m2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm2 qm2 m2 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl2 ql2 l2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl2 ql2 l2 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb3 vctrl 0 0 0 vdd vdd 0 0 vbn3 vbp3 icn3 icp3 vdd 0 bias
Rin3 src i3 {200*res_scale}
Xa3 i3 a3 vbn3 vbp3 vdd vdd 0 0 vdd 0 dl_stage
Xm3 a3 m3 vbn3 vbp3 vdd vdd 0 0 vdd 0 dl_stage
Xl3 m3 l3 vbn3 vbp3 vdd vdd 0 0 vdd 0 dl_stage
Npa3 qa3 a3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna3 qa3 a3 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm3 qm3 m3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm3 qm3 m3 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl3 ql3 l3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl3 ql3 l3 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb4 vctrl 0 0 0 0 0 vdd 0 vbn4 vbp4 icn4 icp4 vdd 0 bias
Rin4 src i4 {200*res_scale}
Xa4 i4 a4 vbn4 vbp4 0 0 vdd 0 vdd 0 dl_stage
Xm4 a4 m4 vbn4 vbp4 0 0 vdd 0 vdd 0 dl_stage
Xl4 m4 l4 vbn4 vbp4 0 0 vdd 0 vdd 0 dl_stage
Npa4 qa4 a4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna4 qa4 a4 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm4 qm4 m4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm4 qm4 m4 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl4 ql4 l4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl4 ql4 l4 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb5 vctrl 0 0 0 vdd 0 vdd 0 vbn5 vbp5 icn5 icp5 vdd 0 bias
Rin5 src i5 {200*res_scale}
Xa5 i5 a5 vbn5 vbp5 vdd 0 vdd 0 vdd 0 dl_stage
Xm5 a5 m5 vbn5 vbp5 vdd 0 vdd 0 vdd 0 dl_stage
Xl5 m5 l5 vbn5 vbp5 vdd 0 vdd 0 vdd 0 dl_stage
Npa5 qa5 a5 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna5 qa5 a5 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm5 qm5 m5 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm5 qm5 m5 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl5 ql5 l5 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl5 ql5 l5 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb6 vctrl 0 0 0 0 vdd vdd 0 vbn6 vbp6 icn6 icp6 vdd 0 bias
Rin6 src i6 {200*res_scale}
Xa6 i6 a6 vbn6 vbp6 0 vdd vdd 0 vdd 0 dl_stage
Xm6 a6 m6 vbn6 vbp6 0 vdd vdd 0 vdd 0 dl_stage
Xl6 m6 l6 vbn6 vbp6 0 vdd vdd 0 vdd 0 dl_stage
Npa6 qa6 a6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna6 qa6 a6 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm6 qm6 m6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm6 qm6 m6 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl6 ql6 l6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl6 ql6 l6 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb7 vctrl 0 0 0 vdd vdd vdd 0 vbn7 vbp7 icn7 icp7 vdd 0 bias
Rin7 src i7 {200*res_scale}
Xa7 i7 a7 vbn7 vbp7 vdd vdd vdd 0 vdd 0 dl_stage
Xm7 a7 m7 vbn7 vbp7 vdd vdd vdd 0 vdd 0 dl_stage
Xl7 m7 l7 vbn7 vbp7 vdd vdd vdd 0 vdd 0 dl_stage
Npa7 qa7 a7 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna7 qa7 a7 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm7 qm7 m7 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm7 qm7 m7 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl7 ql7 l7 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl7 ql7 l7 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb8 vctrl 0 0 0 0 0 0 vdd vbn8 vbp8 icn8 icp8 vdd 0 bias
Rin8 src i8 {200*res_scale}
Xa8 i8 a8 vbn8 vbp8 0 0 0 vdd vdd 0 dl_stage
Xm8 a8 m8 vbn8 vbp8 0 0 0 vdd vdd 0 dl_stage
Xl8 m8 l8 vbn8 vbp8 0 0 0 vdd vdd 0 dl_stage
Npa8 qa8 a8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna8 qa8 a8 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm8 qm8 m8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm8 qm8 m8 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl8 ql8 l8 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl8 ql8 l8 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb9 vctrl 0 0 0 vdd 0 0 vdd vbn9 vbp9 icn9 icp9 vdd 0 bias
Rin9 src i9 {200*res_scale}
Xa9 i9 a9 vbn9 vbp9 vdd 0 0 vdd vdd 0 dl_stage
Xm9 a9 m9 vbn9 vbp9 vdd 0 0 vdd vdd 0 dl_stage
Xl9 m9 l9 vbn9 vbp9 vdd 0 0 vdd vdd 0 dl_stage
Npa9 qa9 a9 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna9 qa9 a9 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm9 qm9 m9 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm9 qm9 m9 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl9 ql9 l9 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl9 ql9 l9 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb10 vctrl 0 0 0 0 vdd 0 vdd vbn10 vbp10 icn10 icp10 vdd 0 bias
Rin10 src i10 {200*res_scale}
Xa10 i10 a10 vbn10 vbp10 0 vdd 0 vdd vdd 0 dl_stage
Xm10 a10 m10 vbn10 vbp10 0 vdd 0 vdd vdd 0 dl_stage
Xl10 m10 l10 vbn10 vbp10 0 vdd 0 vdd vdd 0 dl_stage
Npa10 qa10 a10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna10 qa10 a10 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm10 qm10 m10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm10 qm10 m10 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl10 ql10 l10 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl10 ql10 l10 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb11 vctrl 0 0 0 vdd vdd 0 vdd vbn11 vbp11 icn11 icp11 vdd 0 bias
Rin11 src i11 {200*res_scale}
Xa11 i11 a11 vbn11 vbp11 vdd vdd 0 vdd vdd 0 dl_stage
Xm11 a11 m11 vbn11 vbp11 vdd vdd 0 vdd vdd 0 dl_stage
Xl11 m11 l11 vbn11 vbp11 vdd vdd 0 vdd vdd 0 dl_stage
Npa11 qa11 a11 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna11 qa11 a11 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm11 qm11 m11 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm11 qm11 m11 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl11 ql11 l11 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl11 ql11 l11 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb12 vctrl 0 0 0 0 0 vdd vdd vbn12 vbp12 icn12 icp12 vdd 0 bias
Rin12 src i12 {200*res_scale}
Xa12 i12 a12 vbn12 vbp12 0 0 vdd vdd vdd 0 dl_stage
Xm12 a12 m12 vbn12 vbp12 0 0 vdd vdd vdd 0 dl_stage
Xl12 m12 l12 vbn12 vbp12 0 0 vdd vdd vdd 0 dl_stage
Npa12 qa12 a12 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna12 qa12 a12 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm12 qm12 m12 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm12 qm12 m12 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl12 ql12 l12 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl12 ql12 l12 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb13 vctrl 0 0 0 vdd 0 vdd vdd vbn13 vbp13 icn13 icp13 vdd 0 bias
Rin13 src i13 {200*res_scale}
Xa13 i13 a13 vbn13 vbp13 vdd 0 vdd vdd vdd 0 dl_stage
Xm13 a13 m13 vbn13 vbp13 vdd 0 vdd vdd vdd 0 dl_stage
Xl13 m13 l13 vbn13 vbp13 vdd 0 vdd vdd vdd 0 dl_stage
Npa13 qa13 a13 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna13 qa13 a13 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm13 qm13 m13 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm13 qm13 m13 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl13 ql13 l13 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl13 ql13 l13 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb14 vctrl 0 0 0 0 vdd vdd vdd vbn14 vbp14 icn14 icp14 vdd 0 bias
Rin14 src i14 {200*res_scale}
Xa14 i14 a14 vbn14 vbp14 0 vdd vdd vdd vdd 0 dl_stage
Xm14 a14 m14 vbn14 vbp14 0 vdd vdd vdd vdd 0 dl_stage
Xl14 m14 l14 vbn14 vbp14 0 vdd vdd vdd vdd 0 dl_stage
Npa14 qa14 a14 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna14 qa14 a14 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm14 qm14 m14 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm14 qm14 m14 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl14 ql14 l14 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl14 ql14 l14 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xb15 vctrl 0 0 0 vdd vdd vdd vdd vbn15 vbp15 icn15 icp15 vdd 0 bias
Rin15 src i15 {200*res_scale}
Xa15 i15 a15 vbn15 vbp15 vdd vdd vdd vdd vdd 0 dl_stage
Xm15 a15 m15 vbn15 vbp15 vdd vdd vdd vdd vdd 0 dl_stage
Xl15 m15 l15 vbn15 vbp15 vdd vdd vdd vdd vdd 0 dl_stage
Npa15 qa15 a15 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nna15 qa15 a15 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npm15 qm15 m15 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnm15 qm15 m15 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npl15 ql15 l15 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnl15 ql15 l15 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
.options method=trap
.tran 1p 6.2n 0 5p uic
.meas tran tr_b0_ps trig v(a0) val={vdd/2} td=1.9n rise=1 targ v(m0) val={vdd/2} td=1.9n rise=1
.meas tran tr_b1_ps trig v(a1) val={vdd/2} td=1.9n rise=1 targ v(m1) val={vdd/2} td=1.9n rise=1
.meas tran tr_b2_ps trig v(a2) val={vdd/2} td=1.9n rise=1 targ v(m2) val={vdd/2} td=1.9n rise=1
.meas tran tr_b3_ps trig v(a3) val={vdd/2} td=1.9n rise=1 targ v(m3) val={vdd/2} td=1.9n rise=1
.meas tran tr_b4_ps trig v(a4) val={vdd/2} td=1.9n rise=1 targ v(m4) val={vdd/2} td=1.9n rise=1
.meas tran tr_b5_ps trig v(a5) val={vdd/2} td=1.9n rise=1 targ v(m5) val={vdd/2} td=1.9n rise=1
.meas tran tr_b6_ps trig v(a6) val={vdd/2} td=1.9n rise=1 targ v(m6) val={vdd/2} td=1.9n rise=1
.meas tran tr_b7_ps trig v(a7) val={vdd/2} td=1.9n rise=1 targ v(m7) val={vdd/2} td=1.9n rise=1
.meas tran tr_b8_ps trig v(a8) val={vdd/2} td=1.9n rise=1 targ v(m8) val={vdd/2} td=1.9n rise=1
.meas tran tr_b9_ps trig v(a9) val={vdd/2} td=1.9n rise=1 targ v(m9) val={vdd/2} td=1.9n rise=1
.meas tran tr_b10_ps trig v(a10) val={vdd/2} td=1.9n rise=1 targ v(m10) val={vdd/2} td=1.9n rise=1
.meas tran tr_b11_ps trig v(a11) val={vdd/2} td=1.9n rise=1 targ v(m11) val={vdd/2} td=1.9n rise=1
.meas tran tr_b12_ps trig v(a12) val={vdd/2} td=1.9n rise=1 targ v(m12) val={vdd/2} td=1.9n rise=1
.meas tran tr_b13_ps trig v(a13) val={vdd/2} td=1.9n rise=1 targ v(m13) val={vdd/2} td=1.9n rise=1
.meas tran tr_b14_ps trig v(a14) val={vdd/2} td=1.9n rise=1 targ v(m14) val={vdd/2} td=1.9n rise=1
.meas tran tr_b15_ps trig v(a15) val={vdd/2} td=1.9n rise=1 targ v(m15) val={vdd/2} td=1.9n rise=1
.meas tran tf_b0_ps trig v(a0) val={vdd/2} td=1.9n fall=1 targ v(m0) val={vdd/2} td=1.9n fall=1
.meas tran tf_b1_ps trig v(a1) val={vdd/2} td=1.9n fall=1 targ v(m1) val={vdd/2} td=1.9n fall=1
.meas tran tf_b2_ps trig v(a2) val={vdd/2} td=1.9n fall=1 targ v(m2) val={vdd/2} td=1.9n fall=1
.meas tran tf_b3_ps trig v(a3) val={vdd/2} td=1.9n fall=1 targ v(m3) val={vdd/2} td=1.9n fall=1
.meas tran tf_b4_ps trig v(a4) val={vdd/2} td=1.9n fall=1 targ v(m4) val={vdd/2} td=1.9n fall=1
.meas tran tf_b5_ps trig v(a5) val={vdd/2} td=1.9n fall=1 targ v(m5) val={vdd/2} td=1.9n fall=1
.meas tran tf_b6_ps trig v(a6) val={vdd/2} td=1.9n fall=1 targ v(m6) val={vdd/2} td=1.9n fall=1
.meas tran tf_b7_ps trig v(a7) val={vdd/2} td=1.9n fall=1 targ v(m7) val={vdd/2} td=1.9n fall=1
.meas tran tf_b8_ps trig v(a8) val={vdd/2} td=1.9n fall=1 targ v(m8) val={vdd/2} td=1.9n fall=1
.meas tran tf_b9_ps trig v(a9) val={vdd/2} td=1.9n fall=1 targ v(m9) val={vdd/2} td=1.9n fall=1
.meas tran tf_b10_ps trig v(a10) val={vdd/2} td=1.9n fall=1 targ v(m10) val={vdd/2} td=1.9n fall=1
.meas tran tf_b11_ps trig v(a11) val={vdd/2} td=1.9n fall=1 targ v(m11) val={vdd/2} td=1.9n fall=1
.meas tran tf_b12_ps trig v(a12) val={vdd/2} td=1.9n fall=1 targ v(m12) val={vdd/2} td=1.9n fall=1
.meas tran tf_b13_ps trig v(a13) val={vdd/2} td=1.9n fall=1 targ v(m13) val={vdd/2} td=1.9n fall=1
.meas tran tf_b14_ps trig v(a14) val={vdd/2} td=1.9n fall=1 targ v(m14) val={vdd/2} td=1.9n fall=1
.meas tran tf_b15_ps trig v(a15) val={vdd/2} td=1.9n fall=1 targ v(m15) val={vdd/2} td=1.9n fall=1
.end
