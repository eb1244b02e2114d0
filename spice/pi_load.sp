* PI input dummy load

.subckt pi_load in vdd vss

* copy of a PI's input buffer
* t0 feeds no PI (PI0 takes t8), so this copy gives t0 the load of every other tap.
Nn q in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Nnin
Np q in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Npin
Cwq q vss {0.15f*wire_scale*cap_scale}

.ends pi_load
