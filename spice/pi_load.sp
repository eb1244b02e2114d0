* PI input dummy load

.subckt pi_load in vdd vss

* copy of a PI's input buffer
* t8 feeds no PI (PI0 takes t0), so this copy gives t8 the load of every other tap; the
* detector's tap input has the same devices, and a copy of it stands on t0 and the odd taps.
Nn q in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Nnin
Np q in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Npin
Cwq q vss {0.15f*wire_scale*cap_scale}

.ends pi_load
