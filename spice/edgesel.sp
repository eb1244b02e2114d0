* Edge selector

* Design
* Two kit flops, one clocked by clk_out's rising edges and one by its falling edges. Of the
* edges k and k+1 one rises and one falls, so each flop takes one of them and k0 swaps the
* flops onto ea and eb: one flop per clock polarity rather than one per output and
* polarity, because each DFFASRHQNx1 brings about 1,080 nodes of extracted network.
* A flop's D is the window w_e (t_(e-1) high and t_(e+1) low) of its edge e, chosen by k
* through a three-level TG tree that is the same for every k and both flops, ORed with Q
* so that Q holds over the flop's later edges. The output is Q and not x_e (t_(e+3) high
* and t_(e+5) low, through a copy of the tree), so the pulse ends on a tap edge through
* gates alone; x_e also resets the flop. Every window is made of rising tap edges only.
* The width is 3T/8 less a fixed part, not T/4: the replica passed pulses three stages
* wide and lost those two stages wide (doc/notes/cal-replica-pulse-swallow.md).
* cal_en low holds both flops in reset, both flop clocks and every gated tap still; only
* the eight tap inverters switch, because they are the taps' load.
* k must be static for a decision: the first pulse after k changes has another gap, and a
* change while a window is open can add or drop a pulse.
* Loads: each tap one 2/2 inverter (as pi_load), clk_out one 4/4 NAND2 input, ea and eb
* each a 8/4 NOR2 output.
* Figures: benches/blocks/edgesel_tb.sp by `python3 benches/blocks/run.py edgesel CORNER`,
* schematic, tt, ss and ff, 2026-12-21, 2 ps largest step; taps 40 ps ramps through 200
* ohm; clk_out through the kit BUFx12f with 20 fF, every edge the same insertion after its
* tap (tt 104.4 ps, ss 114.5 ps, ff 97.9 ps); every k, read in the third period.
*   corner, ref      clk_out edge to ea / eb rise   spread in a parity   width (min)     sep error, +-4 ps
*   tt  1.2 GHz      108.3-109.7 ps                 0.008 ps             260.1 ps        0.057 ps
*   tt  0.7 GHz      108.1-109.6 ps                 0.001 ps             483.6 ps        0.080 ps
*   ss  1.2 GHz      155.1-158.0 ps                 0.009 ps             274.4 ps        0.504 ps  FAILS
*   ss  0.7 GHz      155.6-157.9 ps                 0.003 ps             498.6 ps        0.019 ps
*   ff  1.2 GHz       75.8-76.1 ps                  0.003 ps             250.7 ps        0.064 ps
*   ff  0.7 GHz       75.7-76.1 ps                  0.001 ps             474.0 ps        0.047 ps
* The even-odd difference of the delays is at most 2.8 ps (ss), a duty offset.
* FAILS, sep error: at ss, 1.2 GHz, eb - ea misses a 4 ps move of edge k+1 by 0.38 to
* 0.50 ps; most likely because clk_out to ea (156 ps) is longer than T/8 and edge k+1
* reaches the ea flop's clock before its output has switched
* (doc/notes/edgesel-ss-next-edge.md).
* FAILS, width by k: within a parity the width moves with k by up to 1.5 ps (tt) and
* 2.3 ps (ss), over all k up to 5.1 ps (tt) and 7.0 ps (ss, eb), and the gap with it; most
* likely the tree's off branches couple their own edges in (doc/notes/edgesel-width-by-k.md).
* cal_en low: ea and eb at most 0.018 mV, 3.1 uW at 1.2 GHz (the tap inverters); cal_en
* high 81 uW at tt, 1.2 GHz. Not run: tap duty other than 50 % (the windows use rising
* tap edges only, so 1/4 to 3/4 should read the same), other insertions than the above,
* a change of k during a run, mismatch.

.subckt edgesel clk_out t0 t1 t2 t3 t4 t5 t6 t7 k0 k1 k2 cal_en ea eb vdd vss

