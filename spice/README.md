# spice/: the analog blocks

One block a file, `spice/NAME.sp`, holding one hand-written `.subckt NAME`. Leaf blocks are
the sign-off cells (listed as cells in `signoff/tomtapline.toml`); the parents
`delay_line`, `replica`, `replica_clk` and `tomtapline` are files that benches `.include` after
`$SIGNOFF_NETLIST`, never cells themselves.

## Conventions every block keeps

- Ports in the order of the block table below; `vdd vss` always last.
- Devices are BSIM-CMG through OSDI: instance names start with `N`, models `nmos_rvt`,
  `pmos_rvt`, `nmos_lvt`, `pmos_lvt`, `nmos_slvt`, `pmos_slvt`; size by `nfin=` and `l=`
  (minimum `l=21n`, twice minimum `l=42n`). Kit cells (`*_ASAP7_75t_R`) are instantiated
  by name with their own port order (`VSS VDD ...` first) and are listed as cells too.
- Each device carries a short comment giving the reason for its size, citing the sizing
  tables (`sizing/tables/gmid_tt.csv`, `sizing/tables/delay_tt.csv`) where a figure came
  from them.
- Junctions: every own device carries `asej adej psej pdej` from one per-fin rule, because
  BSIM-CMG leaves them at zero. Each fin's source and drain is a diffusion one fin pitch
  wide (27 nm, FIN.S.1 of the kit's design rule manual) and one gate space long (gate
  pitch 54 nm less gate width 20 nm, GATE.S.1 and GATE.W.1): 918 nm² of area and 95 nm
  of perimeter (the two 34 nm sides and the 27 nm end; the gate edge carries none). A
  device of n fins has `asej=adej=n*918a`, `psej=pdej=n*95n`, for example
  `nfin=2 ... asej=1836a adej=1836a psej=190n pdej=190n`. Kit cells are simulated as the
  kit gives them, without.
- Wire loads: every net inside a block carries `{0.15f*wire_scale*cap_scale}` to `vss`.
  A block puts the load of each output net it drives; inputs carry none (their driver
  has it). Longer nets carry the stated load at their driver: taps `t0..t8` 1.0 fF,
  `p0..p7` 1.0 fF, `vctrl` 1.0 fF, `clk_out` 20 fF with the clock root.
  Write them as `{1.0f*wire_scale*cap_scale}`.
- Resistors and capacitors are ideal (the kit has none): `{R*res_scale}`, `{C*cap_scale}`.
- The supply is the parameter `vdd` (0.70 V at tt, 0.665 V at ss, 0.735 V at ff).
  `res_scale`, `cap_scale`, `wire_scale` come from the corner's header.
- No ideal source, switch, delay or amplifier (no V, I, B, E, F, G, H, S, W, A elements)
  inside a block or between blocks. Control inputs are full-swing CMOS levels.

## Shared signal facts

- Line: `t0` is the line input (the gated reference from `refbuf` through one `dl_stage`,
  so it is a line edge), `t1..t8` the outputs of the eight `dl_stage`s; each stage is
  non-inverting and delays T/8 in lock.
- Band code k = b0 + 2 b1 + 4 b2 + 8 b3 (0..15): a higher code adds load and makes the
  line slower.
- Control voltage `vctrl`: higher is faster (more starving current). Window 0.20 V (slow
  rail) to 0.50 V (fast rail); quarter points 0.275 V (slow quarter) and 0.425 V (fast
  quarter). `bias` presets `vctrl` while `vc_en` is high: `vc_sel1 vc_sel0` = 00 fast rail,
  01 fast quarter, 10 slow quarter, 11 slow rail.
- Charge pump: `up` raises `vctrl` (line late: speed up), `dn` lowers it. `upb`, `dnb` are
  their complements. `icp_n` is the gate voltage of an NMOS current-source unit
  (`nmos_rvt nfin=2 l=42n`, source at `vss`, drain at or above 0.15 V) that sinks Icp;
  `icp_p` the gate of a PMOS unit (`pmos_rvt nfin=2 l=42n`, source at `vdd`) that sources
  Icp. Cloop is inside `cp`.
- PFD: `ref` is `t0`, `fb` is `t8`; it pairs `t0` edge n+1 with the line edge of `t0`
  edge n.
- PIs: PI k takes tap k for k = 0..7, so every PI input is a starved stage's edge of the
  same launch; `t8` carries a copy of a PI's input (`pi_load`) in PI0's place.
