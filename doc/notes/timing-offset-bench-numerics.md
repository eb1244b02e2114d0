# Bench offset: operating point, time step and calibration

**Operating point.** The whole deck (refbuf, three dl_stages, bias, pfd, cp) failed its
operating point: gmin and source stepping both gave up, with every flop held in reset.
The bench therefore solves the analog part alone, with the pfd's outputs held at their
reset levels, and starts the transient (`uic`) from those node voltages while en is low
and clr high. Band bits held by ideal sources made the delay deck's operating point fail
gmin stepping too (7.6 s instead of under 3 s); they now pass 200 ohm like every other
bench drive.

**Time step.** The charge per pair converges slowly with the largest time step: the zero
phase moved 1.7 ps from a 4 ps to a 6 ps step, 0.9 ps from 4 to 5 ps, and 0.2 ps from 3
to 4 ps (tt). Steps of 10 ps collapsed the time step at an input node. The bench uses 4 ps.

**Calibration.** The pairs must straddle the zero, so t8's stage delay is measured first
(bands 0, 8 and 15 from rest, the pfd's input load on each) and interpolated to the chosen
band; a straight line between bands 0 and 15 missed by 12 ps. Pairs half a reference
period apart were tried to save time and broke the stage's edges at ss; they are a full
period apart.
