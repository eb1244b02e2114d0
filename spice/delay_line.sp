* Delay line

.subckt delay_line t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

* eight stages
Xs1 t0 t1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs2 t1 t2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs3 t2 t3 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs4 t3 t4 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs5 t4 t5 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs6 t5 t6 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs7 t6 t7 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs8 t7 t8 vbn vbp b0 b1 b2 b3 vdd vss dl_stage

* dummy stage, so that t8 carries the same load as every other tap
Xdum t8 tdum vbn vbp b0 b1 b2 b3 vdd vss dl_stage

.ends delay_line
