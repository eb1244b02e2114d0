Design review
=============

The architecture was reviewed before the first circuit, the first loop was reviewed once it
locked at typical, and the revised plan was read once more. Each finding below gives its
failing case, its severity, the fix (or the reason for none) and the test or run that
covers it, with where it stands. "Met" means that run was made in full and its figure
holds. Figures come from the schematic (ASAP7 models, stated wire loads and junction
areas) unless a row says model. ``CI`` is the sign-off run that ``.ci/run`` makes on a
clean clone; ``signoff sim BENCH CORNER`` is a single-bench run made while working.

Severity: *high* stops the loop, the calibration or a binding row; *medium* biases a
figure or hides a fault; *low* costs time or clarity.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The replica's ck path holds a stage, a PI and the gate and the d path none of
       them, so every sign reads short and the replica code rails.
     - high
     - d path mirrors the ck path less one stage; two-sided replica trim about T/8.
     - Bench ``cal``, rows ``cal_rep50_low`` and ``cal_rep50_high``.
     - Open. The replica the top holds (``replica_clk``) cannot pass clk_out's 125 ps
       pulses, so bench ``cal`` stops before the sweep. The reworked replica on
       ``edgesel``'s pulses keeps the matched d path and is two-sided about its start in
       its block deck (reach 53.5 to 69.1 ps above and 71.3 to 106.9 ps below at tt, ss,
       ff), short of G2's reach above (pending ``replica-reach``); not yet in the top or
       in bench ``cal`` (pending ``top-wiring``).
   * - R2
     - A flop on ck rising measures only even half-periods; the output period is never
       trimmed.
     - high
     - Two flops, rising and falling, chosen by the parity of k.
     - Bench ``cal``, row ``cal_flips``.
     - Open, as R1. The design now takes both polarities in ``edgesel``, whose two flops
       pass edge k and k+1 of either polarity to one single-flop ``bbpd``; the top still
       holds the two-flop ``bbpd_win`` (block deck ``bbpd_win_tb``).
   * - R3
     - Band search at mid control voltage wraps, strands lock points and mis-pairs the
       PFD.
     - high
     - Single-edge sign(D - T) search at the fast quarter point, late check at the slow
       quarter point, 50 % band overlap, PFD enabled on an empty line, timeouts and rail
       tests step the band.
     - Bench ``model`` rows ``false_lock_model`` and ``false_lock_sweep`` at every
       corner; ``make r3-sweep`` (every band, both rails, 0.70-1.20 GHz in 10 MHz steps).
     - Met at tt, ss, ff (model on measured blocks): no false lock over 32 starts a corner,
       and none over 1,632 starts a corner in the sweep (``doc/r3-sweep.md``). The logic's
       own cases pass in bench ``logic`` (CI run of commit e1a1ff0, RTL around the model): a
       reference of 856.3 ps, just past band 5's reach, locks in band 4; a reference stopped
       for 1 us is seen as a loss of lock and relocks; starts from a harmonic and from both
       rails lock after one more search. The sweep was rerun with each start's first
       attempt in its own band from its rail (G10). The RTL's lock test sees only
       ``slip`` and the detector code, so bench ``logic``'s cases ``past_reach`` (band 6
       forced, lock at D/T 1.011) and ``slow_rail_lock`` (band 2 forced at 0.7 GHz, lock
       at the slow rail, D/T 0.939, PFD error -87.5 ps) fail and stand as listed misses
       under the pending key ``logic-lock-at-rail`` (``signoff sim`` on the working tree
       of commit 6fa34fe, ``doc/notes/logic-lock-at-rail.md``).
   * - R4
     - A 6-bit PI lacks both resolution and range.
     - high
     - 8-bit PI, three thermometer MSBs, span about T/16 tracking T.
     - Bench ``pi`` rows ``pi_span``, ``pi_step``, ``pi_monotonic``, ``pi_codes`` at
       every corner, 0.7 and 1.2 GHz.
     - Partly (CI run of commit 61ff33f): no wrong-way step and 256 codes at tt, ss, ff
       (met); span 6.80, 6.29 and 6.94 % of T at tt, ss, ff (least of 0.7 and 1.2 GHz)
       against the 6.6 % that the line's mismatch run asks; largest step 0.519, 0.534
       and 0.554 ps, a thermometer carry (``doc/attempts/pi-step.md``,
       ``doc/attempts/pi-span.md``). Pending ``pi_span`` and ``pi_step``.
   * - R5
     - Integer sign-sign steps and the freeze leave a limit cycle above 1 ps.
     - high
     - Fractional accumulator bits, gear, frozen code as the rounded mean of the last
       rotations, the second-difference comb.
     - ``tests/test_model_lms.py``: worst period error over random freeze instants for ten
       seeds, with decision noise and latency; bench ``logic`` case ``lms_matches_model``:
       the RTL's frozen codes against the model's.
     - Met in the model (pytest). The RTL (three fractional bits, gear 2, 1, 1/2, 1/4 LSB,
       rounded mean of the last 16 rotations, latency 2 logic cycles) freezes exactly the
       model's codes and replica code (bench ``logic``, CI run of commit e1a1ff0, RTL). The
       comb as the plan writes it has unstable poles for every positive K; it matches the
       LMS with K = -mu and L = 7 (``doc/notes/model-comb-sign.md``).
   * - R6
     - Trim and spur benches with ideal signs would pass with R1 and R2 broken.
     - high
     - Measured BBPD thresholds and PI curves from the locked transistor loop.
     - Bench ``spur`` with a forced 5 ps charge-pump offset.
     - Not built yet (pending ``bench-spur``, ``bench-trim``).
   * - R7
     - Bandwidth moves with the lock point and with device capacitance on vctrl.
     - medium
     - Lock point inside the middle half, degenerated V-to-I, device C on vctrl under
       10 % of Cloop.
     - ``make r7``: bench loop with the bands that put vctrl at the two quarter points
       (``doc/r7.md``); bench ``loop`` row ``loop_bw`` at every corner.
     - Partly: ``doc/r7.md`` (runs E and F, schematic, Icp at 50/16 of the V-to-I
       current) gives 24.2 and 27.4 MHz at tt, 15.7 and 18.3 MHz at ss, and 27.1 and
       42.4 MHz at ff at the fast and slow quarter points. The ff slow quarter point is
       over 30 MHz (pending ``r7-quarter-bw``).
   * - R8
     - A linear model cannot judge false lock.
     - high
     - Edge-level start-up model with the PFD's start control and the sequencer.
     - ``tests/test_model_edges.py``: with the start control removed a start ends in a
       false lock; with it, none.
     - Met (pytest, model).
   * - R9
     - The mismatch run and the whole-loop decks overrun CI.
     - medium
     - One code-ramp transient a seed, the LMS in the model, a CPU budget a bench.
     - Every bench prints ``cpu_s``; ``.ci/run`` prints its CPU total.
     - Partly: every bench prints ``cpu_s`` and ``.ci/run`` took 119.5 CPU-minutes
       (CI run of commit 61ff33f); bench ``loop`` took 1,179, 1,600 and 1,150 CPU-s at
       tt, ss, ff and bench ``pi`` 511 to 671 a corner, over their 12 and 3 CPU-minutes
       (pending ``loop-cpu``, ``pi-cpu``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 1
     - The logic at ref/4 cannot time the BBPD windows.
     - high
     - A tap-timed edge selector with a static k.
     - Bench ``cal`` (isi_ps, flips).
     - Open. ``spice/edgesel.sp`` is built: two kit flops on clk_out's rising and
       falling edges, windows timed by the taps, k static; its block deck
       (``python3 benches/blocks/run.py edgesel C``, schematic) holds the delay spread
       within a parity under 0.01 ps and follows a +-4 ps move of edge k+1 within
       0.08 ps at tt and ff, but within 0.50 ps at ss, 1.2 GHz, and its pulse width
       changes with k by up to 2.3 ps (pending ``window-select``). Not yet in the top
       (pending ``top-wiring``); bench ``cal`` not run on it.
   * - 2
     - The gated single-edge search stops its own clock.
     - high
     - ``refbuf`` gives a free-running ``ref`` and a gated ``rline``; a one-shot releases
       one edge.
     - Block deck ``refbuf_tb`` (tt, ss, ff).
     - Fixed in the block: ``ref`` runs while ``gate`` holds the line, and
       ``spice/oneshot.sp`` releases exactly one edge a probe and latches ``early`` on a
       sampling clock delayed as t0 is; its block deck (``python3 benches/blocks/run.py
       oneshot C``, schematic) reads every case right at tt, ss and ff (D/T 0.9 to 2.3 at
       0.7 and 1.2 GHz, a second probe, arm held long, run high) and flips at D - T =
       +1.0, +1.7 and +1.2 ps at 1.2 GHz. Not yet in the top (pending ``top-wiring``);
       the model has it (``model/edges.py``).
   * - 3
     - Enabling the PFD on an empty line pairs the wrong edges.
     - high
     - A ref-clocked start flop masks the first edge.
     - Bench ``pfd`` rows ``pfd_first_masked``, ``pfd_start_pairing``; fault
       ``pfd_start_unmasked``.
     - Met at tt, ss, ff (CI run of commit 61ff33f): ``first_up_ps`` 0 ps, net -253, -221 and -278 ps a
       cycle; the fault ``pfd_start_unmasked`` is caught.
   * - 4
     - Range and overlap rows counted the whole control window.
     - medium
     - Band rows over the quarter-point span.
     - Bench ``bands`` at every corner and both temperature ends.
     - Met at tt, ss, ff, -40 and 125 C (signoff sim bands, schematic): least overlap
       56.4 %, fout_low 2.32 GHz worst, fout_high 5.95 GHz worst.
   * - 5
     - Lock detection from up/dn samples cannot see an early line.
     - medium
     - A latched ``slip`` flag in the PFD.
     - Bench ``pfd`` rows ``pfd_slip_early``, ``pfd_slip_late``, ``pfd_slip_quiet``; bench
       ``logic`` case ``reference_step``.
     - Met at tt, ss, ff (CI run of commit e1a1ff0). The logic reads ``slip``: a reference
       step from 1.0 to 0.7 GHz in lock is seen as a loss of lock 5 logic cycles after the
       step and relocks in band 10 (bench ``logic``, RTL).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - F1
     - No junction areas: the ss stage slows about 20 % once they are there.
     - high
     - One per-fin rule from the kit's design rules on every own device
       (``spice/README.md``); bands retuned.
     - ``tests/test_junctions.py``; bench ``bands`` at every corner.
     - Met: every device in ``spice/`` carries the rule; the stage now uses slvt
       switches and a smaller bank unit, and the band rows hold (case 4).
   * - F2
     - Charge-pump currents part across the window (+24 % to -52 % at tt).
     - high
     - Matched up and dn currents over the middle half.
     - Bench ``offset`` row ``cp_mismatch`` at every corner.
     - Met at tt, ss, ff (CI run of commit 61ff33f): 0.43, 1.57 and 0.27 %, with the replica-biased cp and
       overlapping switch drives.
   * - F3
     - The PFD's flops see different edge rates (t0 12 ps, t8 57 ps at ff).
     - high
     - t0 and t8 reach the flops through identical line-like paths.
     - Bench ``offset`` (t8 from a dl_stage) rows ``static_offset_low`` and
       ``static_offset_high``.
     - Met at tt, ss, ff (CI run of commit 61ff33f): +0.68, -0.60 and +0.79 ps. Both inputs pass identical
       squarers with a low-threshold first inverter, not a dl_stage copy each: a dl_stage
       delays a refbuf edge 14 ps less than a line edge (``doc/notes/timing-pfd-input-edges.md``).
   * - F4
     - The lock run's start margin depends on where the band falls (81 ps at ss).
     - medium
     - The next faster band when the fast rail gives less than 100 ps.
     - Bench ``loop`` row ``lock_start`` at every corner.
     - Met at tt, ss, ff (CI run of commit 61ff33f): 187.9, 131.9 and 157.1 ps early.
   * - F5
     - Bandwidth fitted to the start-up, not at lock.
     - medium
     - A reference period step at lock, fitted to -dT (1 - beta)^n.
     - ``tests/test_loop_bench.py`` and ``tests/test_model_dll.py`` (18.5 MHz within
       1 % from a synthetic response); bench ``loop`` row ``loop_bw``.
     - Met (CI run of commit 61ff33f): ``loop_bw`` 24.2, 15.7 and 27.2 MHz at tt, ss, ff
       after Icp was trimmed 9 % (attempt 3 of ``doc/attempts/loop-bw-ff.md``);
       ``model_agreement`` 12.9, 15.6 and 8.5 %; tests met.
   * - F6
     - The lock run had a fixed length and no settling test.
     - medium
     - Run until the mean of the last five cycles is within 0.5 ps of the five before,
       bounded by a cycle count.
     - Bench ``loop`` prints ``settle_ps`` and ``settled_cycle``.
     - Met: the bench runs until the test passes and fails when the bound is reached.
   * - F7
     - The PI's span tracks the line current, not T.
     - medium
     - Band ports on the PI, the band's load on its delay stage.
     - Bench ``pi`` row ``pi_span`` at every corner, 0.7 and 1.2 GHz.
     - Fixed in form (CI run of commit 61ff33f): the PI's Delta stage carries the line's
       band bank, so the span stays 6.29 to 6.94 % of T at every corner and both
       reference ends; the row asks 6.6 % and ss misses it (pending ``pi_span``).
   * - F8
     - The false-lock code depends on the reference duty and the line's skew.
     - medium
     - Levels from rising tap edges only.
     - Bench ``falselock`` at 45 % and 55 % duty.
     - Met: ``signoff sim ... falselock --corner C`` on commit 634f534 at tt, ss and ff
       reads 0100 in every true lock at 45 % and at 55 % reference duty (schematic).
   * - F9
     - No calibration decision can be made.
     - high
     - ``edgesel``, tap-timed, fixed pulse width and gap.
     - Bench ``cal`` at every corner (``isi_ps``).
     - Open: ``edgesel`` is built, its width still changes with k by up to 2.3 ps in its
       block deck, and bench ``cal`` has not run on it (pending ``window-select``,
       ``top-wiring``).
   * - F10
     - The lock run aborts at ff.
     - high
     - Cause shown in the device model (``doc/notes/device-limiting.md``): the kit's
       BSIM-CMG reads its voltages with no ``$limit``, Newton iterates run away to
       non-finite values, and ngspice retries each shorter step from that iterate.
       ``devices/`` patches limiting into the kit's source (``make limited-model``).
     - ``tests/test_device_limiting.py`` (the limited build gives the kit's currents);
       hand runs of the tt and ff lock decks at 8 and 10 ps with both models; bench
       ``loop`` at ff.
     - The limited build runs the tt and ff decks through at 8 and 10 ps where the kit's
       model aborts. Bench ``loop`` keeps the kit's model at a 5 ps largest step, which
       the edges need (0.42 ps from a 2.5 ps run; 2.67 ps at 10 ps), and runs through at
       every corner there.
   * - F11
     - CI outgrows its machine.
     - medium
     - A CPU budget a bench, 150 CPU-minutes for the whole run, printed.
     - ``.ci/run`` prints its CPU total; every bench prints ``cpu_s``.
     - Printed: 119.5 CPU-minutes (CI run of commit 61ff33f), with benches ``loop`` and
       ``pi`` over their shares (pending ``loop-cpu``, ``pi-cpu``).
   * - F12
     - The PFD bench can miss a stuck pulse and is not loaded by the cp.
     - medium
     - Time above vdd/2 over the whole window, fail when high at its start; cp as load.
     - Bench ``pfd`` row ``pfd_first_masked``.
     - Met at tt, ss, ff (CI run of commit 61ff33f); the cp is the PFD's load.
   * - F13
     - Measurement code untested and partly hard-coded.
     - medium
     - Figure arithmetic in functions with tests; measured values printed; no VDD
       default, no literal kit path; source resistors scale with res_scale.
     - ``tests/`` (known answers, both orders, garbled input) for bands, pi, offset,
       pfd, loop, model, jitter.
     - Met for the benches of this change; the late check at the slow quarter point is
       enforced in bench ``loop``.
   * - F14
     - Project text spoke of people and roles outside the project; the review table was out of place.
     - low
     - Reworded; this table in ``doc/``; one run a figure.
     - Read of every file in ``doc/``, ``spice/`` and ``benches/``.
     - Met.

Second round on the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - P1
     - A reference phase step cannot measure a DLL's bandwidth.
     - high
     - A reference period step.
     - Bench ``loop`` (``bw_mhz``, ``model_err_pct``).
     - Met: bench ``loop`` steps the period by 20 ps.
   * - P2
     - A level from rising edges can change on its sampling edge.
     - medium
     - Every edge of a sampled level at least T/8 from the sampling instant.
     - Bench ``falselock`` at +-5 ps lock error.
     - Met: the sampling law keeps every edge of a level at least 0.117 T from the
       sampling instant at +-5 ps (``model/edges.py``); ``signoff sim ... falselock
       --corner C`` on commit 634f534 reads 0100, both samples alike, with D - T from
       -6.5 to -8.4 ps and +5.0 to +6.6 ps at 0.7 and 1.2 GHz, tt, ss and ff (schematic).
   * - P3
     - 5 % cp matching with 50 ps overlap breaks the 2 ps offset budget.
     - medium
     - cp within 3 %, overlap at most 40 ps, identical line-like PFD inputs.
     - Bench ``offset`` rows ``cp_mismatch``, ``pfd_overlap``, ``static_offset_*``.
     - Met at tt, ss, ff (CI run of commit 61ff33f): mismatch at most 1.57 %, overlap at most 36.0 ps,
       static offset within +-0.79 ps.
   * - P4
     - The CI table summed to 188 CPU-minutes.
     - low
     - A CPU budget a bench.
     - ``.ci/run`` prints its CPU total.
     - Printed at the end of every ``.ci/run``; benches ``loop`` and ``pi`` are over
       their shares (R9).
   * - P5
     - The trim range was counted one-sided.
     - medium
     - Half the span covers 4 sigma plus the lock-error ramp; Delta sized from a
       mismatch run of the line.
     - ``doc/line-mismatch.md``; bench ``trim`` (``code_excursion``).
     - Partly: a ten-seed mismatch run of the line sized Delta
       (``doc/line-mismatch.md``, ``benches/line_mismatch.py``); bench ``trim`` is not
       built yet (pending ``bench-trim``).

Review of the corners, the model and the logic
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - G1
     - The plan's BBPD polarity was the opposite of the LMS's ``long`` input: a tap code
       runs to a rail.
     - high
     - One polarity: q = 1 when S_k is longer than T_rep.
     - Bench ``cal`` row ``cal_flips``; the logic bench's detector model.
     - Open until bench ``cal`` runs it. ``spice/bbpd.sp`` is now the plan's single flop
       with that polarity (q = 1 when d has not risen at ck's rise), and its block deck
       (``python3 benches/blocks/run.py bbpd C``, schematic) puts the flip at d - ck =
       +12.6 / +16.6 / +8.6 ps at tt / ss / ff, common to every k; the logic bench's
       detector model reads q = 1 as long (``tb/closed_loop.py``). It is not yet wired into
       the top (pending ``window-select``, ``cal_*``).
   * - G2
     - The replica's trim cannot cover the replica's own mismatch, and a railed r raises
       no flag.
     - high
     - r with a coarse step covers 4 sigma_rep plus the offset; r at a rail raises
       ``trim_range``.
     - Bench ``cal`` (``rep50_pct``), bench ``trim`` with replica mismatch, a logic case.
     - Open in the circuit, built in the logic. ``rtl/lms.sv`` carries r into a coarse
       step rc (0 to 3, 2 at the start, 128 codes of r a step; ``model/lms.py`` the
       same) and raises ``trim_range`` when r sits at a rail with rc at the same end for
       16 rotations. Bench ``logic`` (``signoff sim ... logic`` on this tree, RTL around
       the model): ``replica_beyond_range`` (replica 110 ps long at 1 GHz, past the
       93.75 ps that r and rc reach below their start) raises it with r and rc at 0;
       ``replica_inside_range`` (85 ps) does not, and trims to 0.288 ps with rc at 0. The
       reworked replica on ea and eb (``spice/replica.sp``, a switched-load coarse step;
       block deck ``python3 benches/blocks/run.py replica C``, schematic) reaches 53.5 to
       69.1 ps above its start and 71.3 to 106.9 ps below it at 1 GHz, while its ten-seed
       mismatch run at tt gives sigma_rep 22.7 ps and T_rep 23.2 ps short on average
       (``doc/replica-mismatch.md``): the 114 ps it must reach above the start is out of
       range, so G2 is not met (pending ``replica-reach``: a third rc bit proposed). Not
       yet in the top; bench ``cal`` not run on it (pending ``cal_*``, ``top-wiring``).
   * - G3
     - No fixed delay in ``fl_detect`` keeps the T/8 margin at every corner.
     - high
     - Line-like delays in the detector, thresholds as fractions of T.
     - Bench ``falselock`` at 0.7 and 1.2 GHz, every corner; block deck
       ``benches/blocks/fl_detect_tb.sp``.
     - Met. The detector follows a sampling law whose delays are all line stages (levels
       set and reset by rising tap edges, sampled two stages after ref; true lock 0100
       for D/T 0.89 to 1.14, every edge of a level at least 0.117 T from the sampling
       instant at +-5 ps). ``signoff sim ... falselock --corner C`` on commit 634f534
       (schematic): 0 of 9 (tt), 8 (ss) and 8 (ff) false states missed, 0 of 4 true locks
       flagged at each; every code is the law's but one at ff, where the line loses a
       harmonic case's pulses before t8 and the code 0011 still reads line long. The ss
       miss of the first detector (e2 51 ps late, the sample 25-36 ps early) was mended
       in attempt 3 (``doc/attempts/false-lock-flags.md``,
       ``doc/notes/fl-extension-late.md``). The bench takes 1,011 to 1,222 CPU-s a
       corner against 120 (pending ``falselock-cpu``, ``doc/attempts/falselock-cpu.md``).
   * - G4
     - The CPU budget had no room for the benches still to come.
     - medium
     - Benches that need lock start in lock; a budget of 190 CPU-minutes set on
       measured costs.
     - ``.ci/run`` prints its CPU total against 190; bench ``loop``'s CPU in
       ``doc/attempts/loop-cpu.md``.
     - Open per bench, met in sum so far: the clean-clone CI run of commit 2f46e91
       printed 159.3 CPU-minutes against 190 (36 minutes on this machine's 8 cores, one
       other falselock run beside it for its first 15 minutes),
       with benches trim, spur, power, cal on the new path and flow still to come (the
       run of commit 9683105 printed 258.3 on a machine shared with other work). In that
       run bench ``loop`` took 1,275 / 1,541 / 1,657 CPU-s at tt / ss / ff against
       1,080 (pending ``loop-cpu``), bench ``pi`` 519 to 539 a corner against 480
       (pending ``pi-cpu``) and bench ``falselock`` 658 to 777 against 120 (pending
       ``falselock-cpu``).
   * - G5
     - PI0 took refbuf's sharp t0: the edges left the PIs unequal before any mismatch,
       11.3 ps of period error at mid codes (tt).
     - high
     - PI0 takes t8; t1..t7 carry the pfd's fb load (``tap_load``) and t0 a PI input
       (``pi_load``); t0 comes through a line stage so stage 1 sees a line edge
       (``doc/notes/loop-first-stage-edge.md``), and the pfd's dn drive was retimed for
       two line-like inputs (``doc/notes/timing-pfd-line-t0.md``). Then fl_detect's tap
       input became one PI-input inverter, with its copy on t0 and the odd taps, and PI0
       moved to t0 with a PI input's copy on t8.
     - Bench ``loop`` row ``period_err_mid`` (own, at most 2 ps), with the eight edge
       errors and the duty.
     - Met at tt: 1.612 ps (``signoff sim ... loop --corner tt`` on the working tree after
       commit fca2670 with PI0 on t0, committed as dd9f57c), after fl_detect's tap load
       became one PI-input inverter on every tap and PI0 took t0, a line edge of the same
       launch as p1..p7 (from t8 it carried the loop's static offset into p0); 2.69 / 1.66
       ps at tt / ss in the clean-clone CI run of commit 9683105 before; 1.421 ps at ss
       (``signoff sim ... loop --corner ss`` after commit dd9f57c). Five attempts in
       ``doc/attempts/period-err-mid.md``; ff not yet run to its end on this tree.
   * - G6
     - The PI's top thermometer carry stepped the wrong way at ss, -40 C (three series
       NMOS to B).
     - high
     - Every thermometer unit through one switch, from a static decode in the PI.
     - ``benches/blocks/pi_carry_tb.sp`` (DC carries, ss, -40 C); bench ``pi`` rows
       ``pi_step`` and ``pi_monotonic`` at both temperature ends.
     - Met for the carries: every thermometer carry is 1.01 to 1.03 LSB at ss, -40 C
       (``pi_carry_tb``, against -9.89 LSB before); ``pi_monotonic`` met at both ends of
       every corner. ``pi_step`` misses by 0.002 to 0.007 ps at tt and ff, -40 C, and
       ``pi_span`` at every 125 C end (pending, ``doc/attempts/pi-step.md``,
       ``pi-span.md``).
   * - G7
     - Half of the logic's recovery paths could be removed with the logic bench passing.
     - high
     - Override starts in middle bands, bounded rail cases, timeout, late-check,
       ``lost``, slip and code apart, loss of lock during calibration; the code read as
       a whole.
     - Bench ``logic`` cases; ``make slips`` (``doc/logic-slips.md``).
     - Met for the cases: ``signoff sim signoff/tomtapline.toml logic`` on the working
       tree of commit 6fa34fe (RTL around the model, tt block figures) ran 24 cases with
       no failure beside the two listed misses of R3. ``make slips`` on the same tree
       planted 31 slips in copies of ``rtl/`` (the six above and 25 more): 30 were caught;
       a rail after 4 slip reads instead of 16 was not, because no start in the model
       slips for more than about two reads. The code counts only when two samples agree
       (``rtl/fl_decode.sv``), and codes, band and presets leave from flops. On commit
       e9225b2 (the replica's coarse step in) the bench ran 25 cases with the same two
       listed misses, and ``make slips`` planted 32 slips and caught 31, slip 15 again
       the miss.
   * - G8
     - The model's beta was 15 to 32 % low at every corner; ``model_err_pct`` cannot see
       it.
     - medium
     - The charge per cycle against phase error measured from the pfd into the cp
       (dQ/de, 1.3-1.4 times the DC current), and the line deck loaded as the whole deck
       (``doc/notes/model-beta.md``).
     - Bench ``loop`` row ``beta_ratio`` (own, 0.85 to 1.15).
     - Met: 1.05 (tt) and 1.03 (ss) in the clean-clone CI run of commit 9683105, 0.93
       (ff) in ``signoff sim`` on commit 5a24985 (``doc/notes/model-beta.md``);
       before the fix 0.78, 0.68, 0.85.
   * - G9
     - Bench ``cal`` stopped on its netlist (``pi`` without its band ports) and the
       pending list gave another reason.
     - medium
     - The instance fixed; the bench rerun; the reason restated from that run.
     - ``signoff sim signoff/tomtapline.toml cal --corner tt``.
     - Open, with its reason from that run: the bench runs its netlist and stops at its
       pulse check, because the replica swallows clk_out's 125 ps pulses (pending
       ``cal_*``).
   * - G10
     - The start-up sweep that signs R3 ran on an older design and did not start from
       every band code and rail.
     - medium
     - ``make r3-sweep`` rerun on the current blocks, naming its commit and CPU.
     - ``make r3-sweep`` (``doc/r3-sweep.md``).
     - Met: ``benches/model.py --sweep`` at tt, ss and ff on commit 737808b (blocks
       measured at each corner, model start-up): 1,632 starts a corner, each with its
       first attempt in its own band from its rail, all end at D = T with a declared lock;
       a third to three quarters of them fail that first attempt (harmonic or stuck code,
       or a rail) and recover. 264 to 327 CPU-s a corner.
   * - G11
     - ``make lock`` printed nothing for half an hour; tools and machine paths in the
       text.
     - low
     - Progress on the terminal, the run time and every tool in the README, no machine
       path.
     - ``make lock``; a read of every file for ``/tmp``, ``/opt`` and ``/root``.
     - Met: ``make lock`` follows the bench's progress lines; the README's tools table;
       no machine path is left in the tree.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - H3
     - A 20 ps step read the loop slow; at small signal ff gave 45.7 MHz.
     - high
     - 5 ps step, closed-loop -3 dB; Icp feeds 35/16, Cloop 550 fF.
     - Bench ``loop`` row ``loop_bw``; ``tests/test_loop_bench.py``.
     - Met: 18.9 / 14.1 / 25.8 MHz, ff 125 C 21.0 (``signoff sim``, 550 fF).
   * - Settled step
     - The step came with 1 ps of the start left; ss read 16.3 MHz, settled 11.7.
     - high
     - Settled error and start fitted; Cloop 550 fF.
     - ``tests/test_loop_bench.py``; bench ``loop`` at ss.
     - Met: 14.05 MHz at ss (650 fF: 11.71 MHz).
   * - Claims
     - Four results claimed more than the shipped IP holds.
     - medium
     - False lock and cold start credited to the model; period error withdrawn; no-edge
       code stated.
     - A read of the README, ``signoff/pending`` and ``spice/fl_detect.sp``.
     - Done.
