* Charge pump

.subckt cp up upb dn dnb icp_n icp_p vctrl vdd vss

* current sources
Npsrc np  vpg   vdd vdd pmos_lvt nfin=12 l=42n asej=11016a adej=11016a psej=1140n pdej=1140n $ up source, gate from the replica amp; lvt, 12 fins: Vsg ~0.4 V at 36 uA keeps vpg above the amp's output floor (4 rvt fins left Iup 10-20 % short at 0.425 V)
Nnsrc nn  icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n      $ dn source: the NMOS unit of bias, sinks Icp

* steering switches
Npup vctrl upb np vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ up into vctrl; slvt, 4 fins: under 50 mV drop at 40 uA
Npdm dump  up  np vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Npup, to the dump
Nndn vctrl dn  nn vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ dn out of vctrl, as Npup
Nndm dump  dnb nn vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ as Nndn, from the dump

* replica of the pumping paths
* Both switches on, so rx sits where vctrl would if up and dn pumped together; the amp
* moves vpg until rx equals vctrl, and the up source then gives the dn source's current
* at the very drain voltages of pumping, whatever icp_p does.
Nrps rp  vpg   vdd vdd pmos_lvt nfin=12 l=42n asej=11016a adej=11016a psej=1140n pdej=1140n $ copy of Npsrc
Nrpw rx  vss   rp  vdd pmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ copy of Npup, on
Nrnw rx  vdd   rn  vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ copy of Nndn, on
Nrns rn  icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n      $ copy of Nnsrc

* replica amp: + rx, - vctrl, out vpg
* Two five-transistor halves with one output: the NMOS pair works above about 0.3 V, the
* PMOS pair below about 0.4 V. Tails are unit copies, so the amp's speed follows Icp.
Natn ta  icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n    $ tail, NMOS unit copy
Nan1 aa1 rx    ta  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ + input; slvt for headroom at low vctrl
Nan2 vpg vctrl ta  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ - input
Nap3 aa1 aa1   vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror diode
Nap4 vpg aa1   vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror output
Natp tb  icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n    $ tail, PMOS unit copy
Nbp5 ab1 rx    tb  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ + input
Nbp6 vpg vctrl tb  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ - input
Nbn5 ab1 ab1   vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror diode
Nbn6 vpg ab1   vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror output
* Dominant pole of the replica loop, and a reservoir against the up switch's kicks
* through Npsrc's gate-drain capacitance.
Cvpg vpg vdd {200f*cap_scale}

* dump buffer: unity gain, rail-to-rail input
Nbtn tn  icp_n vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n    $ tail, NMOS unit copy
Nbn1 an1 vctrl tn  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ + input
Nbn2 dump dump tn  vss nmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ - input, output fed back
Nbp3 an1 an1   vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror diode; slvt for a low drop
Nbp4 dump an1  vdd vdd pmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror output
Nbtp tp  icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n    $ tail, PMOS unit copy
Nbp1 ap1 vctrl tp  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ + input
Nbp2 dump dump tp  vdd pmos_slvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n   $ - input, output fed back
Nbn3 ap1 ap1   vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror diode
Nbn4 dump ap1  vss vss nmos_slvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n   $ mirror output
* Holds dump while only one source feeds it (outside the overlap): 36 uA for 30 ps
* moves it 11 mV, and np or nn carries that step into vctrl when it switches back.
Cdump dump vss {100f*cap_scale}

* loop capacitor
Cloop vctrl vss {550f*cap_scale}   $ with bias's Icp feeds at 35/16: small-signal bandwidth 18.9 (tt), 14.1 (ss), 25.8 (ff) and 21.0 (ff 125 C) MHz at 1 GHz, inside 12-30 (bench loop, 5 ps step read from a settled loop; 650 fF left ss at 11.7, doc/attempts/loop-bw-ss.md)

* wire loads
Cwvc vctrl vss {1.0f*wire_scale*cap_scale}
Cwnp np    vss {0.15f*wire_scale*cap_scale}
Cwnn nn    vss {0.15f*wire_scale*cap_scale}
Cwvg vpg   vss {0.15f*wire_scale*cap_scale}
Cwrx rx    vss {0.15f*wire_scale*cap_scale}
Cwrp rp    vss {0.15f*wire_scale*cap_scale}
Cwrn rn    vss {0.15f*wire_scale*cap_scale}
Cwta ta    vss {0.15f*wire_scale*cap_scale}
Cwtb tb    vss {0.15f*wire_scale*cap_scale}
Cwa1 aa1   vss {0.15f*wire_scale*cap_scale}
Cwb1 ab1   vss {0.15f*wire_scale*cap_scale}
Cwdm dump  vss {0.15f*wire_scale*cap_scale}
Cwtn tn    vss {0.15f*wire_scale*cap_scale}
Cwtp tp    vss {0.15f*wire_scale*cap_scale}
Cwan an1   vss {0.15f*wire_scale*cap_scale}
Cwap ap1   vss {0.15f*wire_scale*cap_scale}

.ends cp
