# Loop bandwidth at ff

The row `loop_bw` asks 12 to 30 MHz at every corner from the 20 ps reference period step.

| attempt | blocks | ff figure | run |
|---|---|---|---|
| 1 | first-cut PI, PFD and cp of the first loop | 31.7 MHz (beta 0.184) | bench loop, hand run on commit e7095b9 (schematic) |
| 2 | PFD with matched squarers, replica-biased cp, PI with band ports | 30.05 MHz (beta 0.175) | CI run of commit ac8404b (schematic) |

The cause is the charge-pump current at the ff lock point. The NMOS unit sets Icp, and
it follows the starving current through the band-code mirror, so Icp at band 0 is 49 uA
at ff against 32 uA at tt (bench offset, CI run of commit ac8404b). The line's gain
K_DL falls less than Icp rises from tt to ff, and the charge per ps near zero error is
about 1.3 times its value further out (the pulses' overlap), which the small step sees.
The tt and ss figures (26.1 and 16.5 MHz) leave room to trim Icp by about 10 % at every
corner, which would bring ff to about 27 MHz and ss to about 15 MHz. That change to the
mirror ratio in bias has not been made yet.