* tap inputs, one 2/2 inverter each, as pi_load
Nni0 tb0 t0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ the tap's only load, as pi_load
Npi0 tb0 t0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni1 tb1 t1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi1 tb1 t1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni2 tb2 t2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi2 tb2 t2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni3 tb3 t3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi3 tb3 t3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni4 tb4 t4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi4 tb4 t4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni5 tb5 t5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi5 tb5 t5 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni6 tb6 t6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi6 tb6 t6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nni7 tb7 t7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npi7 tb7 t7 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* enable
Nnen enb cal_en vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static, smallest
Npen enb cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnk0 k0b k0 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static select, smallest
Npk0 k0b k0 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnk1 k1b k1 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static select, smallest
Npk1 k1b k1 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nnk2 k2b k2 vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ static select, smallest
Npk2 k2b k2 vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n

* gated taps: tg = t and cal_en, ng its complement
Npg0a stg0 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ series pair at twice the NMOS, for about equal edges
Npg0b tg0 tb0 stg0 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng0a tg0 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ drives two window NOR2s and an inverter
Nng0b tg0 tb0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng0 ng0 tg0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ drives two window NOR2s
Npng0 ng0 tg0 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg1a stg1 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg1b tg1 tb1 stg1 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng1a tg1 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng1b tg1 tb1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng1 ng1 tg1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng1 ng1 tg1 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg2a stg2 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg2b tg2 tb2 stg2 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng2a tg2 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng2b tg2 tb2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng2 ng2 tg2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng2 ng2 tg2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg3a stg3 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg3b tg3 tb3 stg3 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng3a tg3 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng3b tg3 tb3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng3 ng3 tg3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng3 ng3 tg3 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg4a stg4 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg4b tg4 tb4 stg4 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng4a tg4 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng4b tg4 tb4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng4 ng4 tg4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng4 ng4 tg4 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg5a stg5 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg5b tg5 tb5 stg5 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng5a tg5 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng5b tg5 tb5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng5 ng5 tg5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng5 ng5 tg5 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg6a stg6 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg6b tg6 tb6 stg6 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng6a tg6 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng6b tg6 tb6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng6 ng6 tg6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng6 ng6 tg6 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npg7a stg7 enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npg7b tg7 tb7 stg7 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nng7a tg7 enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nng7b tg7 tb7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnng7 ng7 tg7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npng7 ng7 tg7 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* data windows w_j = t_(j-1) high and t_(j+1) low
Npw0a sw0 tg1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ opening edge through this one, at the output
Npw0b w0 ng7 sw0 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw0a w0 tg1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ drives two tree switches
Nnw0b w0 ng7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw1a sw1 tg2 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw1b w1 ng0 sw1 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw1a w1 tg2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw1b w1 ng0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw2a sw2 tg3 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw2b w2 ng1 sw2 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw2a w2 tg3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw2b w2 ng1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw3a sw3 tg4 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw3b w3 ng2 sw3 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw3a w3 tg4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw3b w3 ng2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw4a sw4 tg5 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw4b w4 ng3 sw4 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw4a w4 tg5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw4b w4 ng3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw5a sw5 tg6 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw5b w5 ng4 sw5 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw5a w5 tg6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw5b w5 ng4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw6a sw6 tg7 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw6b w6 ng5 sw6 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw6a w6 tg7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw6b w6 ng5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npw7a sw7 tg0 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npw7b w7 ng6 sw7 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnw7a w7 tg0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnw7b w7 ng6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* reset windows x_j = t_(j+3) high and t_(j+5) low
Npx0a sx0 tg5 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx0b x0 ng3 sx0 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx0a x0 tg5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ as the data windows
Nnx0b x0 ng3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx1a sx1 tg6 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx1b x1 ng4 sx1 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx1a x1 tg6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx1b x1 ng4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx2a sx2 tg7 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx2b x2 ng5 sx2 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx2a x2 tg7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx2b x2 ng5 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx3a sx3 tg0 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx3b x3 ng6 sx3 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx3a x3 tg0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx3b x3 ng6 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx4a sx4 tg1 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx4b x4 ng7 sx4 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx4a x4 tg1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx4b x4 ng7 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx5a sx5 tg2 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx5b x5 ng0 sx5 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx5a x5 tg2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx5b x5 ng0 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx6a sx6 tg3 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx6b x6 ng1 sx6 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx6a x6 tg3 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx6b x6 ng1 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npx7a sx7 tg4 vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npx7b x7 ng2 sx7 vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnx7a x7 tg4 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnx7b x7 ng2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* rising flop: data window by k (the even edge of k, k+1)
Nndra0l w0 k0b dra0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ 2/2: three in series still open the window in well under T/8
Npdra0l w0 k0 dra0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra0h w2 k0 dra0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra0h w2 k0b dra0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra1l w2 k0b dra1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra1l w2 k0 dra1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra1h w4 k0 dra1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra1h w4 k0b dra1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra2l w4 k0b dra2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra2l w4 k0 dra2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra2h w6 k0 dra2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra2h w6 k0b dra2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra3l w6 k0b dra3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra3l w6 k0 dra3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra3h w0 k0 dra3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra3h w0 k0b dra3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrb0l dra0 k1b drb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrb0l dra0 k1 drb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrb0h dra1 k1 drb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrb0h dra1 k1b drb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrb1l dra2 k1b drb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrb1l dra2 k1 drb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrb1h dra3 k1 drb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrb1h dra3 k1b drb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrcl drb0 k2b dr vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrcl drb0 k2 dr vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndrch drb1 k2 dr vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrch drb1 k2b dr vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* rising flop: reset window by k
Nnxra0l x0 k0b xra0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra0l x0 k0 xra0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra0h x2 k0 xra0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra0h x2 k0b xra0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra1l x2 k0b xra1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra1l x2 k0 xra1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra1h x4 k0 xra1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra1h x4 k0b xra1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra2l x4 k0b xra2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra2l x4 k0 xra2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra2h x6 k0 xra2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra2h x6 k0b xra2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra3l x6 k0b xra3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra3l x6 k0 xra3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxra3h x0 k0 xra3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxra3h x0 k0b xra3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrb0l xra0 k1b xrb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrb0l xra0 k1 xrb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrb0h xra1 k1 xrb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrb0h xra1 k1b xrb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrb1l xra2 k1b xrb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrb1l xra2 k1 xrb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrb1h xra3 k1 xrb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrb1h xra3 k1b xrb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrcl xrb0 k2b xr vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrcl xrb0 k2 xr vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxrch xrb1 k2 xr vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxrch xrb1 k2b xr vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* falling flop: data window by k (the odd edge of k, k+1); level 1 has both inputs on one window, so its tree matches the rising one
Nndfa0l w1 k0b dfa0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa0l w1 k0 dfa0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa0h w1 k0 dfa0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa0h w1 k0b dfa0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa1l w3 k0b dfa1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa1l w3 k0 dfa1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa1h w3 k0 dfa1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa1h w3 k0b dfa1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa2l w5 k0b dfa2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa2l w5 k0 dfa2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa2h w5 k0 dfa2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa2h w5 k0b dfa2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa3l w7 k0b dfa3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa3l w7 k0 dfa3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa3h w7 k0 dfa3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa3h w7 k0b dfa3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfb0l dfa0 k1b dfb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfb0l dfa0 k1 dfb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfb0h dfa1 k1 dfb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfb0h dfa1 k1b dfb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfb1l dfa2 k1b dfb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfb1l dfa2 k1 dfb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfb1h dfa3 k1 dfb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfb1h dfa3 k1b dfb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfcl dfb0 k2b df vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfcl dfb0 k2 df vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfch dfb1 k2 df vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfch dfb1 k2b df vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* falling flop: reset window by k
Nnxfa0l x1 k0b xfa0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa0l x1 k0 xfa0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa0h x1 k0 xfa0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa0h x1 k0b xfa0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa1l x3 k0b xfa1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa1l x3 k0 xfa1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa1h x3 k0 xfa1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa1h x3 k0b xfa1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa2l x5 k0b xfa2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa2l x5 k0 xfa2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa2h x5 k0 xfa2 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa2h x5 k0b xfa2 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa3l x7 k0b xfa3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa3l x7 k0 xfa3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfa3h x7 k0 xfa3 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfa3h x7 k0b xfa3 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfb0l xfa0 k1b xfb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfb0l xfa0 k1 xfb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfb0h xfa1 k1 xfb0 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfb0h xfa1 k1b xfb0 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfb1l xfa2 k1b xfb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfb1l xfa2 k1 xfb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfb1h xfa3 k1 xfb1 vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfb1h xfa3 k1b xfb1 vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfcl xfb0 k2b xf vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfcl xfb0 k2 xf vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxfch xfb1 k2 xf vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxfch xfb1 k2b xf vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n

