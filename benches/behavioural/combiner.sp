* combiner, behavioural: OR of the four windows p2m AND NOT p2m+1, through 5 ps.
.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 clk_out vdd vss
Bw w vss V = V(vdd) * (1 - (1 - (V(p0)>V(vdd)/2)*(V(p1)<V(vdd)/2)) * (1 - (V(p2)>V(vdd)/2)*(V(p3)<V(vdd)/2)) * (1 - (V(p4)>V(vdd)/2)*(V(p5)<V(vdd)/2)) * (1 - (V(p6)>V(vdd)/2)*(V(p7)<V(vdd)/2)))
Rw w clk_out 1k
Cw clk_out vss 5f
.ends combiner
