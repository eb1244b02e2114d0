# Loop bandwidth at ss, read from a settled loop

The row `loop_bw` asks 12 to 30 MHz at every corner. Bench loop reads it from a 5 ps
reference period step at lock, at a 2.5 ps largest time step. Up to commit 0862959 it
stepped as soon as its settling test passed, took the mean of the last five errors before
the step as the settled error, and fitted the decay over the 14 pairs after it.

## The fault in the reading

With a decay of 0.93 a cycle (ss), the settling test (the last five errors' mean within
0.5 ps of the five before) passes while about 1 ps of the start is still left, on the same
side as the step response, since the lock run starts with the line short. The response
then settles about 1 ps away from the zero it was read against, and a decay fitted over
14 pairs with no settled value reads fast. On a first-order response of decay 0.928 with a
fifth of the step left of the start, the former reading gives 18.04 MHz where the exact
figure is 11.90 MHz (`tests/test_loop_bench.py`,
`test_settled_fit_reads_through_what_is_left_of_the_start`).

Bench loop now reads 40 pairs after the step and fits, over the ten pairs before the step
and pairs 2 to 39 after it, e = c + p r^k + response: c the settled error, p r^k what is
left of the start, decaying at the response's own r, and the response q r^(k-2) from pair
2, its first two pairs as measured (`settled_fit`). The first-order fit (beta, the model's
comparison) reads the same response less c + p r^k.

Shown on the circuit of commit 0862959 (Icp feeds 35/16, Cloop 650 fF), `signoff sim
signoff/tomtapline.toml loop --corner ss` with the settled fit (schematic):
11.71 MHz, where `loop_bw` asks at least 12 (settled error -1.14 ps, -0.86 ps of the
start left at the step, decay 0.9283 a cycle, 0.004 ps rms; the transform of the
response, 11.71 MHz). The ss run settled after 92 pairs, as before. The sign-off stopped
the bench at its 115 minutes in the model's block decks, after the bandwidth was printed
(five to seven runs shared the machine, every node kept). The former reading gave 16.25 MHz
on the same circuit (clean-clone CI run of commit 52cefdc).

## Attempts

| attempt | what | figures | run |
|---|---|---|---|
| 1 | Cloop 650 -> 550 fF in `spice/cp.sp`, 18 % more loop gain; the Icp feeds stay at 35/16, so the ss static offset stays where it is | 18.93 MHz (tt), 25.80 MHz (ff), 20.97 MHz (ff 125 C), 14.05 MHz (ss) | `signoff sim signoff/tomtapline.toml loop --corner C` (ff 125 C with `--at temp=125`) on commit 0862959 with this change and the settled fit (schematic) |

Attempt 1 at each corner:

| corner | band | settled after | bw_mhz | bw_transform_mhz | decay | settled error (ps) | left at the step (ps) | beta | beta_model | beta_ratio | model_err_pct | lock_err_ps | period_err_mid_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 60 pairs | 18.93 | 18.76 | 0.8871 | -0.40 | -0.40 | 0.1043 | 0.1042 | 0.999 | 7.50 | 1.735 | 1.602 | 5,556 |
| ss | 1 | 80 pairs | 14.05 | 14.05 | 0.9144 | -1.14 | -0.66 | 0.0804 | 0.0788 | 0.981 | 4.34 | 2.751 | 1.279 | 5,291 |
| ff | 11 | 53 pairs | 25.80 | 25.66 | 0.8479 | -0.12 | -0.22 | 0.1375 | 0.1154 | 0.839 | 8.98 | 1.306 | 1.990 | 5,156 |
| ff, 125 C | 10 | 58 pairs | 20.97 | 20.88 | 0.8750 | -0.04 | -0.29 | 0.1163 | 0.1070 | 0.920 | 4.90 | 1.173 | 2.241 (over the own 2 ps row; not run at 125 C before) | 4,342 |

The tt and ff runs ran five at once with the former `delete all` between stops, which
kept every node (doc/notes/loop-deck-memory.md); the figures do not depend on it, the CPU
does. With 550 fF the other benches that read Cloop give, at tt / ss / ff (`signoff sim`,
schematic): static offset -0.666 / -1.971 / -0.545 ps, cp mismatch 0.511 / 1.994 /
0.295 %, overlap 24.12 / 33.99 / 19.08 ps (bench offset); rj 2.14 / 2.69 / 2.00 ps (bench
jitter); 0 false locks of 32 starts and cold start 8.08 / 8.11 / 8.07 us (bench model,
model); every pfd row met.

Against the listed misses: period_err_mid at tt 1.542 -> 1.602 ps and at ff 1.916 ->
1.990 ps (under a tenth worse); pi_span and pi_step come from bench pi, which holds no
Cloop.
