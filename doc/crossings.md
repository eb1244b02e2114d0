# Corner crossings

Each block's shortest bench, run once by `make crossings` (`python3 benches/crossings.py [-j N] [BENCH ...]`) at the crossings that the specification's ranges allow beyond the corners of the sign-off. Figures are from the schematic; each cell is that run's verdict and figure, and the last column the commit the bench ran on. Benches loop, cal, logic and model of the sign-off have not been run at the crossings, nor have the blocks that only they hold: tap_load, bbpd, fl_detect, refdiv, replica and the whole-loop deck (tomtapline).

| bench | blocks | crossing | row | verdict | figure | run on |
|---|---|---|---|---|---|---|
| bands | dl_stage, bias (starving path) | slow process, -40 C | out_low | met | 0.9783 GHz (at most 2.8) at ss temp=-40.0 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | out_high | met | 6.4852 GHz (at least 4.8) at ss temp=-40.0 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | band_overlap | met | 64.85 % (at least 10) at ss temp=-40.0 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | band_count | met | 16 (at least 16) at ss temp=-40.0 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | out_low | met | 2.1475 GHz (at most 2.8) at ff temp=125.0 vdd=0.665 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | out_high | met | 9.3795 GHz (at least 4.8) at ff temp=125.0 vdd=0.665 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | band_overlap | met | 67.94 % (at least 10) at ff temp=125.0 vdd=0.665 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | band_count | met | 16 (at least 16) at ff temp=125.0 vdd=0.665 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | out_low | met | 1.4355 GHz (at most 2.8) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 1.3258 to 1.4355 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | out_high | met | 6.8651 GHz (at least 4.8) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 6.8651 to 7.5743 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | band_overlap | met | 69.01 % (at least 10) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 69.01 to 75.43 | 9905205 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | band_count | met | 16 (at least 16) at ss cap_scale=0.8 res_scale=0.8 temp=-40; 2 values from 16 to 16 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | out_low | met | 1.7128 GHz (at most 2.8) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 1.6554 to 1.7128 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | out_high | met | 8.487 GHz (at least 4.8) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 8.487 to 9.2829 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | band_overlap | met | 51.61 % (at least 10) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 51.61 to 55.3 | 9905205 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | band_count | met | 16 (at least 16) at ff cap_scale=1.2 res_scale=1.2 temp=-40; 2 values from 16 to 16 | 9905205 |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, -40 C | static_offset_low | met | -1.077 ps (at least -2) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, -40 C | static_offset_high | met | -1.077 ps (at most 2) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, -40 C | cp_mismatch | met | 0.069 % (at most 3) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, -40 C | pfd_overlap | met | 30.59 ps (at most 40) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, 125 C, 0.665 V | static_offset_low | met | 1.18 ps (at least -2) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, 125 C, 0.665 V | static_offset_high | met | 1.18 ps (at most 2) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, 125 C, 0.665 V | cp_mismatch | met | 1.588 % (at most 3) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, 125 C, 0.665 V | pfd_overlap | met | 23.41 ps (at most 40) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, passives -20 % | static_offset_low | met | -0.667 ps (at least -2) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, passives -20 % | static_offset_high | met | -0.667 ps (at most 2) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, passives -20 % | cp_mismatch | met | 1.525 % (at most 3) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | slow process, passives -20 % | pfd_overlap | met | 33.03 ps (at most 40) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, passives +20 % | static_offset_low | met | 1.167 ps (at least -2) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, passives +20 % | static_offset_high | met | 1.167 ps (at most 2) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, passives +20 % | cp_mismatch | met | 0.274 % (at most 3) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| offset | refbuf, pfd, cp, bias (charge-pump branch) | fast process, passives +20 % | pfd_overlap | met | 19.97 ps (at most 40) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, -40 C | pfd_first_masked | met | 0 ps (at most 10) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, -40 C | pfd_start_pairing | met | -227.8 ps (at most -100) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, -40 C | pfd_slip_early | met | 1 (at least 1) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, -40 C | pfd_slip_late | met | 1 (at least 1) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, -40 C | pfd_slip_quiet | met | 0 (at most 0) at ss temp=-40.0 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, 125 C, 0.665 V | pfd_first_masked | met | 0 ps (at most 10) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, 125 C, 0.665 V | pfd_start_pairing | met | -260.5 ps (at most -100) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, 125 C, 0.665 V | pfd_slip_early | met | 1 (at least 1) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, 125 C, 0.665 V | pfd_slip_late | met | 1 (at least 1) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, 125 C, 0.665 V | pfd_slip_quiet | met | 0 (at most 0) at ff temp=125.0 vdd=0.665 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, passives -20 % | pfd_first_masked | met | 0 ps (at most 10) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, passives -20 % | pfd_start_pairing | met | -222.8 ps (at most -100) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, passives -20 % | pfd_slip_early | met | 1 (at least 1) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, passives -20 % | pfd_slip_late | met | 1 (at least 1) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | slow process, passives -20 % | pfd_slip_quiet | met | 0 (at most 0) at ss cap_scale=0.8 res_scale=0.8 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, passives +20 % | pfd_first_masked | met | 0 ps (at most 10) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, passives +20 % | pfd_start_pairing | met | -275.4 ps (at most -100) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, passives +20 % | pfd_slip_early | met | 1 (at least 1) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, passives +20 % | pfd_slip_late | met | 1 (at least 1) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pfd | pfd | fast process, passives +20 % | pfd_slip_quiet | met | 0 (at most 0) at ff cap_scale=1.2 res_scale=1.2 | 61b4fb1 with benches/loop.py, benches/pi.py, spice/pi.sp changed (not in this bench) |
| pi | pi | slow process, -40 C | pi_span | met | 7.158 % (at least 6.6) at ss temp=-40.0 | deb1c7f |
| pi | pi | slow process, -40 C | pi_step | missed | 0.543 ps (at most 0.5) at ss temp=-40.0 | deb1c7f |
| pi | pi | slow process, -40 C | pi_monotonic | met | 0 (at most 0) at ss temp=-40.0 | deb1c7f |
| pi | pi | slow process, -40 C | pi_codes | met | 256 (at least 256) at ss temp=-40.0 | deb1c7f |
| pi | pi | fast process, 125 C, 0.665 V | pi_span | missed | 6.497 % (at least 6.6) at ff temp=125.0 vdd=0.665 | deb1c7f |
| pi | pi | fast process, 125 C, 0.665 V | pi_step | missed | 0.568 ps (at most 0.5) at ff temp=125.0 vdd=0.665 | deb1c7f |
| pi | pi | fast process, 125 C, 0.665 V | pi_monotonic | met | 0 (at most 0) at ff temp=125.0 vdd=0.665 | deb1c7f |
| pi | pi | fast process, 125 C, 0.665 V | pi_codes | met | 256 (at least 256) at ff temp=125.0 vdd=0.665 | deb1c7f |
| pi | pi | slow process, passives -20 % | pi_span | missed | 6.561 % (at least 6.6) at ss cap_scale=0.8 res_scale=0.8 | deb1c7f |
| pi | pi | slow process, passives -20 % | pi_step | missed | 0.588 ps (at most 0.5) at ss cap_scale=0.8 res_scale=0.8 | deb1c7f |
| pi | pi | slow process, passives -20 % | pi_monotonic | missed | 1 (at most 0) at ss cap_scale=0.8 res_scale=0.8 | deb1c7f |
| pi | pi | slow process, passives -20 % | pi_codes | met | 256 (at least 256) at ss cap_scale=0.8 res_scale=0.8 | deb1c7f |
| pi | pi | fast process, passives +20 % | pi_span | missed | 6.339 % (at least 6.6) at ff cap_scale=1.2 res_scale=1.2 | deb1c7f |
| pi | pi | fast process, passives +20 % | pi_step | missed | 0.504 ps (at most 0.5) at ff cap_scale=1.2 res_scale=1.2 | deb1c7f |
| pi | pi | fast process, passives +20 % | pi_monotonic | met | 0 (at most 0) at ff cap_scale=1.2 res_scale=1.2 | deb1c7f |
| pi | pi | fast process, passives +20 % | pi_codes | met | 256 (at least 256) at ff cap_scale=1.2 res_scale=1.2 | deb1c7f |
| jitter | combiner and its clock root (with dl_stage, pi) | slow process, -40 C | random_jitter | met | 2.3215 ps (at most 4) at ss temp=-40.0 | a0969c4 with benches/jitter.py changed |
| jitter | combiner and its clock root (with dl_stage, pi) | fast process, 125 C, 0.665 V | random_jitter | met | 2.1092 ps (at most 4) at ff temp=125.0 vdd=0.665 | a0969c4 with benches/jitter.py changed |
| jitter | combiner and its clock root (with dl_stage, pi) | slow process, passives -20 % | random_jitter | met | 2.2888 ps (at most 4) at ss cap_scale=0.8 res_scale=0.8 | a0969c4 with benches/jitter.py changed |
| jitter | combiner and its clock root (with dl_stage, pi) | fast process, passives +20 % | random_jitter | met | 2.1039 ps (at most 4) at ff cap_scale=1.2 res_scale=1.2 | a0969c4 with benches/jitter.py changed |

