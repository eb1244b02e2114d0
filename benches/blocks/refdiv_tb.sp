refdiv block deck: ref/4 period and duty, delay from ref, reset hold, power
* kit: DFFASRHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
* ref: 1 GHz, 20 ps ramps, through 200 ohm; rst high until 2.3 ns, again from 14.3 ns
vref refs 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)
rref refs ref {200*res_scale}
cref ref 0 {0.15f*wire_scale*cap_scale}
vrst rsts 0 pwl(0 {vdd} 2.3n {vdd} 2.32n 0 14.3n 0 14.32n {vdd})
rrst rsts rst {200*res_scale}
Xdiv ref rst clk_div4 vddd 0 refdiv
* next stage: the logic's clock pin (a kit flop) and 2 fF of clock wire
Xld 0 vdd clk_div4 vdd qld DFFHQNx1_ASAP7_75t_R
cld clk_div4 0 {2f*wire_scale*cap_scale}
.options method=trap rshunt=1e9
.tran 2p 18n
* held low in reset (rst high until 2.3 ns, and after 14.3 ns)
.meas tran div_in_reset max v(clk_div4) from=0.2n to=2.3n
.meas tran div_after_reset max v(clk_div4) from=15.2n to=18n
* first rising edge after reset: the second ref edge after rst falls (A then B)
.meas tran t_first_rise when v(clk_div4)=0.35 rise=1
.meas tran period trig v(clk_div4) val=0.35 rise=1 targ v(clk_div4) val=0.35 rise=2
.meas tran period2 trig v(clk_div4) val=0.35 rise=2 targ v(clk_div4) val=0.35 rise=3
.meas tran high_time trig v(clk_div4) val=0.35 rise=2 targ v(clk_div4) val=0.35 fall=2
.meas tran duty param='high_time/period2'
* ref edge at 4.0 ns (50 % at 4.01 ns) to clk_div4 rising
.meas tran t_ref_to_div trig v(ref) val=0.35 rise=4 targ v(clk_div4) val=0.35 rise=1
.meas tran p_refdiv_w avg par('-{vdd}*i(vddd)') from=3n to=11n
.end