* flop clocks: one clk_out input, rising flop on its inverse's inverse, falling flop through an always-on TG
Nncka ckb clk_out sckb vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ clk_out's one load: a 4/4 NAND2 input, clock next to the output; 4 fins so both flop clocks arrive together (2/2 with a 2/2 TG: rising flop 10.8 ps late, tt)
Nnckb sckb cal_en vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ static enable at vss
Npcka ckb clk_out vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npckb ckb cal_en vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ holds ckb high while cal_en is low
Nnckr ckr ckb vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ rising flop's clock; 4/4 against the 1/1 TG: their delays match within 1.1 ps (tt)
Npckr ckr ckb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnckf ckb cal_en ckf vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ falling flop's clock: an always-on TG, 1 fin to take the inverter's delay
Npckf ckb enb ckf vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n
Nphkf ckf cal_en vdd vdd pmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ holds ckf high while the TG is off; smallest
Nnhkr ckr enb vss vss nmos_rvt nfin=1 l=21n asej=918a adej=918a psej=95n pdej=95n  $ off in use: gives ckr the load Nphkf gives ckf

* rising flop: D = window or Q, so Q holds until the reset window
Nnwr wrb dr vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ restores the tree's slow edge
Npwr wrb dr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndra drd wrb sdrd vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ D = not (wrb and qn); 2/2 for one flop input
Nndrb sdrd qnr vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdra drd wrb vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdrb drd qnr vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nprra srnr enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ RESETN = not (x or not cal_en); series pair at twice the NMOS
Nprrb rnr xr srnr vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnrra rnr enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnrrb rnr xr vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ the reset's falling edge
Xfr vss vdd ckr drd rnr vdd qnr DFFASRHQNx1_ASAP7_75t_R