Rows not met: 8.

## Block decks at the crossings

The blocks of the calibration path that no bench of the sign-off holds yet, each through
its own block deck (`python3 benches/blocks/run.py NAME CORNER KEY=VALUE ...`, schematic,
2026-12-21) at the same four crossings. `make crossings` keeps this section as it stands.

| block | crossing | figure | run on |
|---|---|---|---|
| bbpd | slow process, -40 C | flip point d - ck +15.56 ps, ck to q (fall) 162.6 ps | e406074 |
| bbpd | fast process, 125 C, 0.665 V | flip point +11.58 ps, ck to q (fall) 111.5 ps | e406074 |
| bbpd | slow process, passives -20 % | flip point +16.56 ps, ck to q (fall) 198.9 ps | e406074 |
| bbpd | fast process, passives +20 % | flip point +9.60 ps, ck to q (fall) 90.3 ps | e406074 |
| oneshot | slow process, -40 C | not run to its end: the transient found no solution from its start ('Transient solution failed'), every measure failed | 2f46e91 |
| oneshot | fast process, 125 C, 0.665 V | every case right (wrong = 0); flip at 1.2 GHz D - T = +1.03 ps (+0.12 % of T) | 2f46e91 |
| oneshot | slow process, passives -20 % | every case right (wrong = 0); flip at 1.2 GHz D - T = +1.65 ps (+0.20 % of T) | 2f46e91 |
| oneshot | fast process, passives +20 % | 0.7 GHz: every case right; 1.2 GHz: no probe released an edge (0 edges on rline in every case), so no early and no flip were read | 2f46e91 |
| replica | slow process, -40 C | reach 118.7 ps below the start and 78.3 ps above it; coarse steps 181 / 161 / 173 codes of r; start 115.3 ps against a line stage of 115.9 ps | 2f46e91 |
| replica | fast process, 125 C, 0.665 V | reach 56.0 ps below and 37.9 ps above; coarse steps 147 / 131 / 138 codes; start 74.7 ps against 75.9 ps | 2f46e91 |
| replica | slow process, passives -20 % | reach 81.6 ps below and 55.3 ps above; coarse steps 150 / 133 / 143 codes; start 102.2 ps against 103.9 ps | 2f46e91 |
| replica | fast process, passives +20 % | reach 96.8 ps below and 74.0 ps above; coarse steps 70 / 60 / 64 codes; start 171.7 ps; the deck's line stage read 28.1 ps, its t1 and t8 edges taken from different launches, so no offset was read | 2f46e91 |
| edgesel | slow process, -40 C | delay spread within a parity at most 0.005 ps; eb - ea follows a +-4 ps move of edge k+1 within 0.18 ps (1.2 GHz) and 0.15 ps (0.7 GHz); width spread within a parity up to 2.0 ps at 1.2 GHz | 53db71d |
| edgesel | fast process, 125 C, 0.665 V | delay spread at most 0.006 ps; move within 0.025 ps (1.2 GHz), 0.023 ps (0.7 GHz); width spread up to 1.6 ps | 53db71d |
| edgesel | slow process, passives -20 % | delay spread at most 0.008 ps; move within 0.45 ps (1.2 GHz), 0.034 ps (0.7 GHz); width spread up to 2.2 ps | 53db71d |
| edgesel | fast process, passives +20 % | delay spread at most 0.005 ps; move within 0.038 ps (1.2 GHz), 0.057 ps (0.7 GHz); width spread up to 1.5 ps | 53db71d |

At the corners the same deck gives +12.6 (tt), +16.6 (ss) and +8.6 ps (ff): the flip
stays positive and inside 8.6 to 16.6 ps, a common offset that the replica code takes up.

oneshot fails at two crossings: at slow and cold its deck does not start, and with
passives 20 % up at fast process it releases no edge at 1.2 GHz (pending `crossings`;
not looked into yet). The replica reaches less above its start than below at
every crossing, as at the corners, and 37.9 ps above at fast, hot and low supply, short
of the 114 ps that its mismatch run asks (pending `replica-reach`). Each deck ran at the
crossing's corner with the line's bias and band of that corner's lock point, fixed in the
deck. edgesel misses its own aims of 0.1 ps for the move at both slow crossings at
1.2 GHz (0.18 and 0.45 ps), as at ss, and its width changes with k at every crossing
(pending `window-select`).
