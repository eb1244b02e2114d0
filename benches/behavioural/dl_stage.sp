* dl_stage, behavioural: two inverters, each a current I(vctrl, band) into 10 fF.
* vbn carries vctrl from the behavioural bias; the band code scales the current as a
* load C0 (1 + 0.1 k) would. Not a transistor block: see README.md beside this file.
.subckt dl_stage in out vbn vbp b0 b1 b2 b3 vdd vss
Bk kk vss V = (V(b0) + 2*V(b1) + 4*V(b2) + 8*V(b3)) / V(vdd)
Bi ist vss V = 380e-6 * max(V(vbn) - 0.1, 0.005) / (1 + 0.1*V(kk))
B1 vss a I = V(ist) * ((V(in) < V(vdd)/2) ? min(1, max(0, (V(vdd)-V(a))/0.02)) : -min(1, max(0, V(a)/0.02)))
C1 a vss 10f
B2 vss out I = V(ist) * ((V(a) < V(vdd)/2) ? min(1, max(0, (V(vdd)-V(out))/0.02)) : -min(1, max(0, V(out)/0.02)))
C2 out vss 10f
.ends dl_stage
