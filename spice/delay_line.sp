* delay_line: the 8-stage Tomtapline delay line (parent file; benches .include it after
* the leaf cells). t0 is the line input (the gated reference from refbuf), t1..t8 the
* stage outputs, each non-inverting and T/8 in lock; t8 is the line end (to the PFD).
*
* Ports: t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
*
* t8 also drives a dummy dl_stage whose output carries only its own wire load, so every
* stage of the line, the last one too, sees the same next-stage input load. Each tap's
* 1.0 fF wire is inside dl_stage (on its `out`); the PI inputs on t1..t8 are outside.

.subckt delay_line t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
Xs1 t0 t1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs2 t1 t2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs3 t2 t3 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs4 t3 t4 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs5 t4 t5 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs6 t5 t6 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs7 t6 t7 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xs8 t7 t8 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Xdum t8 tdum vbn vbp b0 b1 b2 b3 vdd vss dl_stage   $ dummy: equal load on t8
.ends delay_line
