* dl_stage: one stage of the Tomtapline delay line (T/8 = 125 ps in lock at 1 GHz).
*
* Ports: in out vbn vbp b0 b1 b2 b3 vdd vss
*   in, out   non-inverting: two current-starved inverters, in -> mid -> out
*   vbn, vbp  starving biases from bias (NMOS diode / PMOS diode, 1:1 with the starving
*             devices here: vbn gates an nmos_rvt nfin=6 l=42n, vbp a pmos_lvt nfin=8 l=42n)
*   b0..b3    band code k = b0 + 2 b1 + 4 b2 + 8 b3, full-swing CMOS; higher k is slower
*
* Delay ~ C_k / I(vctrl): the band bank sets C_k = C0 + k Cu on the inner node `mid`, the
* bias sets I. Cu is sized against the current ratio that bias gives between the quarter
* points (I(0.425) / I(0.275) 1.43-1.67 over corners, line-delay ratio r_D 1.35-1.52) so that
* adjacent bands overlap by about 50 % or more (Cu <= C0 (r_D - 1) / 2; the bank's
* added load grows the delay slightly faster than linearly, which spreads the codes
* more evenly). The bank sits on `mid` only, so `out` (the tap, to the next stage, a PI
* input and its 1.0 fF wire) keeps the same edge rate in every band, and the line costs
* half the bank devices of a two-node bank.
* Measured: benches/bands.py (bands bench; the figures are in doc/notes/line-bands.md,
* schematic, tt/ss/ff x -40/125 C). Stage delay in lock at 1 GHz: 125 ps (tt: band 3-5).
* Power: 8 stages + dummy draw 72 uA at 1 GHz, band 5 (benches/blocks/delay_line_tb.sp,
* tt): ~6 uW a stage against 0.4 mW budgeted. The starving devices carry the bias current 1:1, i.e. the
* stage is starved well below what the switching pair could give (the switching pair
* has more fins and minimum length): the delay then follows the bias current closely
* (r_D / r_I ~ 0.9), which the band plan needs; the starving pair runs at vbn ~0.44 V at
* vctrl 0.35 V, tt (gmid_tt.csv: nmos_rvt nfin=6 l=42n vds=0.35 vgs=0.44: 28.6 uA, gm/id 12.4), in
* moderate inversion, and at twice the minimum length for flicker noise.

.subckt dl_stage in out vbn vbp b0 b1 b2 b3 vdd vss

* --- inverter 1: in -> mid ------------------------------------------------------------
Nps1 sp1 vbp vdd vdd pmos_lvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n   $ PMOS starving device, 1:1 copy of bias's vbp diode; l=42n for flicker
Npi1 mid in  sp1 vdd pmos_lvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n   $ switching PMOS, min length and more fins than the starver so the starver sets the current
Nni1 mid in  sn1 vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n   $ switching NMOS, as the PMOS
Nns1 sn1 vbn vss vss nmos_rvt nfin=6 l=42n asej=5508a adej=5508a psej=570n pdej=570n   $ NMOS starving device, 1:1 copy of bias's vbn diode (gmid_tt.csv nmos_rvt nfin=6 l=42n vds=0.35 vgs=0.44: 28.6 uA, its point at vctrl 0.35 V)

* --- inverter 2: mid -> out -----------------------------------------------------------
Nps2 sp2 vbp vdd vdd pmos_lvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n   $ as Nps1
Npi2 out mid sp2 vdd pmos_lvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n   $ as Npi1
Nni2 out mid sn2 vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n   $ as Nni1
Nns2 sn2 vbn vss vss nmos_rvt nfin=6 l=42n asej=5508a adej=5508a psej=570n pdej=570n   $ as Nns1

* --- fixed load: sets C0, so the first band step Cu / C0 stays near 7 % ---------------
Cfm mid vss {0.5f*cap_scale}                 $ fixed part of the inner node's C0
Cfo out vss {1.0f*cap_scale}                 $ fixed part of the output node's C0 (besides the tap wire)

* --- band bank on mid: binary weights 1, 2, 4, 8 x 0.85 fF -----------------------------
* Transmission-gate switches: an NMOS-only switch passes mid only up to vdd - Vt, so its
* capacitor's charge depends on how long mid sat high (a first edge from rest was 15 %
* slower than the edges of a running 1 GHz train, and rising and falling edges differed
* by 25 %: doc/notes/line-nmos-band-switch.md). The TG follows mid over the full swing,
* so every edge sees the same load. Both devices slvt, fins in the binary ratio, so
* every bit has the same switch RC (0.85 fF on one fin pair, a few ps). The bit
* complements are made here (the stage's ports carry b0..b3 only). When a bit is off,
* a one-fin NMOS holds the far plate at vss, so no node floats and both switch devices
* stay off over the whole swing of mid.
Nib0p bb0 b0 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 0 complement, smallest inverter (static)
Nib0n bb0 b0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib1p bb1 b1 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 1 complement
Nib1n bb1 b1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib2p bb2 b2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 2 complement
Nib2n bb2 b2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nib3p bb3 b3 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 3 complement
Nib3n bb3 b3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nsm0 mid b0  km0 vss nmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ bit 0 TG, NMOS half: 1 fin for 0.85 fF
Ntm0 mid bb0 km0 vdd pmos_slvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ bit 0 TG, PMOS half
Nhm0 km0 bb0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 0 keeper (off state), smallest device
Ckm0 km0 vss {0.85f*cap_scale}               $ bit 0: Cu
Nsm1 mid b1  km1 vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ bit 1 TG, 2 fins for 1.7 fF
Ntm1 mid bb1 km1 vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ bit 1 TG, PMOS half, sized as its NMOS half
Nhm1 km1 bb1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 1 keeper
Ckm1 km1 vss {1.7f*cap_scale}                $ bit 1: 2 Cu
Nsm2 mid b2  km2 vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ bit 2 TG, 4 fins for 3.4 fF
Ntm2 mid bb2 km2 vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ bit 2 TG, PMOS half, sized as its NMOS half
Nhm2 km2 bb2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 2 keeper
Ckm2 km2 vss {3.4f*cap_scale}                $ bit 2: 4 Cu
Nsm3 mid b3  km3 vss nmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ bit 3 TG, 8 fins for 6.8 fF
Ntm3 mid bb3 km3 vdd pmos_slvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ bit 3 TG, PMOS half, sized as its NMOS half
Nhm3 km3 bb3 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n   $ bit 3 keeper
Ckm3 km3 vss {6.8f*cap_scale}                $ bit 3: 8 Cu

* --- wire loads ------------------------------------------------------------------------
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
Ctap  out vss {1.0f*wire_scale*cap_scale}    $ tap wire to the PI and detector (stated load)

.ends dl_stage
