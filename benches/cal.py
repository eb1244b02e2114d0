#!/usr/bin/env python3
"""Bench `cal`: the calibration's bang-bang detector on transistors (Tomtapline
architecture, "Calibration" and "Verification"; design review, findings R1 and R2).

STATUS (first cut, 2026-12-20): the bench stops at its pulse check and exits 1. The
replica as planned takes clk_out (4 GHz, T/8-wide pulses) through starved stages and PIs
that can't pass pulses that short, so ck and d make no edges after start-up
(doc/notes/cal-replica-pulse-swallow.md). Stages (a) and (b) below are written for the
planned replica and bbpd but have not run yet: they run once the replica passes edges,
and will need their edge pairing revised with the fix that note proposes (one selected,
widened edge per reference cycle).

The line is held at one reference period T by a control-voltage source (the loop is not
closed here): a first, short transient of refbuf, bias and delay_line (taps loaded by one
PI-input inverter each) finds the vctrl that makes the line delay T, and the band whose
quarter-point span holds T. Then each deck holds the whole calibration path on
transistors at that vctrl: refbuf -> delay_line -> eight pi (codes d0..d7) -> combiner ->
clk_out -> replica (code r) -> bbpd. Codes move by PWL sources (code-ramp transients,
finding R9), never one run per code.

Pulse check: four reference cycles at mid codes (the first for power-up); ck and d must
make as many edges as clk_out in the last 1.5 cycles, else the bench fails (exit 1).
Each run of (a) and (b) also starts with two power-up cycles whose decisions are not used.

The bbpd's windows are bench sources held open, so it decides on every clk_out edge: each
reference cycle gives the eight decisions s_k = sign(S_k - T_rep), k = 0..7, read from
q_e after each rising ck edge (even k) and from q_o after each falling one (odd k). (The
logic's one-edge window is an open point of the design: see spice/bbpd_win.sp.) For each
decision the script also measures, from the same waveforms, the margin m = d edge - ck
edge at the bbpd's pins, which places the transistor decisions between codes.

(a) R1, replica code sweep, all tap codes at mid (128), r = 0, 64, 128, 192, 255, two
    cycles each (the first for the PI's code DAC to settle): the 50 % point of each k in
    r, and of the even and odd flops (the median of their four k). Prints
    rep50_even_code, rep50_odd_code and rep50_pct, the worse of the two as % of 0..255
    (R1 wants it inside 12.5..87.5).
(b) R2, per-k flips: a second run sets r at each parity's 50 % point and steps d_(k+1),
    the PI code of the edge that ends S_k, to mid+4 and mid-4 (all odd or all even taps
    at once: S_k with k even depends on d_k+1 odd and d_k even only). A k counts in
    flips_right when mid+4 reads long (q = 1) and mid-4 reads short (q = 0).

Prints: rep50_pct, rep50_even_code, rep50_odd_code, flips_right, flips_checked,
sim_time_ns, steps; other lines start with '# '. Exits non-zero when a simulation fails,
an edge or a decision is missing, or the pulse check fails.

Cost (schematic, tt, one core, `signoff sim ... cal --corner tt`, 2026-12-20): the
tuning run, 9 ns, 40-60 s; the chain deck (about 1,500 BSIM-CMG devices) about 33 s per
simulated ns at a 2 ps step. The chain decks start from zero (uic, 50 ps supply ramp):
with the current blocks no operating point converges (doc/notes/loop-operating-point.md).
The whole run to the pulse check's failure takes 3.2 minutes. (a) and (b) as written add
24 ns, about 13 minutes, over this bench's 5-minute share of the CI budget (open point).
The tuning run loads the taps with one PI-input inverter each, not the PIs: the chain
then showed a line delay of 991.8 ps for T = 1000 ps (open point: refine vctrl).

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (and SIGNOFF_CORNER, _VDD);
parent files spice/delay_line.sp and spice/replica_clk.sp are included from the project root
(the working directory at start). CAL_FREQS_GHZ (default "1.0") picks the reference
frequencies; the printed figures are the worst over them. Kit cells used by the decks:
INVx1_ASAP7_75t_R (loads standing for flop clock and logic inputs) and those of the
blocks (BUFx12f_ASAP7_75t_R in combiner).
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib import kit  # noqa: E402
HDR = os.environ.get("SIGNOFF_HEADER")
NET = os.environ.get("SIGNOFF_NETLIST")
OUT = os.environ.get("SIGNOFF_DIR")
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))
FREQS = [float(f) for f in os.environ.get("CAL_FREQS_GHZ", "1.0").split(",")]

MID = 128
STEP = 4           # d_(k+1) step of finding R2, LSB
TR = 15e-12        # source edges
RAMP = 50e-12      # power-up ramp of the chain decks (they start from zero, uic)
TMAX = 2e-12       # largest time step of the transients
VCQ = (0.275, 0.35, 0.425)   # vctrl points of the tuning run (quarter points and middle)
BAND0 = 4          # first band tried; the tuning run moves it if T is out of its span

SIM_NS = 0.0
STEPS = 0


def fail(msg):
    print(f"# simulated so far: {SIM_NS:.1f} ns, {STEPS} steps")
    print(f"# FAIL: {msg}")
    sys.exit(1)


def ngspice(name, deck, tstop, retry=True):
    """Run one deck in batch mode in $SIGNOFF_DIR; fail on any error in its log. A run
    that stops on "timestep too small" (seen now and then with these models at a latch's
    regeneration) is run once more with a 1 ps largest step."""
    global SIM_NS, STEPS
    with open(os.path.join(OUT, name + ".sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(OUT, ".spiceinit"), "w") as f:
            f.write(kit.spiceinit())
        env["SPICE_USERINIT_DIR"] = OUT
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=OUT, env=env,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(OUT, name + ".log"), "w") as f:
        f.write(log)
    m = re.search(r"(?m)^npts\s*=\s*([0-9.eE+]+)", log)
    if m:   # the steps of a failed run count too (they cost the time)
        STEPS += int(float(m.group(1)))
    if retry and re.search(r"(?i)timestep too small", log):
        print(f"# {name}: timestep too small after {time.time()-t0:.0f} s; again at 1 ps")
        deck2 = re.sub(r"(?m)^(\.tran \S+ \S+ 0 )\S+", r"\g<1>1e-12", deck)
        return ngspice(name, deck2, tstop, retry=False)
    bad = [l for l in log.splitlines()
           if re.search(r"(?i)\berror\b|failed|aborted|singular|too small", l)]
    if p.returncode != 0 or bad:
        fail(f"{name}: ngspice: " + "; ".join(bad[:5]))
    if not m:
        fail(f"{name}: no step count in the log")
    SIM_NS += tstop * 1e9
    print(f"# {name}: {tstop*1e9:.1f} ns simulated, {int(float(m.group(1)))} steps, "
          f"{time.time()-t0:.0f} s")
    return log


def load(name, cols):
    """wrdata file -> time vector and a dict of the named columns."""
    a = np.loadtxt(os.path.join(OUT, name))
    return a[:, 0], {c: a[:, 2 * i + 1] for i, c in enumerate(cols)}


def crossings(t, v, rise, lvl=None):
    """Interpolated times where v crosses lvl (vdd/2), rising or falling."""
    lvl = VDD / 2 if lvl is None else lvl
    if rise:
        i = np.where((v[:-1] < lvl) & (v[1:] >= lvl))[0]
    else:
        i = np.where((v[:-1] > lvl) & (v[1:] <= lvl))[0]
    return t[i] + (lvl - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def bits(code):
    return [(code >> b) & 1 for b in range(8)]


def pwl_bits(prefix, node, segs, T, t_first):
    """PWL sources for an 8-bit code bus; segs = [(cycles, code)], changes at cycle starts."""
    lines = []
    for b in range(8):
        pts, t, last = [], t_first, None
        for cyc, code in segs:
            v = VDD * ((code >> b) & 1)
            if last is None:
                pts += [(0.0, 0.0), (RAMP, v)] if v else [(0.0, 0.0)]
            elif v != last:
                pts += [(t, last), (t + TR, v)]
            last, t = v, t + cyc * T
        txt = " ".join(f"{a:.5e} {c:.4g}" for a, c in pts)
        lines.append(f"V{prefix}{b} {node}{b} 0 pwl({txt})")
    return "\n".join(lines)


def common(T, band):
    """Supply, reference through 200 ohm with 15 ps edges, refbuf and its loads."""
    b = bits(band)
    return f""".include {HDR}