* falling flop, a copy
Nnwf wfb df vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ copy
Npwf wfb df vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfa dfd wfb sdfd vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nndfb sdfd qnf vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfa dfd wfb vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npdfb dfd qnf vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nprfa srnf enb vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nprfb rnf xf srnf vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnrfa rnf enb vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnrfb rnf xf vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Xff vss vdd ckf dfd rnf vdd qnf DFFASRHQNx1_ASAP7_75t_R

* outputs: the flop of edge k to ea, of edge k+1 to eb, swapped by k0
* Each output is Q and not x, so the pulse ends on the reset window through gates alone; the
* flop's own reset, which races the flop's clock there, comes later and ends nothing.
Nnoar qnr k0b eam vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ static swap; each QN sees two alike TGs
Npoar qnr k0 eam vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnoaf qnf k0 eam vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npoaf qnf k0b eam vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnobf qnf k0b ebm vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npobf qnf k0 ebm vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnobr qnr k0 ebm vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npobr qnr k0b ebm vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxar xr k0b xam vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n  $ the same swap for the reset windows
Npxar xr k0 xam vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxaf xf k0 xam vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxaf xf k0b xam vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxbf xf k0b xbm vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxbf xf k0 xbm vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nnxbr xr k0 xbm vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npxbr xr k0b xbm vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Npeaa sea xam vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ ea = not (qn or x); series pair at twice the NMOS; x at the rail, low before Q rises
Npeab ea eam sea vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ the pulse's rising edge
Nneaa ea xam vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n  $ the pulse's falling edge; 4 fins drive the replica's input gate and its wire
Nneab ea eam vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Npeba seb xbm vdd vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n  $ as the ea NOR2
Npebb eb ebm seb vdd pmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Nneba eb xbm vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nnebb eb ebm vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n

