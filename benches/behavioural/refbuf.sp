* refbuf, behavioural: a sharp buffer; rline is ref held low while gate is high.
.subckt refbuf ref_in gate ref rline vdd vss
Br r0 vss V = V(vdd) * 0.5 * (1 + tanh((V(ref_in) - V(vdd)/2) / 0.02))
Rr r0 ref 1k
Cr ref vss 5f
Bl l0 vss V = V(r0) * 0.5 * (1 - tanh((V(gate) - V(vdd)/2) / 0.02))
Rl l0 rline 1k
Cl rline vss 5f
.ends refbuf
