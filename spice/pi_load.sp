* PI input dummy load

.subckt pi_load in vdd vss

* copy of a PI's input buffer
* On t0, which feeds no PI (PI0 takes t8), and on t0 and the odd taps, which feed no
* fl_detect input: every tap then carries two of these inverters.
Nn q in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Nnin
Np q in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as pi's Npin
Cwq q vss {0.15f*wire_scale*cap_scale}

.ends pi_load