* wire loads
Cwtb0 tb0 vss {0.15f*wire_scale*cap_scale}
Cwtb1 tb1 vss {0.15f*wire_scale*cap_scale}
Cwtb2 tb2 vss {0.15f*wire_scale*cap_scale}
Cwtb3 tb3 vss {0.15f*wire_scale*cap_scale}
Cwtb4 tb4 vss {0.15f*wire_scale*cap_scale}
Cwtb5 tb5 vss {0.15f*wire_scale*cap_scale}
Cwtb6 tb6 vss {0.15f*wire_scale*cap_scale}
Cwtb7 tb7 vss {0.15f*wire_scale*cap_scale}
Cwenb enb vss {0.15f*wire_scale*cap_scale}
Cwk0b k0b vss {0.15f*wire_scale*cap_scale}
Cwk1b k1b vss {0.15f*wire_scale*cap_scale}
Cwk2b k2b vss {0.15f*wire_scale*cap_scale}
Cwtg0 tg0 vss {0.15f*wire_scale*cap_scale}
Cwstg0 stg0 vss {0.15f*wire_scale*cap_scale}
Cwng0 ng0 vss {0.15f*wire_scale*cap_scale}
Cwtg1 tg1 vss {0.15f*wire_scale*cap_scale}
Cwstg1 stg1 vss {0.15f*wire_scale*cap_scale}
Cwng1 ng1 vss {0.15f*wire_scale*cap_scale}
Cwtg2 tg2 vss {0.15f*wire_scale*cap_scale}
Cwstg2 stg2 vss {0.15f*wire_scale*cap_scale}
Cwng2 ng2 vss {0.15f*wire_scale*cap_scale}
Cwtg3 tg3 vss {0.15f*wire_scale*cap_scale}
Cwstg3 stg3 vss {0.15f*wire_scale*cap_scale}
Cwng3 ng3 vss {0.15f*wire_scale*cap_scale}
Cwtg4 tg4 vss {0.15f*wire_scale*cap_scale}
Cwstg4 stg4 vss {0.15f*wire_scale*cap_scale}
Cwng4 ng4 vss {0.15f*wire_scale*cap_scale}
Cwtg5 tg5 vss {0.15f*wire_scale*cap_scale}
Cwstg5 stg5 vss {0.15f*wire_scale*cap_scale}
Cwng5 ng5 vss {0.15f*wire_scale*cap_scale}
Cwtg6 tg6 vss {0.15f*wire_scale*cap_scale}
Cwstg6 stg6 vss {0.15f*wire_scale*cap_scale}
Cwng6 ng6 vss {0.15f*wire_scale*cap_scale}
Cwtg7 tg7 vss {0.15f*wire_scale*cap_scale}
Cwstg7 stg7 vss {0.15f*wire_scale*cap_scale}
Cwng7 ng7 vss {0.15f*wire_scale*cap_scale}
Cww0 w0 vss {0.15f*wire_scale*cap_scale}
Cwsw0 sw0 vss {0.15f*wire_scale*cap_scale}
Cww1 w1 vss {0.15f*wire_scale*cap_scale}
Cwsw1 sw1 vss {0.15f*wire_scale*cap_scale}
Cww2 w2 vss {0.15f*wire_scale*cap_scale}
Cwsw2 sw2 vss {0.15f*wire_scale*cap_scale}
Cww3 w3 vss {0.15f*wire_scale*cap_scale}
Cwsw3 sw3 vss {0.15f*wire_scale*cap_scale}
Cww4 w4 vss {0.15f*wire_scale*cap_scale}
Cwsw4 sw4 vss {0.15f*wire_scale*cap_scale}
Cww5 w5 vss {0.15f*wire_scale*cap_scale}
Cwsw5 sw5 vss {0.15f*wire_scale*cap_scale}
Cww6 w6 vss {0.15f*wire_scale*cap_scale}
Cwsw6 sw6 vss {0.15f*wire_scale*cap_scale}
Cww7 w7 vss {0.15f*wire_scale*cap_scale}
Cwsw7 sw7 vss {0.15f*wire_scale*cap_scale}
Cwx0 x0 vss {0.15f*wire_scale*cap_scale}
Cwsx0 sx0 vss {0.15f*wire_scale*cap_scale}
Cwx1 x1 vss {0.15f*wire_scale*cap_scale}
Cwsx1 sx1 vss {0.15f*wire_scale*cap_scale}
Cwx2 x2 vss {0.15f*wire_scale*cap_scale}
Cwsx2 sx2 vss {0.15f*wire_scale*cap_scale}
Cwx3 x3 vss {0.15f*wire_scale*cap_scale}
Cwsx3 sx3 vss {0.15f*wire_scale*cap_scale}
Cwx4 x4 vss {0.15f*wire_scale*cap_scale}
Cwsx4 sx4 vss {0.15f*wire_scale*cap_scale}
Cwx5 x5 vss {0.15f*wire_scale*cap_scale}
Cwsx5 sx5 vss {0.15f*wire_scale*cap_scale}
Cwx6 x6 vss {0.15f*wire_scale*cap_scale}
Cwsx6 sx6 vss {0.15f*wire_scale*cap_scale}
Cwx7 x7 vss {0.15f*wire_scale*cap_scale}
Cwsx7 sx7 vss {0.15f*wire_scale*cap_scale}
Cwdra0 dra0 vss {0.15f*wire_scale*cap_scale}
Cwdra1 dra1 vss {0.15f*wire_scale*cap_scale}
Cwdra2 dra2 vss {0.15f*wire_scale*cap_scale}
Cwdra3 dra3 vss {0.15f*wire_scale*cap_scale}
Cwdrb0 drb0 vss {0.15f*wire_scale*cap_scale}
Cwdrb1 drb1 vss {0.15f*wire_scale*cap_scale}
Cwdr dr vss {0.15f*wire_scale*cap_scale}
Cwxra0 xra0 vss {0.15f*wire_scale*cap_scale}
Cwxra1 xra1 vss {0.15f*wire_scale*cap_scale}
Cwxra2 xra2 vss {0.15f*wire_scale*cap_scale}
Cwxra3 xra3 vss {0.15f*wire_scale*cap_scale}
Cwxrb0 xrb0 vss {0.15f*wire_scale*cap_scale}
Cwxrb1 xrb1 vss {0.15f*wire_scale*cap_scale}
Cwxr xr vss {0.15f*wire_scale*cap_scale}
Cwdfa0 dfa0 vss {0.15f*wire_scale*cap_scale}
Cwdfa1 dfa1 vss {0.15f*wire_scale*cap_scale}
Cwdfa2 dfa2 vss {0.15f*wire_scale*cap_scale}
Cwdfa3 dfa3 vss {0.15f*wire_scale*cap_scale}
Cwdfb0 dfb0 vss {0.15f*wire_scale*cap_scale}
Cwdfb1 dfb1 vss {0.15f*wire_scale*cap_scale}
Cwdf df vss {0.15f*wire_scale*cap_scale}
Cwxfa0 xfa0 vss {0.15f*wire_scale*cap_scale}
Cwxfa1 xfa1 vss {0.15f*wire_scale*cap_scale}
Cwxfa2 xfa2 vss {0.15f*wire_scale*cap_scale}
Cwxfa3 xfa3 vss {0.15f*wire_scale*cap_scale}
Cwxfb0 xfb0 vss {0.15f*wire_scale*cap_scale}
Cwxfb1 xfb1 vss {0.15f*wire_scale*cap_scale}
Cwxf xf vss {0.15f*wire_scale*cap_scale}
Cwckb ckb vss {0.15f*wire_scale*cap_scale}
Cwsckb sckb vss {0.15f*wire_scale*cap_scale}
Cwckr ckr vss {0.15f*wire_scale*cap_scale}
Cwckf ckf vss {0.15f*wire_scale*cap_scale}
Cwwrb wrb vss {0.15f*wire_scale*cap_scale}
Cwdrd drd vss {0.15f*wire_scale*cap_scale}
Cwsdrd sdrd vss {0.15f*wire_scale*cap_scale}
Cwsrnr srnr vss {0.15f*wire_scale*cap_scale}
Cwrnr rnr vss {0.15f*wire_scale*cap_scale}
Cwqnr qnr vss {0.15f*wire_scale*cap_scale}
Cwwfb wfb vss {0.15f*wire_scale*cap_scale}
Cwdfd dfd vss {0.15f*wire_scale*cap_scale}
Cwsdfd sdfd vss {0.15f*wire_scale*cap_scale}
Cwsrnf srnf vss {0.15f*wire_scale*cap_scale}
Cwrnf rnf vss {0.15f*wire_scale*cap_scale}
Cwqnf qnf vss {0.15f*wire_scale*cap_scale}
Cweam eam vss {0.15f*wire_scale*cap_scale}
Cwebm ebm vss {0.15f*wire_scale*cap_scale}
Cwxam xam vss {0.15f*wire_scale*cap_scale}
Cwxbm xbm vss {0.15f*wire_scale*cap_scale}
Cwsea sea vss {0.15f*wire_scale*cap_scale}
Cwseb seb vss {0.15f*wire_scale*cap_scale}
Cwea ea vss {0.15f*wire_scale*cap_scale}
Cweb eb vss {0.15f*wire_scale*cap_scale}

.ends edgesel