- Tap loads: every tap t0..t8 carries the next stage's input (a dummy stage on `t8`), a PI
  input or its copy, the pfd's input or its copy (`tap_load`), and `fl_detect`'s tap input
  or its copy (`pi_load`, the same devices).

## Blocks and ports

| block | ports (before `vdd vss`) | does |
|---|---|---|
| refbuf | ref_in gate ref rline | receives the reference (benches drive it through 200 ohm with 15 ps edges); `ref` runs free (to `fl_detect`, `refdiv`), `rline` feeds the line stage that makes `t0`, held low while `gate` is high |
| dl_stage | in out vbn vbp b0 b1 b2 b3 | two current-starved inverters (non-inverting) and a switched-load band bank |
| delay_line (parent) | t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 | eight `dl_stage`s; `t8` also drives a dummy stage input so that every stage sees the same load |
| bias | vctrl vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 vbn vbp icp_n icp_p | degenerated V-to-I, starving biases, charge-pump bias whose ratio follows the band code, `vctrl` presets |
| pfd | ref fb en clr up upb dn dnb slip | tri-state PFD of kit flip-flops with a delay in the reset; a reference-clocked flop masks the first `ref` edge after `en` rises; `slip` latches any `up` or `dn` pulse longer than its stated threshold until `clr` |
| cp | up upb dn dnb icp_n icp_p vctrl | current-steering charge pump into Cloop |
| pi | in vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out | phase interpolator, 8-bit code c7..c0, three thermometer MSBs and five binary LSBs, span about T/16 |
| tap_load | in | the pfd's fb input load (its squarers' first inverters), on t1..t7 in the parent, so every tap carries what t8 carries |
| pi_load | in | a PI's input inverter: on t8 in PI0's place, and on t0 and the odd taps as a copy of `fl_detect`'s tap input |
| combiner | p0 p1 p2 p3 p4 p5 p6 p7 clk_out | `OR_m (p2m AND NOT p2m+1)`, output buffer and the clock root with its wire |
| replica (parent) | ea eb cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 rc0 rc1 ck d | the plan's replica on edgesel's pulses: ck path ea, stretcher gate, buffer stage, replica stage with its coarse bank (rc), pi(r), gate; d path eb, the same gate, matched buffer with the bank's dummy at rc = 2, pi at mid code, the same gate; not yet wired into the top |
| replica_clk (parent) | in cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d | the first-cut replica, on clk_out, that the top holds until the plan's calibration path is wired in: ck path: buffer, replica stage, pi(r), gate; d path: matched buffer, pi at mid code, same gate |
| edgesel | clk_out t0 t1 t2 t3 t4 t5 t6 t7 k0 k1 k2 cal_en ea eb | passes clk_out edge k to ea and edge k+1 to eb as rising edges of pulses about 3T/8 wide, once per reference period, through two kit flops (one on rising, one on falling clk_out edges) whose windows the taps time; not yet wired into the top |
| oneshot | ref arm run t8 vbn vbp b0 b1 b2 b3 gate early | band-search probe: on arm, gate passes exactly one rising reference edge into the empty line; early latches whether t8 rose before the next reference edge delayed as t0 is (one dl_stage on the line's bias), so it flips at D = T; run high passes every edge. The plan lists ref arm t8 gate early: run is the logic's release, vbn..b3 the line-like sampling clock; not yet wired into the top |
| bbpd | d ck en q | the plan's calibration detector, one sense-amplifier flop: ck rising samples d, q = 1 (long, S_k > T_rep) when d has not yet risen; not yet wired into the top |
| bbpd_win | d ck win_e win_o en q_e q_o | the first-cut BBPD that the top holds until the plan's calibration path is wired in: two flops, ck rising samples d (even), ck falling samples d inverted (odd) |
| fl_detect | ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 | four levels set and reset by rising tap edges, sampled by kit flops on `ref` delayed by two line stages; the extension's four stages and the sampling clock's two are line stages on the line's bias and band, so every threshold is a fraction of T: true lock 0100, line short 0000 or 1000, any other code line long; a line that passes no edge reads 0000 (line short), whatever its delay |
| refdiv | ref rst clk_div4 | kit flip-flops, `ref` / 4 for the logic |
| tomtapline (parent) | see the file | the whole IP |
