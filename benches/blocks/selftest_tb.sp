kit cell converter self-test: one kit inverter driving a kit flop
* kit: INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 15p 15p 0.5n 1n)
X1 0 vdd clk clkb INVx1_ASAP7_75t_R
X2 0 vdd clkb vdd qn DFFHQNx1_ASAP7_75t_R
.options method=trap
.tran 5p 3n
.meas tran qn_end find v(qn) at=2.9n
.end
