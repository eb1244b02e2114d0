# Model: the loop gain was low at every corner

**Failure.** The model's beta, K_DL Icp / Cloop from block decks, was 15 to 32 % under the
beta that bench loop fits to the transistors' response to a 20 ps period step: 0.1123
against 0.1435 at tt, 0.0654 against 0.0956 at ss and 0.1354 against 0.1596 at ff
(commit e1a1ff0). At ss the sampled model gave 11.3 MHz where the transistors gave
15.7 MHz. The row `model_agreement` (20 % of the step) accepts a model beta from 0.57 to
1.67 times the transistors', so it passed.

**Cause.** Two of the block figures were not what the locked loop does.

1. *The pump's gain is not its DC current.* In lock the up and dn pulses overlap by 25 to
   36 ps. As the line error grows, the leading pulse widens by about the error and the
   lagging pulse narrows as well, so the width difference grows faster than the error.
   At ss, band 2, 0.385 V (pfd into cp, vctrl held, line-like edges, 2 ps steps), the
   width difference grew 1.24 ps per ps of error over -19 to +21 ps; with dn leading by
   19 ps, up was 7.4 ps narrower than at zero error. The charge per ps of width
   difference was 18.9 uA, the pump's DC current (18.5 uA), so the charge per cycle grew
   24.4 uA per second of error, not 18.5. The gain peaks at small errors. At tt, band 5,
   0.419 V (`benches/blocks/pfd_gain_tb.sp`) the charge per cycle rose 23.6, 28.0, 31.8,
   31.8, 29.8 and 25.1 uA per second of error between the measured errors -23.5, -13.6,
   -8.6, -3.7, +1.3, +6.3 and +16.3 ps, against
   23.2 uA of DC current from the cp deck on the same netlist; the width difference grew
   1.19 ps per ps of error from -23.5 to +1.3 ps and 1.17 from +1.3 to +16.3 ps.

2. *The line deck's taps were lighter than the loop's.* It loaded each tap with a PI
   input only. In the whole deck every tap also drives the pfd's input or its copy
   (`tap_load`) and fl_detect's input buffer or its copy, and t0 comes through a line
   stage. At bench loop's lock vctrl the light deck's line ran 927 ps (tt, band 5,
   0.419 V) and 891 ps (ss, band 1, 0.370 V) where the loop's ran 1000 ps, and its K_DL
   came out 4 % (tt) and 10 % (ss) low. With the whole deck's loads the same decks read
   1004 and 1006 ps.

The transistor lock runs show the same split. After the period step, vctrl moved 0.0442
mV per ps of error at ss (bench loop, band 1), which on the measured 602 fF is 26.6 uA
against 19.2 uA of DC current, and 0.0784 mV per ps at ff (band 11), 31.5 uA on 402 fF
against 25.5 uA. The error then fell 2.20 (ss) and 2.14 (ff) ns per V of that step, by
least squares over nine cycles, against K_DL of 2.31 and 2.19 ns/V from the loaded line
deck.

**Fix.** `benches/lib/blockfig.py` measures what the locked loop does:

- the pfd deck adds two cycles with the line edge 10 ps early and two with it 10 ps
  late; dQ/de is the change of the charge per cycle, each over a whole period, over the
  change of phase error (`charge_gain`). It keeps its sign, so a pfd wired the wrong way
  round still gives a negative beta;
- the line deck drives t0 through a line stage and loads every tap as the whole deck
  does (two inverters of a PI's input size and `tap_load`); the stage deck of the band
  curves carries the same loads;
- beta = K_DL (dQ/de) / Cloop (`loop_gain`). The DC currents stay for the start-up
  model.

The pfd deck runs at 3 ps steps: dQ/de read 26.65, 25.91, 25.83 and 25.81 uA at 5, 3, 2
and 1 ps (ss, band 2, 0.3975 V).

Bench loop prints `beta_ratio`, the model's beta over the transistors' fitted beta.

**Figures.** The model's beta before (DC current, light line deck) and after, against the
transistors' fitted beta, at bench loop's lock point. The transistor and after figures
are one bench loop run each (`signoff sim signoff/tomtapline.toml loop --corner C`,
schematic), the before figures the former block decks at the same lock point on the same
netlist:

| corner | deck | lock point | transistors: beta (bw) | model before | model after | `beta_ratio` |
|---|---|---|---|---|---|---|
| tt | A | band 5, 419.2 mV | 0.1263 (21.1 MHz) | 0.1041 (0.82) | 0.1427 | 1.13 |
| ss | A | band 1, 369.5 mV | 0.1013 (16.7 MHz) | 0.0666 (0.66) | 0.1007 | 0.99 |
| ff | B | band 11, 433.2 mV | 0.1805 (31.1 MHz) | 0.1385 (0.77) | 0.1673 | 0.93 |

Deck A is commit ac029c5 with t0 through a line stage, `pi_load` on t0 and `tap_load` on
t1..t7; deck B adds the pfd's dn drive at 4 fins (`Ndxp`). In both, fl_detect's flops sat
on the even taps, which the line deck of run A carried as kit flops and of run B as the
inverter that a flop's D drives; commit b9a9093 buffers fl_detect's taps, which the line
deck now copies. At tt, band 5, 0.419 V the three forms give K_DL of 2.245, 2.232 and
2.241 ns/V. `model_err_pct` fell from 15.6 % to 4.0 % at ss.

**Open.** The transistors' response is slow in the first cycle after the step and then
decays faster than the fitted beta. Relative to the lock error, the error ran -20.2,
-19.5, -16.5, -14.2, -12.0 ps at tt, -19.6, -18.6, -17.0, -15.1 ps at ss and -19.5,
-17.4, -14.2, -11.5 ps at ff: the first cycle removes 3 to 11 %, the next ones 15 % (tt),
10 % (ss) and 18 % (ff). The pump acts 100 to 250 ps after the edge it corrects has
entered the line, and the starving biases follow vctrl in about 0.1 ns, so that edge sees
only part of the step. The first-order model has no such lag; its beta lies between the
fitted beta and the later decay at tt, where `beta_ratio` reads 1.13.

The start-up model (`model/edges.py`) still moves vctrl by the DC currents over each
pulse, so near lock it is 1.3 to 1.4 times slower than the circuit.
