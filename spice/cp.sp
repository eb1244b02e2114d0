* cp: current-steering charge pump into the loop capacitor (Tomtapline).
*
* Ports: up upb dn dnb icp_n icp_p vctrl vdd vss
*   up/upb, dn/dnb  complementary full-swing pulses from pfd (up raises vctrl: line late)
*   icp_n, icp_p    gates of the charge-pump current units, from bias: the NMOS unit
*                   (nmos_rvt nfin=2 l=42n, source at vss) sinks Icp, the PMOS unit
*                   (pmos_rvt nfin=2 l=42n, source at vdd) sources Icp; Icp 10-40 uA
*   vctrl           control voltage, window 0.20-0.50 V; Cloop and the wire load are here
*
* Each source unit runs all the time; a pair of switches steers its current either into
* vctrl or into the dump node. The dump node is held near vctrl by a unity-gain buffer,
* so the unit's drain does not move when it is steered and little charge is shared.
* The buffer is two 5-transistor OTAs in parallel (NMOS pair for the upper half of the
* window, PMOS pair for the lower half), tails from copies of the same current units, so
* its current follows Icp. Ratio: 1 unit for each source, 1 unit for each OTA tail
* (all four units exactly nfin=2 l=42n, m=1).
*
* Up/dn current mismatch comes from the units' channel-length modulation: the NMOS unit
* works at Vds ~ vctrl, the PMOS unit at Vsd ~ vdd - vctrl, and the PMOS has the larger
* overdrive. At tt, Icp 20 uA (cp bench deck, schematic): Iup - Idn = +11 % at 0.20 V,
* -7.8 % at 0.35 V, -32 % at 0.50 V. Not fixable here while the sources are exactly the
* units on icp_n/icp_p: see doc/notes/timing-cp-updn-mismatch.md (a replica in bias).
* Device capacitance on vctrl: 0.2 fF (AC at 100 MHz, switches off; limit 50 fF).
*
* Power at tt: 4 x Icp from vdd (two source units, two OTA tails), about 56 uW at
* Icp = 20 uA (deck 58-61 uW with its drivers), about 112 uW at 40 uA (budget 0.2 mW).

.subckt cp up upb dn dnb icp_n icp_p vctrl vdd vss

* --- current units (exactly the unit devices of the bias interface) -------------------
Npsrc np icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ PMOS unit: sources Icp
Nnsrc nn icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ NMOS unit: sinks Icp

* --- steering switches ---------------------------------------------------------------
* slvt, minimum length: low drop where the unit has the least headroom (PMOS side at
* vctrl 0.5 V has Vsg = vctrl + drop on the switch, NMOS side likewise at 0.2 V);
* nfin=4 keeps the drop under ~50 mV at 40 uA while the drain capacitance on vctrl stays
* a few tenths of a fF. Matched pairs so the dump path looks like the vctrl path.
Npup vctrl upb np vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ up: PMOS current into vctrl
Npdm dump  up  np vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ not up: PMOS current to the dump
Nndn vctrl dn  nn vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ dn: NMOS current out of vctrl
Nndm dump  dnb nn vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n   $ not dn: NMOS current from the dump

* --- dump buffer: unity gain, rail-to-rail input --------------------------------------
* NMOS-input OTA (works for vctrl above ~0.3 V): tail from an NMOS unit copy (Icp).
Nbtn  tn  icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ tail, a copy of the NMOS unit
Nbn1  an1 vctrl tn  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n $ + input (gate C on vctrl ~0.1 fF)
Nbn2  dump dump tn  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n $ - input, output fed back
Nbp3  an1 an1 vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror load; slvt for a low diode drop
Nbp4  dump an1 vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ so the pair keeps Vds at vctrl 0.5 V
* PMOS-input OTA (works for vctrl below ~0.4 V): tail from a PMOS unit copy (Icp).
Nbtp  tp  icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ tail, a copy of the PMOS unit
Nbp1  ap1 vctrl tp  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n $ + input
Nbp2  dump dump tp  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n $ - input, output fed back
Nbn3  ap1 ap1 vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror load, slvt: low diode drop
Nbn4  dump ap1 vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n  $ so the pair keeps Vsd at vctrl 0.2 V

* dump reservoir: holds the dump node while a steered pulse lands on it (Icp x 100 ps
* = 4 fC on 40 fF is 0.1 V at 40 uA) until the buffer pulls it back
Cdump dump vss {40f*cap_scale}

* --- loop capacitor and wire loads ----------------------------------------------------
Cloop vctrl vss {500f*cap_scale}              $ Cloop (architecture: ideal, cap_scale)
Cwvc  vctrl vss {1.0f*wire_scale*cap_scale}   $ vctrl: stated long-net load
Cwnp  np    vss {0.15f*wire_scale*cap_scale}
Cwnn  nn    vss {0.15f*wire_scale*cap_scale}
Cwdm  dump  vss {0.15f*wire_scale*cap_scale}
Cwtn  tn    vss {0.15f*wire_scale*cap_scale}
Cwtp  tp    vss {0.15f*wire_scale*cap_scale}
Cwan  an1   vss {0.15f*wire_scale*cap_scale}
Cwap  ap1   vss {0.15f*wire_scale*cap_scale}

.ends cp