.include {NET}
.include {ROOT}/spice/delay_line.sp
Vdd vdd 0 {{vdd}}
Vref refg 0 pulse(0 {{vdd}} 0.1n {TR} {TR} {T/2-TR:.5e} {T:.5e})
Rref refg ref_in 200
Vgate gate 0 0
Xrb ref_in gate ref t0 vdd 0 refbuf
* ref drives the false-lock detector's and the divider's flop clocks: two kit inputs
Xrl1 0 vdd ref nref1 INVx1_ASAP7_75t_R
Xrl2 0 vdd ref nref2 INVx1_ASAP7_75t_R
Vb0 b0 0 {VDD*b[0]}
Vb1 b1 0 {VDD*b[1]}
Vb2 b2 0 {VDD*b[2]}
Vb3 b3 0 {VDD*b[3]}
* bias: presets off, vctrl from the bench source (the loop is not closed in this bench)
Vsel0 vcs0 0 0
Vsel1 vcs1 0 0
Vven vcen 0 0
Xbias vctrl vcs0 vcs1 vcen b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
* charge-pump bias loads: one nmos and one pmos unit of the cp
Nicn icpnd icp_n 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
Nicp icppd icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n
Ricn icpnd vdd 20k
Ricp icppd 0 20k
Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line
* t8 drives the pfd's and the false-lock detector's flop clocks: two kit inputs
Xt8l1 0 vdd t8 nt81 INVx1_ASAP7_75t_R
Xt8l2 0 vdd t8 nt82 INVx1_ASAP7_75t_R
"""


def tune(T):
    """Line delay t0 -> t8 at three vctrl points; vctrl for D = T by a quadratic fit."""
    band = BAND0
    hold = 3
    for attempt in range(4):
        seg = hold * T
        pts, t = [], 0.0
        for v in VCQ:
            pts += [(t, v), (t + seg - 20e-12, v)]
            t += seg
        pwl = " ".join(f"{a:.5e} {c}" for a, c in pts)
        taps = "\n".join(f"Nlpn{k} lq{k} t{k} 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n\n"
                         f"Nlpp{k} lq{k} t{k} vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n" for k in range(8))
        tstop = len(VCQ) * seg
        deck = f"""cal tuning: line delay against vctrl, band {band}
{common(T, band)}
Vvc vctrl 0 pwl({pwl})
* each tap t0..t7 drives a PI input: one inverter nfin=2/2 l=21n (spice/pi.sp)
{taps}
.options method=trap rshunt=1e9 gminsteps=-1
.tran 1p {tstop:.5e} 0 {TMAX}
.control
run
wrdata tune.txt v(t0) v(t8)
let npts = length(time)
print npts
.endc
.end
"""
        ngspice(f"tune_{int(round(1/T/1e6))}_{band}", deck, tstop)
        t, V = load("tune.txt", ["t0", "t8"])
        r0 = crossings(t, V["t0"], True)
        r8 = crossings(t, V["t8"], True)
        D = []
        for i in range(len(VCQ)):
            # the last rising t8 edge of step i, paired with the t0 edge about D earlier;
            # no t8 edge in the step's last cycle means the line swallows pulses there
            # (far too slow): D = inf
            lo, hi = (i + 1) * seg - T, (i + 1) * seg
            e8 = r8[(r8 > lo) & (r8 <= hi)]
            e0 = r0[r0 < hi]
            if len(e8) == 0 or len(e0) == 0:
                D.append(np.inf)
                continue
            cand = e8[-1] - e0
            cand = cand[cand > 0.3 * T]
            D.append(cand[np.argmin(np.abs(cand - T))] if len(cand) else np.inf)
        D = np.array(D)
        print(f"# tuning band {band}: D(vctrl {VCQ}) = "
              + ", ".join(f"{x*1e12:.1f}" for x in D) + " ps")
        if not np.all(np.isfinite(D)) or T < D[-1]:   # slower than T even at the fast quarter point
            nb = max(0, band - (4 if not np.all(np.isfinite(D)) else
                                max(1, int(round((D[-1] / T - 1) * 12)))))
            if nb == band:
                break
            band = nb
            continue
        if T > D[0]:          # faster than T even at the slow quarter point: slower band
            nb = min(15, band + max(1, int(round((T / D[0] - 1) * 12))))
            if nb == band:
                break
            band = nb
            continue
        c = np.polyfit(VCQ, D, 2)
        r = np.roots([c[0], c[1], c[2] - T])
        r = [x.real for x in r if abs(x.imag) < 1e-9 and VCQ[0] - 0.01 <= x.real <= VCQ[-1] + 0.01]
        if not r:
            fail("tuning: no vctrl root")
        return band, r[0]
    fail("tuning: no band holds T between the quarter points")


def power_up(deck):
    """Start a deck from zero (uic): supply and every static high level ramp up in
    RAMP. Decks holding flops and latches have no unique operating point (the loop
    bench's note doc/notes/loop-operating-point.md); the IP powers up this way too."""
    deck = re.sub(r"(?m)^(V\w+ \S+ 0) \{vdd\}$", rf"\1 pwl(0 0 {RAMP:.3e} {{vdd}})", deck)
    deck = re.sub(r"(?m)^(Vb\d b\d 0) ([0-9.]+)$",
                  lambda m: m.group(0) if float(m.group(2)) == 0
                  else f"{m.group(1)} pwl(0 0 {RAMP:.3e} {m.group(2)})", deck)
    return re.sub(r"(?m)^(\.tran .*)$", r"\1 uic", deck)


def chain_deck(T, band, vc, segs_r, segs_e, segs_o, name, tstop):
    """The whole calibration path with code buses from PWL sources, from power-up."""
    pis = "\n".join(
        f"Xpi{k} t{k if k else 8} vbn vbp b0 b1 b2 b3 "
        + " ".join(f"{'de' if k % 2 == 0 else 'do'}{b}" for b in range(8))
        + f" p{k} vdd 0 pi" for k in range(8))
    # tap codes change at the reference source's rising edges; the replica code 0.35 T
    # later, as it acts on the replica's PI about that long after the clk_out edge
    t_first = 0.1e-9
    return power_up(f"""cal chain: {name}
{common(T, band)}
.include {ROOT}/spice/replica_clk.sp
Vvc vctrl 0 {vc:.5f}
{pis}
Xcomb p0 p1 p2 p3 p4 p5 p6 p7 clk_out vdd 0 combiner
Vcal cal_en 0 {{vdd}}
Xrep clk_out cal_en vbn vbp b0 b1 b2 b3 r0 r1 r2 r3 r4 r5 r6 r7 ck d vdd 0 replica_clk
* bbpd: windows open on every edge (bench sources); en rises from reset at 0.2 ns
Vwe win_e 0 {{vdd}}
Vwo win_o 0 {{vdd}}
Ven bben 0 pwl(0 0 0.2n 0 0.215n {{vdd}})
Xbb d ck win_e win_o bben q_e q_o vdd 0 bbpd_win
* q_e, q_o drive the logic's inputs: one kit input each
Xql1 0 vdd q_e nq1 INVx1_ASAP7_75t_R
Xql2 0 vdd q_o nq2 INVx1_ASAP7_75t_R
{pwl_bits('r', 'r', segs_r, T, t_first + 0.35 * T)}
{pwl_bits('de', 'de', segs_e, T, t_first)}
{pwl_bits('do', 'do', segs_o, T, t_first)}
.options method=trap rshunt=1e9 gminsteps=-1
.tran 1p {tstop:.5e} 0 {TMAX}
.control
run
wrdata {name}.txt v(t0) v(t8) v(clk_out) v(ck) v(d) v(q_e) v(q_o) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
let npts = length(time)
print npts
.endc
.end
""")


COLS = ["t0", "t8", "clk_out", "ck", "d", "q_e", "q_o"] + [f"p{k}" for k in range(8)]


def decisions(name, T):
    """Every bbpd decision of a chain run: (t_ck, k, q, m), m = d edge - ck edge."""
    t, V = load(name + ".txt", COLS)
    cr, cf = crossings(t, V["clk_out"], True), crossings(t, V["clk_out"], False)
    kr, kf = crossings(t, V["ck"], True), crossings(t, V["ck"], False)
    dr, df = crossings(t, V["d"], True), crossings(t, V["d"], False)
    if min(len(cr), len(kr), len(dr)) < 8:
        fail(f"{name}: too few clk_out / ck / d edges")
    prise = [crossings(t, V[f"p{k}"], True) for k in range(8)]
    # path delays from the first edges (the chain starts empty: first ck edge <- first
    # clk_out edge); later edges map to the clk_out edge nearest that delay before them
    Dc, Dd = kr[0] - cr[0], dr[0] - cr[0]
    Tc = T / 4  # clk_out period
    out = []
    for rise in (True, False):
        kk = kr if rise else kf
        src = cr if rise else cf          # the clk_out edge that starts S_k
        dd = df if rise else dr           # d's edge of the clk_out edge that ends S_k
        qv = V["q_e"] if rise else V["q_o"]
        for i, tc in enumerate(kk):
            e = src[np.argmin(np.abs(src - (tc - Dc)))]
            if abs(tc - Dc - e) > Tc / 3:
                continue
            # k: the latest p rising edge before the clk_out edge
            last = [(pk[pk < e][-1] if np.any(pk < e) else -1) for pk in prise]
            k = int(np.argmax(last))
            if (k % 2 == 0) != rise:
                fail(f"{name}: edge parity mismatch at {tc*1e9:.3f} ns")
            nd = dd[np.argmin(np.abs(dd - tc))]
            if abs(nd - tc) > Tc / 3:
                continue
            # q settles well within the next half clk_out period: read it just before the
            # next edge of the same polarity
            tq = tc + Tc - 5e-12
            if tq > t[-1]:
                continue
            q = float(np.interp(tq, t, qv)) > VDD / 2
            out.append((tc, k, int(q), nd - tc, e))
    out.sort()
    return np.array(out), (t, V)


def segments_valid(dec, t_first, T, seg_cycles, nseg):
    """Decisions whose clk_out edge lies in the last cycle of its code segment (the first
    cycle after a change is left for the PI's code DAC to settle); returns segment index
    per decision or -1."""
    out = []
    for tc, k, q, m, e in dec:
        # tap codes act on the PIs shortly before the clk_out edge, the replica code (whose
        # changes come 0.35 T later) shortly after it: the edge in the segment's last cycle
        rel = (e - t_first) / T
        j = int(rel // seg_cycles)
        pos = rel - j * seg_cycles
        ok = 0 <= j < nseg and pos >= seg_cycles - 1
        out.append(j if ok else -1)
    return np.array(out)


def threshold(codes, q, m, off):
    """50 % point in r of one k: between the last code reading long (q = 1) and the first
    reading short, placed where the measured margin m crosses the flop's offset `off`
    (linear in between). None if the decisions change more than once; -1 / 256 if they
    never change (below / above the range)."""
    codes, q, m = np.asarray(codes), np.asarray(q), np.asarray(m)
    o = np.argsort(codes, kind="stable")
    codes, q, m = codes[o], q[o], m[o]
    if np.all(q == 0):
        return -1.0
    if np.all(q == 1):
        return 256.0
    if np.count_nonzero(np.diff(q)) != 1 or q[0] != 1:
        return None
    i = int(np.where(np.diff(q) != 0)[0][0])
    if m[i] == m[i + 1]:
        return float(0.5 * (codes[i] + codes[i + 1]))
    f = min(1.0, max(0.0, (m[i] - off) / (m[i] - m[i + 1])))
    return float(codes[i] + (codes[i + 1] - codes[i]) * f)


def offset(q, m):
    """A flop's decision point in m: midway between the largest m read short and the
    smallest read long; fails if the two overlap (a decision against its margin)."""
    q, m = np.asarray(q), np.asarray(m)
    lo, hi = m[q == 0], m[q == 1]
    if len(lo) == 0 or len(hi) == 0:
        return 0.0
    if lo.max() > hi.min():
        fail(f"decisions against their margins: short up to m = {lo.max()*1e12:.1f} ps, "
             f"long from {hi.min()*1e12:.1f} ps")
    return 0.5 * (lo.max() + hi.min())


def run_freq(f_ghz):
    T = 1e-9 / f_ghz
    band, vc = tune(T)
    print(f"# {f_ghz:.2f} GHz: band {band}, vctrl {vc:.4f} V")
    t_first = 0.1e-9
    # --- pulse check: does the replica pass clk_out's edges at all? (4 cycles) ------
    name = f"chk_{int(round(f_ghz*1000))}"
    ngspice(name, chain_deck(T, band, vc, [(4, MID)], [(4, MID)], [(4, MID)], name, 4 * T),
            4 * T)
    t, V = load(name + ".txt", COLS)
    late = t > 2.5 * T
    n_clk = len(crossings(t[late], V["clk_out"][late], True))
    n_ck = len(crossings(t[late], V["ck"][late], True))
    n_d = len(crossings(t[late], V["d"][late], False))
    line = crossings(t, V["t8"], True)[-1] - crossings(t, V["t0"], True)
    line = line[line > 0.3 * T]
    print(f"# line delay t0 -> t8 {min(line, key=lambda x: abs(x-T))*1e12:.1f} ps (T {T*1e12:.1f} ps)")
    print(f"# edges in the last {1.5*T*1e9:.2f} ns: clk_out {n_clk} rising, ck {n_ck} rising, "
          f"d {n_d} falling")
    if n_ck < n_clk or n_d < n_clk:
        fail(f"the replica swallows clk_out's pulses ({n_ck} ck and {n_d} d edges for {n_clk} "
             "clk_out edges): its starved stages and PIs can't pass T/8-wide pulses "
             "(doc/notes/cal-replica-pulse-swallow.md)")
    # --- (a) R1: replica code sweep, tap codes at mid ----------------------------------
    ra = [0, 64, 128, 192, 255]
    segs = [(2, MID)] + [(2, c) for c in ra]          # two power-up cycles first
    name = f"sweep_{int(round(f_ghz*1000))}"
    ncyc = 2 * len(segs)
    ngspice(name, chain_deck(T, band, vc, segs, [(ncyc, MID)], [(ncyc, MID)], name, (ncyc + 1) * T),
            (ncyc + 1) * T)
    dec, _ = decisions(name, T)
    seg = segments_valid(dec, t_first, T, 2, len(segs))
    thr = {}
    off = {}
    for par in (0, 1):
        sel = (seg >= 1) & (dec[:, 1] % 2 == par)
        off[par] = offset(dec[sel, 2], dec[sel, 3])
        print(f"# {'even' if par == 0 else 'odd'} flop: decides at m = {off[par]*1e12:.1f} ps")
    for k in range(8):
        sel = (seg >= 1) & (dec[:, 1] == k)
        if not np.any(sel):
            fail(f"{name}: no decision for k = {k}")
        codes = [ra[j - 1] for j in seg[sel]]
        thr[k] = threshold(codes, dec[sel, 2], dec[sel, 3], off[k % 2])
        if thr[k] is None:
            fail(f"{name}: k = {k} decisions not monotonic in r")
        print(f"# k {k}: r50 = {thr[k]:.1f}   (q over r {list(zip(codes, dec[sel, 2].astype(int)))})")
    ev = float(np.median([thr[k] for k in (0, 2, 4, 6)]))
    od = float(np.median([thr[k] for k in (1, 3, 5, 7)]))
    # --- (b) R2: per-k flips at each parity's 50 % point --------------------------------
    re_, ro = int(round(min(255, max(0, ev)))), int(round(min(255, max(0, od))))
    # 2-cycle segments: 0 power-up, 1 d_odd +4, 2 d_odd -4, 3 d_even +4, 4 d_even -4
    segs_r = [(6, re_), (4, ro)]
    segs_o = [(2, MID), (2, MID + STEP), (2, MID - STEP), (4, MID)]
    segs_e = [(6, MID), (2, MID + STEP), (2, MID - STEP)]
    name = f"flips_{int(round(f_ghz*1000))}"
    ngspice(name, chain_deck(T, band, vc, segs_r, segs_e, segs_o, name, 11 * T), 11 * T)
    dec, _ = decisions(name, T)
    seg = segments_valid(dec, t_first, T, 2, 5)
    right = 0
    for k in range(8):
        sp, sm = (1, 2) if k % 2 == 0 else (3, 4)
        qp = dec[(seg == sp) & (dec[:, 1] == k), 2]
        qm = dec[(seg == sm) & (dec[:, 1] == k), 2]
        if len(qp) == 0 or len(qm) == 0:
            fail(f"{name}: no decision for k = {k}")
        ok = qp[-1] == 1 and qm[-1] == 0
        right += int(ok)
        print(f"# k {k}: d_{(k+1)%8} +{STEP}: q = {int(qp[-1])}, -{STEP}: q = {int(qm[-1])}"
              f" -> {'flips right' if ok else 'no right flip'}")
    return ev, od, right


def main():
    sys.stdout.reconfigure(line_buffering=True)
    for v in (HDR, NET, OUT):
        if not v:
            fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    os.makedirs(OUT, exist_ok=True)
    worst = None
    rights = []
    evs, ods = [], []
    for f in FREQS:
        ev, od, right = run_freq(f)
        evs.append(ev)
        ods.append(od)
        rights.append(right)
        for c in (ev, od):
            pct = 100.0 * c / 255.0
            if worst is None or abs(pct - 50) > abs(worst - 50):
                worst = pct
    i = int(np.argmin(rights))
    print(f"rep50_pct = {worst:.1f}")
    print(f"rep50_even_code = {evs[i]:.1f}")
    print(f"rep50_odd_code = {ods[i]:.1f}")
    print(f"flips_right = {min(rights)}")
    print("flips_checked = 8")
    print(f"sim_time_ns = {SIM_NS:.1f}")
    print(f"steps = {STEPS}")


if __name__ == "__main__":
    main()
