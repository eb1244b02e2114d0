# Random jitter

The specification limits the random jitter that Tomtapline adds to its 4 GHz output to
4 ps rms, from 1 MHz to 2 GHz, as an estimate from `.noise` and stage sensitivity at the
worst corner. ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the jitter of a simulated run is never random jitter. Bench `jitter`
(`benches/jitter.py`) therefore builds the estimate from two things that ngspice does
give: the noise current of the devices into each switching node, from `.noise` at the
bias points that the node passes through on an edge, and the sensitivity of the edge's
time to charge injected at that node, from small charge kicks in a transient. The
arithmetic is in `model/noise.py`. Every figure on this page is an estimate from the
schematic (transistors with their stated wire loads and junction areas). The figures come
from six runs, listed under Runs below, and each names its run.

## How the estimate is made

### Lock point

At each corner the bench first finds where the line locks to a 1 GHz reference. The band
is the slowest one still early at the fast quarter point (0.425 V), as the start-up's band
search picks it, and vctrl is the voltage at which a stage then delays T/8 = 125 ps. Both
come from short transients of `refbuf`, three `dl_stage` and `bias`: one at band 4 over
the quarter points, then one in the chosen band with vctrl stepped 20 mV either side of
its estimate. A parabola through those three delays gives vctrl, the line's gain K_DL
and the lock values and slopes of vbn and vbp.

### Edge sensitivity

Three decks hold the blocks of the output path at the lock biases. vbn and vbp come from
sources at the bias block's lock values through 200 ohm, so that the bias block's own
noise is counted once, on its own (below).

| deck | blocks | edge measured | nodes kicked |
|---|---|---|---|
| line | `refbuf`, three `dl_stage` (the middle one kicked), a PI input inverter on every tap | t3 rising | refbuf n1, n2, lb; dl_stage mid, out |
| pi | a `dl_stage` driving the tap and the next stage's input pair, `pi` at code 128, the combiner's input inverter | PI output rising | n1, ea, s1, eb, mix, out |
| comb | `combiner` with its eight inputs T/8 apart, that is the 4 GHz clock | clk_out rising and falling | the nodes of a rising and of a falling output edge, in all four windows |

In one transient per deck, each kicked cycle carries one small charge at one node, a
Gaussian current pulse of 3 ps sigma whose charge moves the node by 0.7 % of vdd. The
shift of the measured edge from an unkicked reference cycle, divided by the charge, is
the sensitivity h(tau) at the kick's time tau from the node's crossing. Each node gets 3
to 9 kicks, from 1.6 of its transition time before its crossing to 1.2 after it, or to
the end of the next node's transition, spaced closer near the crossing; a deck takes 21
to 53 kicks. Against hand runs with 17 to 29 evenly spaced kicks a node at tt and ss
(run 6), this spacing put the line's and the first-cut PI's variance within 3 % (not
repeated on the reworked PI). The refbuf's rline is not kicked: in those hand runs it
moved the edge by 0.01 ps. The PI's edge runs from its input inverter (n1) to the A edge
(ea), which switches the A cells and starts the starved B stage (s1), the B edge (eb),
the mix node and the output inverter (out); all six are kicked. Behavioural kicks set no
breakpoint, so the time grid is the same in every cycle
(`doc/notes/jitter-kick-breakpoints.md`). A deck whose second cycle still differs from
its settled one by more than 0.1 ps carries part of an edge into the next cycle: it is
kicked every other cycle, and the cycle after each kick gives the sensitivity of the
next edge, which is added. The first-cut PI did this at ss (run 5); the reworked PI's
mix node settles within its cycle at every corner (runs 1 and 3).

The loads on a tap (the PI's input inverter and the next stage's input pair) and on the
PI's output (the combiner's input inverter) are copied from the netlist's devices on
those ports, so they follow the blocks. Every deck checks that the nodes it kicks and
probes are nets of their cell before it runs, and stops naming any that is missing
(`doc/notes/jitter-pi-nodes.md`). A transient whose operating point ngspice does not find
from its plain start (the PI decks at ff) is run once more from a `.nodeset` of the DC
operating point of the same circuit (`doc/notes/jitter-pi-operating-point.md`).

### Noise at the bias points

For every kick time, `.noise` runs on the block alone. Its inputs and every listed
switching node are held at their voltages at that instant in the unkicked run, the
kicked node through a noiseless 1 ohm resistor, and the other nodes find their own
operating point. The current noise density into the node is read across that resistor
and fitted as a / f + b up to 3 GHz, which the edges' bandwidth reaches.

### From a node to an edge

The white part of the node's noise gives the edge a variance, and the flicker part,
slow against an edge, moves the whole edge with one sample:

    sigma^2 = 1/2 int h(tau)^2 b(tau) dtau
    c       = ( int h(tau) sqrt(a(tau)) dtau )^2,   the edge's flicker density c / f

The nodes of a block add up. Every edge is then a sequence at the reference rate with
density 2 sigma^2 / f_ref + c / f.

### Through the line and the loop

