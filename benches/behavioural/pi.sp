* pi, behavioural: a buffer with a fixed delay of about 10 ps; the code is ignored.
.subckt pi in vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss
Bo o0 vss V = V(vdd) * 0.5 * (1 + tanh((V(in) - V(vdd)/2) / 0.02))
Ro o0 out 2k
Co out vss 5f
.ends pi
