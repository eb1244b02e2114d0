* Tap dummy load

.subckt tap_load in vdd vss

* the pfd's fb input
* t8 drives the pfd's two fb squarers. This copy on t1..t7 gives every stage the same
* load, so the pfd alone pulls no tap off T/8. The squarers' two first inverters are
* merged into one, and their second inverters left out: on a 60 ps input ramp the copy
* draws the pfd input's 0.412 fC to within 0.01 % (tt, hand deck), whatever the load
* on fa.
Nn fa in vss vss nmos_slvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ pfd's Nfan and Nxan, 2 fins each
Np fa in vdd vdd pmos_rvt  nfin=6 l=21n asej=5508a adej=5508a psej=570n pdej=570n  $ pfd's Nfap and Nxap, 3 fins each
Cwfa fa vss {0.3f*wire_scale*cap_scale}  $ fa's and xa's wires

.ends tap_load