The line restarts from the reference every cycle, so no error builds up from one cycle
to the next; tap k carries the noise of stages 1 to k. The loop removes the slow part of
the whole line's error through vctrl, one reference cycle late, and with vctrl every
stage and every PI moves (a PI by r stages' worth, r from its delay slope against
vctrl):

    L(z) = beta z^-1 / (1 - (1 - beta) z^-1),   beta = K_DL Icp / Cloop

| source | reaches tap k with the gain |
|---|---|
| line stage j (alike, independent) | [j <= k] - (k + r)/8 L |
| refbuf, and the line stage that makes t0 from it | 1 |
| the tap's PI, the combiner's path of that edge | 1 |
| charge pump: current noise while up and dn are both on, as q / Icp | (k + r)/8 L |
| bias block: noise on vbn and vbp, continuous in time | (k w_k + r w_PI)(1 - L) |

The bias block's noise reaches a few GHz, so it is not one sample a cycle: the edge
averages it over its passage through k stages (w_k, a window of k T/8) and through the
PI (w_PI, the PI's delay) (`doc/notes/jitter-bias-sampling.md`). Its density comes from
`.noise` on `bias` with noiseless controlled sources that form s_n v(vbn) + s_p v(vbp),
the stage's delay per volt on each bias, measured on the line deck. The gate load of the
ten stages and eight PIs is put on vbn and vbp as capacitors sized by AC on one of each
(`doc/notes/jitter-osdi-multiplier.md`). The charge pump's density, Icp and the
capacitance on vctrl come from `.noise`, operating points and AC on `cp` with `bias`.

### The output clock

Rising output edges come from the even taps, falling ones from the odd taps. Each edge's
error density is integrated from 1 MHz to f_ref / 2, and the mean over a polarity's four
edges is the variance of that polarity's timing error: the 4 GHz clock's phase noise
integrated from 1 MHz to 2 GHz, leaving out 1 MHz either side of 1 GHz, where the slow
wander of the edge pattern is period error rather than random jitter. The bench prints
the worse polarity as `rj_ps` and the shares of its sources, which add in squares:
`rj_line_ps` (line and refbuf), `rj_pi_ps`, `rj_comb_ps` (combiner, output buffer and
clock root) and `rj_cp_ps` (charge pump and the bias block's noise on the line's control).

## Assumptions

- The noise at each instant is that of the quasi-static operating point with the nodes
  held at their voltages at that instant; capacitive currents are left out of it.
- The thermal noise into a node is taken as white up to the edge's bandwidth. At the
  first-cut PI's mix node the density was flat from 1 MHz to 1 GHz and fell by about 4
  at 10 GHz (tt, run 6); not rechecked on the reworked PI.
- All devices at a node are taken as one flicker source, which overstates flicker when
  different devices dominate at different instants. Every node's flicker corner is
  under 400 kHz, below the band's 1 MHz (runs 3 and 5), except the PI's ea (0.66 MHz at
  tt, 1.06 MHz at ff, run 3), whose white share is under 0.1 ps; flicker adds little.
- The pump's up/dn overlap is taken as 40 ps, the limit of the project's `pfd_overlap`
  row, and not simulated here (a PFD transient costs 12 to 20 CPU-seconds); the pump's
  share scales with it and is 0.2 ps or less at tap 7 (runs 3 and 5).
- The PI is taken at code 128 only. On the first-cut PI its sensitivity there depended
  steeply on where the mix node crossed against the instant its second cell switched on
  (at tt 0.5 mV on vbn and vbp moved the mix node's largest edge shift by 25 %, run 6);
  not rechecked on the reworked PI.
- The loop's correction is applied to each edge's own averaging window; it matters only
  below a few times the loop bandwidth, where every window is flat.
- The bias block's noise is taken as fully correlated between the stages and the PIs.
- The reference's own jitter, supply noise and mismatch are not included. The refbuf's
  noise also reaches the PFD; the loop's response to it, white and 12 to 28 MHz wide, is
  left out.
- The combiner's and refbuf's nodes switch in 10 to 20 ps and get three kicks each, a
  coarse sampling of their sensitivity. Together they are under 1 % of the variance
  (run 5).
- The estimate moves by a few percent with the kick sampling: on the first-cut PI at
  ss, versions of this bench with other kick spacings gave 3.98 to 4.46 ps (run 6).

## Runs

The commit is the one whose tree held the files as the run used them. Where no commit
holds that tree, the row says so and names the nearest one.

| run | command | commit | what it gave |
|---|---|---|---|
| 1 | `signoff sim signoff/tomtapline.toml jitter --corner C --out build/c/jit-C`, C = tt, ss, ff | deb1c7f | the Results table, the mix node's figures below it, the phase-noise plot (tt) |
| 2 | `.ci/run` on a clean clone (`signoff run signoff/tomtapline.toml`, bench jitter at tt, ss, ff) | 61ff33f | rj_ps 2.18, 2.69 and 1.94 ps, as run 1; its circuits and bench differ from run 1's only in the bench's lock search |
| 3 | `signoff sim signoff/tomtapline.toml jitter --corner C --out build/h-jitter/jitter-C`, C = tt, ss, ff | none: the working tree that became commit 75f8c41, with `spice/pi.sp` (B's PMOS source straight onto mix) and `spice/bias.sp` in versions that no commit holds | rj_ps 2.41, 2.70 and 1.75 ps; the flicker corners of the PI's ea |
| 4 | a wrapper of `benches/jitter.py` that is not in the tree, at tt and ss, with Cdn and Cdp at 200 fF in a private copy of `spice/bias.sp` | none: the tree of run 3 | the bias decoupling figures |
| 5 | `signoff sim` of bench jitter at tt, ss, ff, with `cp` added to the bench's cells in a copy of the configuration | none: the working tree of 2026-12-20 on 30009b9, with `benches/jitter.py` (first in e7095b9) and the charge pump and PFD in change | rj_ps 2.64, 4.17 and 2.00 ps on the first-cut PI (`doc/attempts/jitter-ss.md`) |
| 6 | hand runs of the bench's decks on the first-cut PI: 17 to 29 evenly spaced kicks a node, other kick spacings, the mix node's density to 10 GHz, vbn and vbp moved by 0.5 mV | none: working trees with the first-cut PI, before commit ac8404b, and versions of the bench that no commit holds | the check of the kick spacing, the mix node's density and sensitivity, 3.98 to 4.46 ps at ss |

The clean-clone CI run of commit e1a1ff0, whose tree holds the same PI, bias and bench as
run 2, gave the same rj_ps (README, Results).

## Results

Run 1 at each corner, 2026-12-20: the reworked PI with B's PMOS source dumping into mix
through A's switch, and the bias with Icp at 50/16 (schematic, estimate). Figures are ps
rms, 1 MHz to 2 GHz, falling output edges (the worse polarity at every corner). CPU
seconds are the bench's own `cpu_s`, on a machine shared with other runs (2 CPU-minutes a
corner planned); at ff they include the PI decks' second start from the DC operating
point.

| corner | band, vctrl | rj_ps | line | PI | combiner | CP and vctrl | beta, bandwidth | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 6, 0.424 V | 2.18 | 1.16 | 1.14 | 0.17 | 1.44 | 0.105, 17.6 MHz | 63 |
| ss | 2, 0.384 V | 2.69 | 1.62 | 1.25 | 0.30 | 1.73 | 0.068, 11.3 MHz | 66 |
| ff | 11, 0.407 V | 1.94 | 0.90 | 1.12 | 0.07 | 1.30 | 0.145, 25.0 MHz | 79 |

The limit of 4 ps is met at every corner. Against the budget (line 2.5, PI 1.5, combiner
and buffer 1.5, CP and vctrl 1.0 ps), the CP and vctrl share is over it at every corner.
The beta and bandwidth here are the bench's own estimate from its lock point and the
pump's measured current, for shaping the noise; bench loop measures the loop's.

In run 1 the PI's mix node gives most of the PI's share (1.08 ps white at tt, 1.13 at
ss): it ramps in 151 ps from 10 to 90 % at tt and 158 ps at ss, on 9.0 and 9.7 fF, and
settles within its cycle at every corner. The CP and vctrl share is nearly all the bias
block's noise on vbn and vbp, which reaches every stage and PI alike; the loop takes out
only what is slower than its bandwidth.

The PI as it stood before its last change, with B's PMOS source straight onto mix, gave
2.41, 2.70 and 1.75 ps at tt, ss, ff in run 3, with the PI's share 1.54 ps at tt.

On the first-cut PI, run 5 gave tt 2.64, ss 4.17 and ff 2.00 ps, the PI alone 3.44 ps at
ss (`doc/attempts/jitter-ss.md`).

**Bias decoupling, run 4:** with the bias block's vbn and vbp capacitors (Cdn, Cdp) at
200 fF instead of 20 fF in a private copy of the netlist, used for the bias-noise deck
only (every other deck as in run 3), the CP and vctrl share fell to 1.01 ps at tt and at
ss, and rj_ps to 2.18 (tt) and 2.30 ps (ss). The whole bench could not run on that copy:
its lock search steps vctrl once a cycle, and the bias then had not settled within the
cycle (114.8 against 110.5 ps at one vctrl, tt), so the slower bias pole's effect on the
loop is not shown by this run.

## Phase noise

![phase noise by source at tt](plots/phase_noise_tt.png)

The phase noise of the 4 GHz output's falling edges at tt, by source, from run 1 at tt
(schematic, estimate; the file as commit 56b3c42 added it, which no later commit
changes). The loop high-passes the bias block's noise and low-passes the pump's, both at
about 18 MHz, and takes the slow part of the line's noise out of the later taps; the PI
and the combiner are white at the reference rate. The notch at 1 GHz leaves out 1 MHz
either side of the reference frequency.

## Running it

    signoff sim signoff/tomtapline.toml jitter --corner tt --out build/jitter-tt

runs the bench at one corner through the sign-off; `python3 benches/jitter.py --corner
tt` runs it by hand with its own header and netlist in `build/jitter/tt`. Both print
each step, each node's sensitivity and noise, each source's share and the CPU seconds of
every ngspice run, and write the phase-noise plot into the run folder.
