# Corner crossings

Each block's shortest bench is run once by `make crossings` at the crossings that the
specification's ranges allow beyond the corners of the sign-off. Figures are from the
schematic; each cell is that run's verdict and figure.

So far only bench `bands` (dl_stage and the bias's starving path) has been run at the
crossings, by `python3 benches/crossings.py bands` on commit 9905205. Benches `offset`,
`pfd`, `pi` and `jitter` have not been run at the crossings yet, because their blocks
were still being reworked; `signoff/pending` lists them.

| bench | blocks | crossing | row | verdict | figure |
|---|---|---|---|---|---|
| bands | dl_stage, bias (starving path) | slow process, -40 C | out_low | met | 0.9783 GHz (at most 2.8) at ss temp=-40.0 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | out_high | met | 6.4852 GHz (at least 4.8) at ss temp=-40.0 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | band_overlap | met | 64.85 % (at least 10) at ss temp=-40.0 |
| bands | dl_stage, bias (starving path) | slow process, -40 C | band_count | met | 16 (at least 16) at ss temp=-40.0 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | out_low | met | 2.1475 GHz (at most 2.8) at ff temp=125.0 vdd=0.665 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | out_high | met | 9.3795 GHz (at least 4.8) at ff temp=125.0 vdd=0.665 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | band_overlap | met | 67.94 % (at least 10) at ff temp=125.0 vdd=0.665 |
| bands | dl_stage, bias (starving path) | fast process, 125 C, 0.665 V | band_count | met | 16 (at least 16) at ff temp=125.0 vdd=0.665 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | out_low | met | 1.4355 GHz (at most 2.8) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 1.3258 to 1.4355 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | out_high | met | 6.8651 GHz (at least 4.8) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 6.8651 to 7.5743 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | band_overlap | met | 69.01 % (at least 10) at ss cap_scale=0.8 res_scale=0.8 temp=125; 2 values from 69.01 to 75.43 |
| bands | dl_stage, bias (starving path) | slow process, passives -20 % | band_count | met | 16 (at least 16) at ss cap_scale=0.8 res_scale=0.8 temp=-40; 2 values from 16 to 16 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | out_low | met | 1.7128 GHz (at most 2.8) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 1.6554 to 1.7128 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | out_high | met | 8.487 GHz (at least 4.8) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 8.487 to 9.2829 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | band_overlap | met | 51.61 % (at least 10) at ff cap_scale=1.2 res_scale=1.2 temp=125; 2 values from 51.61 to 55.3 |
| bands | dl_stage, bias (starving path) | fast process, passives +20 % | band_count | met | 16 (at least 16) at ff cap_scale=1.2 res_scale=1.2 temp=-40; 2 values from 16 to 16 |

Rows not met: 0.
