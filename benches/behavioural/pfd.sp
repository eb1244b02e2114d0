* pfd, behavioural: analog state nodes instead of flip-flops (an XSPICE d_dff version
* stalled ngspice's time step: doc/notes/behavioural-xspice-pfd.md). A rising edge of
* ref (fb) makes a ~7 ps pulse; the pulse sets up (dn) when the start flop m, which
* samples en on ref edges, was already set; up AND dn, delayed by 30 ps, resets both.
* So the first ref edge after en rises sets no up. slip is not modelled (held low).
.subckt pfd ref fb en clr up upb dn dnb slip vdd vss
Bh h vss V = V(vdd) / 2
Brd rd0 vss V = V(ref)
Rrd rd0 rdl 1k
Crd rdl vss 10f
Bpr pr vss V = V(vdd) * ((V(ref) > V(h)) && (V(rdl) < V(h)))
Bfd fd0 vss V = V(fb)
Rfd fd0 fdl 1k
Cfd fdl vss 10f
Bpf pf vss V = V(vdd) * ((V(fb) > V(h)) && (V(fdl) < V(h)))
Bm vss m I = 1e-3 * (((V(pr) > V(h)) && (V(en) > V(h))) ? (V(vdd) - V(m)) : 0) - 1e-3 * ((V(en) < V(h)) ? V(m) : 0)
Cm m vss 1f
Bmd md0 vss V = V(m)
Rmd md0 md 1k
Cmd md vss 30f
Bu vss u I = 1e-3 * (((V(pr) > V(h)) && (V(md) > V(h))) ? (V(vdd) - V(u)) : 0) - 1e-3 * ((V(rst) > V(h)) ? V(u) : 0)
Cu u vss 1f
Bd vss d I = 1e-3 * (((V(pf) > V(h)) && (V(md) > V(h))) ? (V(vdd) - V(d)) : 0) - 1e-3 * ((V(rst) > V(h)) ? V(d) : 0)
Cd d vss 1f
Bb both vss V = V(vdd) * ((V(u) > V(h)) && (V(d) > V(h)))
Rb both bd 1k
Cb bd vss 30f
Br rst vss V = V(vdd) * ((V(bd) > V(h)) || (V(en) < V(h)))
Bou up vss V = V(u)
Boub upb vss V = V(vdd) - V(u)
Bod dn vss V = V(d)
Bodb dnb vss V = V(vdd) - V(d)
Rslip slip vss 1k
.ends pfd
