#!/usr/bin/env python3
"""Loop bench

The period step has to follow a settled loop, yet an ngspice source is fixed when the run
starts. So ngspice runs in pipe mode: the bench stops the run in the reference's low phase
after every cycle, reads the line error and resumes; once the settling test passes, it
alters the reference source's points ahead of the stop, so the very next period is the
stepped one. No cycle waits on a count fixed in advance, and a cycle count bounds the run.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from lib import kit  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import crossings  # noqa: E402

KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
             "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
             "BUFx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R", "AND2x2_ASAP7_75t_R"]
BEHAVIOURAL = ["refbuf", "dl_stage", "bias", "pfd", "cp", "pi", "combiner"]
STUBBED = ["fl_detect", "refdiv", "bbpd_win", "replica_clk", "tap_load", "pi_load"]

# bias presets: vc_sel0, vc_sel1 and the ladder tap as a share of vdd
POINTS = {"fast_rail": (0, 0, 5 / 7), "fast_quarter": (1, 0, 8.5 / 14),
          "slow_quarter": (0, 1, 5.5 / 14), "slow_rail": (1, 1, 2 / 7)}
SOURCE = "{200*res_scale}"
EDGE = 15e-12
T_FIRST = 0.2e-9            # first reference edge
CYCLES_BEFORE = 1           # reference cycles with the line held empty
MORE_BEFORE = 3             # held cycles added when the line has not settled from power-up
START_MIN = 105e-12         # least start error asked of a probe: 100 ps and a margin
FIRST_CHECK = 12            # pairs before the first settling test
MAX_CYCLES = 150            # bound on the cycles to settle (ss settles after 92)
WINDOW = 5                  # settling test: mean of the last five against the five before
SETTLE_TOL = 0.5e-12
STEP = 5e-12                # reference period step: small signal, the pump's charge per ps
                            # of error rises as the error falls, so a 20 ps step read the
                            # loop 15-20 % slower than it is at lock
STEP_CYCLES = 40            # pairs recorded after the step: settled_fit reads the decay
                            # over them, and at ss (0.93 a cycle) 40 pairs take it to 5 %
TMAX = "5p"                 # line probes' largest time step: edges within 0.42 ps of a 2.5 ps run (10 ps: 2.67 ps); the kit's model loses Newton at 8-10 ps (doc/notes/device-limiting.md)
LOCK_TMAX = "2.5p"          # the lock run's: a 5 ps step response is read from its edges, and
                            # at 5 ps the ff lock run stopped on the time step in each of its
                            # three runs of 2026-12-21 (doc/notes/loop-ff-timestep.md)
TMAX_BEHAVIOURAL = "2p"     # the behavioural PFD's edge pulses are a few ps wide
PROBE_RETRY = "2p"          # a line probe's largest step after a time-step abort
LOCK_RETRY = "2p"           # the lock run's, after one


class BenchError(RuntimeError):
    pass


def die(msg):
    print(f"# loop: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(msg):
    print(f"# {msg}", flush=True)


# --- figure arithmetic -----------------------------------------------------------------

def read_data(path, ncol):
    """Columns of a wrdata file: time and ncol vectors."""
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise BenchError(f"no data in {path}")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"garbled data file {path}: {e}")
    if raw.shape[0] < 2 or raw.shape[1] != 2 * ncol or not np.all(np.isfinite(raw)):
        raise BenchError(f"data file {path}: {raw.shape} values, expected {2 * ncol} columns")
    t = raw[:, 0]
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"data file {path}: time does not increase")
    return t, [raw[:, 2 * i + 1] for i in range(ncol)]


def pair_errors(e0, e8, rises, tref):
    """Line error of each PFD pair: t8 edge n (launched by t0 edge n) less t0 edge n+1,
    positive when the line is late. e0 are the t0 edges from the first released one,
    e8 the t8 edges after it, rises the source's rising edges they follow."""
    e0 = np.asarray(e0, dtype=float)
    e8 = np.asarray(e8, dtype=float)
    if len(e0) < 2 or len(e8) < 1:
        raise BenchError(f"{len(e0)} line input edges and {len(e8)} line end edges: no pair")
    lag = e0 - np.asarray(rises[:len(e0)])
    if len(rises) < len(e0) or np.any(lag <= 0) or np.any(lag > tref / 2):
        raise BenchError("t0 edges do not follow the reference source's edges")
    n = min(len(e8), len(e0) - 1)
    err = e8[:n] - e0[1:n + 1]
    if np.any(np.abs(err) > tref / 2):
        raise BenchError("a line error above half a period: the edges are not paired")
    return err


def settle_figure(err, window=WINDOW):
    """The mean of the last `window` errors less the mean of the `window` before."""
    e = np.asarray(err, dtype=float)
    if len(e) < 2 * window:
        raise BenchError(f"{len(e)} errors: the settling test needs {2 * window}")
    return float(abs(e[-window:].mean() - e[-2 * window:-window].mean()))


def settled(err, window=WINDOW, tol=SETTLE_TOL):
    return len(err) >= 2 * window and settle_figure(err, window) <= tol


def lock_error(err, count=10):
    """Largest |error| over the last `count` cycles."""
    e = np.asarray(err, dtype=float)
    if len(e) < count:
        raise BenchError(f"{len(e)} errors: the lock error needs {count}")
    return float(np.max(np.abs(e[-count:])))


LO, HI = 1e-4, 0.9999       # range of a per-cycle share (beta, or a decay) in the fits


def golden_min(cost, lo=LO, hi=HI, rounds=80):
    """The x in [lo, hi] that minimises cost(x), by golden section."""
    golden = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - golden * (b - a), a + golden * (b - a)
    for _ in range(rounds):
        if cost(c) < cost(d):
            b = d
        else:
            a = c
        c, d = b - golden * (b - a), a + golden * (b - a)
    return (a + b) / 2


def fit_beta(response, step):
    """beta of e[n] = -step (1 - beta)^n, by least squares on the response itself (the
    lock error before the step taken off); the first sample must be -step within 20 %."""
    e = np.asarray(response, dtype=float)
    if len(e) < 4 or not np.all(np.isfinite(e)) or step <= 0:
        raise BenchError("a step response needs four finite samples and a positive step")
    if abs(e[0] + step) > 0.2 * step:
        raise BenchError(f"the response starts at {e[0] * 1e12:.2f} ps, not at "
                         f"{-step * 1e12:.2f} ps: wrong sign or size")
    n = np.arange(len(e))

    def cost(b):
        return float(np.sum((e + step * (1 - b) ** n) ** 2))

    beta = golden_min(cost)
    if beta < 2 * LO or beta > HI - LO:
        raise BenchError(f"beta {beta:.4f} at the end of its range: no first-order response")
    rms = math.sqrt(cost(beta) / len(e))
    if rms > 0.15 * step:
        raise BenchError(f"residual {rms * 1e12:.2f} ps rms: the response is not first-order")
    return beta, rms


def step_shape(response, step):
    """The step response as a share of the step: s[n] = e[n] / -step, which starts at 1
    (the first pair sees the whole step) and falls to 0 at lock."""
    e = np.asarray(response, dtype=float)
    if e.ndim != 1 or len(e) < 5 or not np.all(np.isfinite(e)) or step <= 0:
        raise BenchError("a step response needs five finite samples and a positive step")
    s = e / -step
    if abs(s[0] - 1) > 0.2:
        raise BenchError(f"the response starts at {e[0] * 1e12:.2f} ps, not at "
                         f"{-step * 1e12:.2f} ps: wrong sign or size")
    return s


def fit_decay(s, start):
    """a r^(n - start) fitted to s[n] for n >= start by least squares: a, r and the rms
    residual. For each r the best a is closed-form; r by golden section."""
    y = np.asarray(s, dtype=float)[start:]
    if len(y) < 3:
        raise BenchError(f"{len(y)} samples from pair {start}: a decay needs three")
    n = np.arange(len(y))

    def best(r):
        w = r ** n
        a = float(np.dot(y, w) / np.dot(w, w))
        return a, float(np.sum((y - a * w) ** 2))

    r = golden_min(lambda r: best(r)[1])
    if r < 2 * LO or r > HI - LO:
        raise BenchError(f"decay {r:.4f} a cycle at the end of its range: no settling response")
    a, cost = best(r)
    if a <= 0:
        raise BenchError(f"the decay from pair {start} starts at {a:.3f} of the step: "
                         "the response has crossed zero")
    return a, r, math.sqrt(cost / len(y))


def closed_loop(head, a, r, f, fref):
    """H at f of the closed loop from reference period to line delay, whose step response
    shape (step_shape) is head[0..m-1] and then a r^(n - m):
    H(z) = 1 - (1 - z^-1) S(z), S(z) = sum head[n] z^-n + a z^-m / (1 - r z^-1)."""
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fref)
    m = len(head)
    s = sum(h * zi ** k for k, h in enumerate(head)) + a * zi ** m / (1 - r * zi)
    return 1 - (1 - zi) * s


def bandwidth_3db_mhz(head, a, r, fref):
    """The lowest frequency at which |H| falls to 1/sqrt 2 (closed_loop), in MHz."""
    f = np.geomspace(fref * 1e-5, fref / 2, 4000)
    mag = np.abs(closed_loop(head, a, r, f, fref))
    if abs(mag[0] - 1) > 0.01:
        raise BenchError(f"|H| is {mag[0]:.3f} at low frequency: the response does not "
                         "settle to the step")
    under = np.nonzero(mag < 2 ** -0.5)[0]
    if not len(under):
        raise BenchError("|H| stays above -3 dB up to half the reference frequency")
    lo, hi = f[under[0] - 1], f[under[0]]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(closed_loop(head, a, r, mid, fref)) < 2 ** -0.5:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi) / 1e6


def bandwidths(s, a, r, fref):
    """The -3 dB of a step response shape s whose decay from pair 2 is a r^(n - 2), two
    ways: (1) the first cycle as measured (pairs 0 and 1) and the decay after it, so the
    cycle of latency that the line's edge in flight adds is kept; (2) the transform of the
    whole of s, with the same decay after its last pair."""
    return dict(bw_mhz=bandwidth_3db_mhz(s[:2], a, r, fref),
                bw_transform_mhz=bandwidth_3db_mhz(s, a * r ** (len(s) - 2), r, fref))


def small_signal_bw(response, step, fref):
    """Closed-loop -3 dB bandwidth (bandwidths) of a period-step response from a settled
    loop, the decay fitted from the second pair on."""
    s = step_shape(response, step)
    a, r, rms = fit_decay(s, 2)
    return dict(**bandwidths(s, a, r, fref), decay=r, first_cycle=float(s[1]),
                decay_rms_ps=rms * step * 1e12)


PRE_PAIRS = 2 * WINDOW      # pairs before the step that the settled fit reads


def settled_fit(before, after, step, pre=PRE_PAIRS):
    """The step response of a loop that is not yet wholly settled when the step comes.
    With k counted from the step, e[k] = c + p r^k + response[k]: c the settled error and
    p r^k what is left of the start, which decays as the response does (r). The response's
    pairs 0 and 1 are free; from pair 2 it is q r^(k - 2). For each r, c, p and q by least
    squares over the last `pre` pairs before the step and pairs 2 on after it; r by a grid
    and golden section. Returns the response less c + p r^k, c, p, q, r and the rms
    residual."""
    b = np.asarray(before, dtype=float)[-pre:]
    e = np.asarray(after, dtype=float)
    if len(b) < pre or len(e) < STEP_CYCLES or not (np.all(np.isfinite(b))
                                                   and np.all(np.isfinite(e))):
        raise BenchError(f"the settled fit needs {pre} finite pairs before the step and "
                         f"{STEP_CYCLES} after it: {len(b)} and {len(e)}")
    k = np.concatenate([np.arange(-len(b), 0), np.arange(2, len(e))]).astype(float)
    y = np.concatenate([b, e[2:]])
    late = (k >= 2).astype(float)

    def solve(r):
        m = np.column_stack([np.ones_like(k), r ** k, late * r ** (k - 2)])
        x, *_ = np.linalg.lstsq(m, y, rcond=None)
        return x, float(np.sum((y - m @ x) ** 2))

    grid = np.linspace(0.3, HI, 300)
    costs = [solve(r)[1] for r in grid]
    i = int(np.argmin(costs))
    r = golden_min(lambda r: solve(r)[1], grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)])
    if r < grid[1] or r > HI - LO:
        raise BenchError(f"decay {r:.4f} a cycle at the end of its range: no settling response")
    (c, p, q), cost = solve(r)
    response = e - c - p * r ** np.arange(len(e))
    return dict(response=response, settled=float(c), left=float(p), q=float(q), decay=r,
                rms=math.sqrt(cost / len(y)))


def settled_bw(before, after, step, fref):
    """Closed-loop -3 dB bandwidth (bandwidths) of a period step response read with
    settled_fit, and the fit's figures."""
    fit = settled_fit(before, after, step)
    s = step_shape(fit["response"], step)
    a = fit["q"] / -step
    if a <= 0:
        raise BenchError(f"the decay from pair 2 starts at {a:.3f} of the step: the "
                         "response has crossed zero")
    if fit["rms"] > 0.05 * step:
        raise BenchError(f"residual {fit['rms'] * 1e12:.3f} ps rms: the response is not "
                         "a settling one")
    return dict(**bandwidths(s, a, fit["decay"], fref), decay=fit["decay"],
                first_cycle=float(s[1]), decay_rms_ps=fit["rms"] * 1e12,
                settled_ps=fit["settled"] * 1e12, left_at_step_ps=fit["left"] * 1e12,
                response=fit["response"])


def output_edges(ref, p0, rises, falls, tref):
    """The eight clk_out edges of each whole reference cycle: row c holds the edges of the
    cycle that starts at ref[c], edge 0 the rising edge that p0 (PI0) makes in it, then
    falling and rising edges in turn. Rows for every ref edge but the last; the last
    ref edge gives only its edge 0, returned apart."""
    ref, p0 = np.asarray(ref, dtype=float), np.asarray(p0, dtype=float)
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if len(ref) < 2:
        raise BenchError(f"{len(ref)} reference edges: no whole cycle")

    def first_rise(start, end):
        a = p0[(p0 >= start) & (p0 < end)]
        if len(a) != 1:
            raise BenchError(f"{len(a)} p0 edges in the cycle from {start * 1e9:.3f} ns")
        r = rises[(rises > a[0]) & (rises < a[0] + tref / 4)]
        if not len(r):
            raise BenchError(f"no clk_out rising edge within T/4 of p0's at {a[0] * 1e9:.3f} ns")
        return r[0]

    rows = []
    for c in range(len(ref) - 1):
        row = [first_rise(ref[c], ref[c + 1])]
        for j in range(1, 8):
            pool = falls if j % 2 else rises
            nxt = pool[pool > row[-1]]
            if not len(nxt) or nxt[0] - row[-1] > tref / 4:
                raise BenchError(f"cycle {c}: clk_out edge {j} missing")
            row.append(nxt[0])
        rows.append(row)
    last = first_rise(ref[-1], ref[-1] + tref)
    return np.array(rows), last


def edge_figures(rows, last, tref):
    """From whole reference cycles of clk_out edges (output_edges): each edge's error
    against an even grid of T/8, the mean over the eight edges taken off, averaged over
    the cycles; the duty; the largest |period - T/4| of rising edge to rising edge; and
    the output frequency."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 8 or len(rows) < 1:
        raise BenchError("edge figures need whole cycles of eight edges")
    grid = rows - rows[:, :1] - np.arange(8) * tref / 8
    err = (grid - grid.mean(axis=1, keepdims=True)).mean(axis=0)
    high = rows[:, 1::2] - rows[:, 0::2]
    rising = np.append(rows[:, 0::2].ravel(), last)
    periods = np.diff(rising)
    if np.any(periods <= 0):
        raise BenchError("rising edges out of order")
    return dict(edge_err=err, duty_pct=float(high.mean() / (tref / 4) * 100),
                period_err=float(np.max(np.abs(periods - tref / 4))),
                fout=float(len(periods) / (rising[-1] - rising[0])))


def choose_start(delay, tref, start_min=START_MIN, bands=16):
    """Band and preset of the lock run, from delay(band, point), the first line edge's
    delay with vctrl at that preset. The slowest band early at the fast quarter point,
    which must be late at the slow quarter point; its fast quarter point, else its fast
    rail, else the next faster band, the first that starts start_min early."""
    lo, hi, found = 0, bands - 1, None
    while lo <= hi:
        k = (lo + hi) // 2
        if delay(k, "fast_quarter") < tref:
            found, lo = k, k + 1
        else:
            hi = k - 1
    if found is None:
        raise BenchError("no band is early at the fast quarter point")
    for k in range(found, -1, -1):
        for point in ("fast_quarter", "fast_rail"):
            if tref - delay(k, point) >= start_min:
                if delay(k, "slow_quarter") <= tref:
                    raise BenchError(f"band {k} is not late at the slow quarter point: "
                                     "the reference lies outside its reach")
                return k, point
    raise BenchError(f"no band starts {start_min * 1e12:.0f} ps early")


def quarter_bands(delay, tref, bands=16):
    """The bands whose lock points lie nearest the fast and the slow quarter point: the
    slowest band early at the fast quarter point, the fastest band late at the slow one
    (delays grow with the band code)."""
    def last_true(test):
        lo, hi, found = 0, bands - 1, None
        while lo <= hi:
            k = (lo + hi) // 2
            if test(k):
                found, lo = k, k + 1
            else:
                hi = k - 1
        return found

    fast = last_true(lambda k: delay(k, "fast_quarter") < tref)
    slow = last_true(lambda k: delay(k, "slow_quarter") <= tref)
    slow = 0 if slow is None else slow + 1
    if fast is None or slow >= bands:
        raise BenchError("no band reaches the reference at a quarter point")
    return fast, slow


# --- decks -----------------------------------------------------------------------------

def level(name, node, v):
    return f"V{name} {name}_s 0 {v}\nR{name} {name}_s {node} {SOURCE}\n"


def step_source(name, node, v0, v1, t1):
    return (f"V{name} {name}_s 0 pwl(0 {v0} {t1:.7e} {v0} {t1 + EDGE:.7e} {v1})\n"
            f"R{name} {name}_s {node} {SOURCE}\n")


def reference_rises(n, tref, step_at=None, step=0.0):
    """Rising edges of the reference: period tref, and tref + step from edge step_at on."""
    rises = T_FIRST + tref * np.arange(n)
    if step_at is not None:
        k = np.arange(n) - step_at
        rises = rises + step * np.clip(k, 0, None)
    return rises


def clock_points(rises, vdd, after=0.0):
    """PWL points of a 50 % clock on the given rising edges; with `after`, only the edges
    that follow it, from a low level held since `after`."""
    pts = [(0.0, 0.0)]
    if after:
        pts.append((after, 0.0))
    for i, r in enumerate(rises):
        per = rises[i + 1] - r if i + 1 < len(rises) else rises[-1] - rises[-2]
        if r <= after:
            continue
        pts += [(r, 0.0), (r + EDGE, vdd), (r + per / 2, vdd), (r + per / 2 + EDGE, 0.0)]
    return pts


def pwl_text(pts):
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in pts)


def bits(band):
    return [(band >> i) & 1 for i in range(4)]


class Setup:
    def __init__(self, args):
        self.dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(
            ROOT, "build/loop", args.corner + ("-beh" if args.behavioural else "")))
        os.makedirs(self.dir, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
        else:
            self.header = kit.header(args.corner)
            with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
                f.write(kit.spiceinit())
        self.vdd = supply(self.header)
        if os.environ.get("SIGNOFF_NETLIST"):
            net = open(os.environ["SIGNOFF_NETLIST"]).read()
        else:
            net = kit.leaf_netlist(ROOT, KIT_CELLS)
        beh = args.behavioural.split(",") if args.behavioural else []
        if beh == ["all"]:
            beh = BEHAVIOURAL + STUBBED
        self.behavioural = beh
        for name in beh:
            net = kit.drop_subckt(net, name)
        parts = [net]
        for name in beh:
            if name in BEHAVIOURAL:
                parts.append(open(os.path.join(ROOT, "benches/behavioural", name + ".sp")).read())
        stubs = [n for n in STUBBED if n in beh]
        if stubs:
            text = open(os.path.join(ROOT, "benches/behavioural/stubs.sp")).read()
            for n in STUBBED:
                if n not in stubs:
                    text = kit.drop_subckt(text, n)
            parts.append(text)
        with open(os.path.join(self.dir, "cells.spice"), "w") as f:
            f.write("\n".join(parts))
        self.parents = [os.path.join(ROOT, "spice/delay_line.sp")]
        if "replica_clk" not in beh:
            self.parents.append(os.path.join(ROOT, "spice/replica_clk.sp"))
        self.parents.append(os.path.join(ROOT, "spice/tomtapline.sp"))
        self.tmax = TMAX_BEHAVIOURAL if beh else TMAX
        self.sim_time = 0.0
        self.delays = {}
        self.holds = {}

    def deck(self, name, body, parents=None):
        path = os.path.join(self.dir, name + ".sp")
        inc = "".join(f".include {p}\n" for p in (self.parents if parents is None else parents))
        with open(path, "w") as f:
            f.write(f"tomtapline loop bench: {name}\n{self.header}\n"
                    f".include cells.spice\n{inc}\n{body}\n.end\n")
        return path

    def run(self, name, body, parents=None):
        path = self.deck(name, body, parents)
        p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.dir,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        open(os.path.join(self.dir, name + ".log"), "w").write(log)
        bad = failures(log)
        if p.returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {name}: " + "; ".join(bad[:5]))
        return log


def supply(header):
    m = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if m:
        return float(m.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise BenchError("no supply: the corner header has no vdd and SIGNOFF_VDD is unset")


def failures(log):
    return [line for line in log.splitlines()
            if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small|too many args", line)]


def debug_number(status, t_stop, saves):
    """The number ngspice's `status` gives the stop at t_stop; the deck's `saves` .save
    entries must still be listed."""
    kept = re.findall(r"(?m)^\s*\d+\s+save\s+\S+", status)
    if len(kept) != saves:
        raise BenchError(f"status lists {len(kept)} saved vectors where the deck saves {saves}")
    stops = [(int(m.group(1)), float(m.group(2))) for m in
             re.finditer(r"(?m)^\s*(\d+)\s+stop when time > (\S+)\s*$", status)]
    hits = [n for n, t in stops if abs(t - t_stop) <= 1e-4 * t_stop]  # status: six digits
    if len(stops) != 1 or len(hits) != 1:
        raise BenchError(f"status lists {len(stops)} stops, {len(hits)} at "
                         f"{t_stop * 1e9:.3f} ns, where one was set")
    return hits[0]


def controls(vdd, band, point, t_rel):
    """Sources of the lock run's controls: every control reaches its level with the
    supply's 50 ps ramp, and gate, the preset and en change at the release."""
    s0, s1, _ = POINTS[point]
    src = [f"vdd vdd 0 pwl(0 0 50p {vdd})", "vss vss 0 0"]

    def ramp(name, node, v):
        return f"V{name} {name}_s 0 pwl(0 0 50p {v})\nR{name} {name}_s {node} {SOURCE}\n"

    def switch(name, node, v0, v1):
        return (f"V{name} {name}_s 0 pwl(0 0 50p {v0} {t_rel:.7e} {v0} {t_rel + EDGE:.7e} {v1})\n"
                f"R{name} {name}_s {node} {SOURCE}\n")

    src.append(switch("gate", "gate", vdd, 0))
    src.append(switch("ven", "vc_en", vdd, 0))
    src.append(switch("en", "en", 0, vdd))
    src.append(switch("clr", "clr", vdd, 0))
    src.append(switch("rst", "rst", vdd, 0))
    src.append(ramp("s0", "vc_sel0", vdd * s0) + ramp("s1", "vc_sel1", vdd * s1))
    for i, b in enumerate(bits(band)):
        src.append(ramp(f"b{i}", f"b{i}", vdd * b))
    src.append(ramp("hi", "hi", vdd) + ramp("lo", "lo", 0))
    # fl_detect held in reset: nothing in the lock run reads its code, and at ff its kit
    # flops, sampling taps close to their clock edge, stopped the run on the time step
    # (doc/notes/loop-ff-timestep.md); its tap loads stay
    src.append(ramp("flen", "fl_en", 0))
    return src


def release_time(tref, hold=CYCLES_BEFORE):
    """In the reference's low phase, one cycle before the first released edge."""
    return T_FIRST + (hold - 1) * tref + 0.7 * tref


def settled_at_release(t, v8, t_rel, e0_first, tref, vdd, biases=(), single=False,
                       quiet_until=None):
    """The power-up transient is over: the line end does not rise between the release and
    0.2 T after the released edge enters the line (no line is that fast), nor, with
    `single`, more than once after the release; and each bias voltage given moved under
    3 mV over the 0.1 T before quiet_until (default: that edge; the released reference
    edge keeps out the kick of the edge's own first stage, 3.5 mV on vbp at ff, 125 C). A
    power-up pulse that rose before the release is harmless: the PFD's flops take rising
    edges only."""
    rises = crossings(t, v8, vdd / 2)
    rises = rises[rises > t_rel]
    if np.any(rises < e0_first + 0.2 * tref) or (single and len(rises) > 1):
        return False
    end = e0_first if quiet_until is None else quiet_until
    k, j = np.searchsorted(t, end), np.searchsorted(t, end - 0.1 * tref)
    return k < len(t) and all(abs(b[k] - b[j]) < 3e-3 for b in biases)


def line_probe(setup, band, point, tref, hold=CYCLES_BEFORE):
    """First line edge's delay t0 -> t8 with vctrl from a preset: the line on the bias
    and Cloop, with the PFD and the detector on its taps, started as the lock run starts
    (gate and the preset released in the reference's low phase); t0 comes through a line
    stage, t0..t8 drive a copy of the PI's input buffer (pi_load), t1..t7 the pfd's
    fb load (tap_load), and t0 and the odd taps a copy of the detector's tap input
    (pi_load again), as in the whole deck. Without
    the PFD and detector loads the probe ran 19-27 ps faster than the lock run's first
    edge (tt, ff). A slow line that has not settled from power-up at the release is
    probed again with a longer hold, which its lock run then keeps."""
    if (band, point) in setup.delays:
        return setup.delays[(band, point)]
    vdd = setup.vdd
    t_rel = release_time(tref, hold)
    rises = reference_rises(hold + 1, tref)
    t_stop = rises[hold] + 1.7 * tref
    share = POINTS[point][2]
    body = controls(vdd, band, point, t_rel)
    body += [f"Vin in_s 0 pwl({pwl_text(clock_points(rises, vdd))})",
             f"Rin in_s ref_in {SOURCE}",
             "Xrefbuf ref_in gate ref rline vdd vss refbuf",
             "Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd vss dl_stage",
             "Xpl0 t0 vdd vss pi_load",
             "Xpd0 t0 vdd vss pi_load",
             "Xbias vctrl vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias",
             "Xpfd t0 t8 en clr up upb dn dnb slip vdd vss pfd",
             "Xfl ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 fl_en q0 q1 q2 q3 vdd vss fl_detect"]
    body.append("Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss delay_line")
    for k in range(1, 9):
        body.append(f"Xpl{k} t{k} vdd vss pi_load")
        if k < 8:
            body.append(f"Xtl{k} t{k} vdd vss tap_load")
        if k % 2:
            body.append(f"Xpd{k} t{k} vdd vss pi_load")
    body.append(f"Cvc vctrl vss {{{kit.cloop() * 1e15:g}f*cap_scale+1.0f*wire_scale*cap_scale}}")
    body.append(f".ic v(vctrl)={share * vdd:.4f}")
    body.append(".options method=trap klu")
    body.append(".control\nrun\nwrdata probe.dat v(t0) v(t8) v(vbn) v(vbp)\nquit\n.endc")
    name = f"line_b{band}_{point}" + (f"_hold{hold}" if hold != CYCLES_BEFORE else "")
    # The kit's model loses Newton now and then at a 5 ps step (doc/notes/device-limiting.md):
    # a probe that stops on the time step runs once more at PROBE_RETRY.
    try:
        setup.run(name, "\n".join(body + [f".tran 5p {t_stop:.7e} 0 {setup.tmax} uic"]),
                  parents=setup.parents[:1])
    except BenchError as e:
        if "timestep too small" not in str(e).lower():
            raise
        say(f"line probe: {name} stopped on the time step; again at {PROBE_RETRY}")
        setup.run(name + "_retry", "\n".join(body + [f".tran 1p {t_stop:.7e} 0 {PROBE_RETRY} uic"]),
                  parents=setup.parents[:1])
    setup.sim_time += t_stop
    t, (v0, v8, vbn, vbp) = read_data(os.path.join(setup.dir, "probe.dat"), 4)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"{name} stopped at {t[-1] * 1e9:.3f} ns")
    e0 = crossings(t, v0, vdd / 2)
    e0 = e0[e0 > t_rel]
    if len(e0) != 1:
        raise BenchError(f"{name}: {len(e0)} released line edges, expected one")
    if not settled_at_release(t, v8, t_rel, e0[0], tref, vdd, (vbn, vbp), single=True,
                              quiet_until=rises[hold]):
        if hold > CYCLES_BEFORE:
            raise BenchError(f"{name}: the line or its bias still moves at the release")
        say(f"line probe: band {band} at the {point.replace('_', ' ')} point has not settled "
            f"from power-up at the release; {MORE_BEFORE} more held cycles")
        setup.holds[(band, point)] = hold + MORE_BEFORE
        d = line_probe(setup, band, point, tref, hold + MORE_BEFORE)
        setup.delays[(band, point)] = d
        return d
    e8 = crossings(t, v8, vdd / 2)
    e8 = e8[e8 > e0[0]]
    d = e8[0] - e0[0] if len(e8) else t_stop - e0[0]
    say(f"line probe: band {band} at the {point.replace('_', ' ')} point, "
        f"{'' if len(e8) else 'over '}{d * 1e12:.1f} ps")
    setup.delays[(band, point)] = d
    return d


# --- the lock run ------------------------------------------------------------------------

class Pipe:
    """ngspice in pipe mode: commands in, the log out, every line kept."""

    MARK = "@@done"

    def __init__(self, folder, deck, logname):
        self.log = open(os.path.join(folder, logname), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("")

    def command(self, text):
        self.proc.stdin.write(f"{text}\necho {self.MARK}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.rstrip().endswith(self.MARK) and "echo" not in line:
                break
            out.append(line)
        else:
            self.log.flush()
            raise BenchError(f"ngspice ended during '{text}'")
        out = "".join(out)
        bad = failures(out)
        if bad:
            self.log.flush()
            raise BenchError("; ".join(bad[:5]))
        return out

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        self.proc.wait()
        self.log.close()


def lock_run(setup, band, point, tref, tag=""):
    """Release, settle, step: the figures of one lock run (all from the schematic), at
    LOCK_TMAX. A run that stops on the time step is run again from the start at
    LOCK_RETRY."""
    tmax = setup.tmax if setup.behavioural else LOCK_TMAX
    try:
        return lock_run_at(setup, band, point, tref, tag, tmax)
    except BenchError as e:
        if "timestep too small" not in str(e).lower() or setup.behavioural:
            raise
        say(f"the lock run stopped on the time step; again from the start at {LOCK_RETRY}")
        return lock_run_at(setup, band, point, tref, tag + "_retry", LOCK_RETRY)


def lock_run_at(setup, band, point, tref, tag, tmax):
    """One lock run at the largest time step tmax."""
    vdd = setup.vdd
    first = setup.holds.get((band, point), CYCLES_BEFORE)  # index of the first released edge
    t_rel = release_time(tref, first)
    n_src = first + MAX_CYCLES + STEP_CYCLES + 4
    rises = reference_rises(n_src, tref)
    t_end = rises[-1] + 0.5 * tref
    src = controls(vdd, band, point, t_rel)
    src.append(f"Vref ref_s 0 pwl({pwl_text(clock_points(rises, vdd))})\n"
               f"Rref ref_s ref_in {SOURCE}")
    codes = []
    for _ in range(8):
        codes += ["lo"] * 7 + ["hi"]  # mid code 128
    inst = ("Xtop ref_in gate en clr vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 " + " ".join(codes)
            + " " + " ".join(["lo"] * 7 + ["hi"]) + " lo lo lo lo rst fl_en"
            + " clk_out q_e q_o slip q0 q1 q2 q3 clk_div4 vdd vss tomtapline")
    body = "\n".join(src) + "\n" + inst + "\n"
    body += ".options method=trap klu\n"
    body += f".ic v(xtop.vctrl)={POINTS[point][2] * vdd:.4f}\n"
    body += f".tran 5p {t_end:.7e} 0 {tmax} uic\n"
    vectors = "v(xtop.t0) v(xtop.t8) v(xtop.vctrl) v(clk_out) v(xtop.p0)"
    # only what the figures read: with every node kept, an ss run at 2.5 ps held 4.2 GB
    # after 69 ns and was stopped for memory while other runs shared the machine
    body += f".save {vectors}\n"
    name = "lock" + tag
    setup.deck(name, body)
    data = os.path.join(setup.dir, name + ".dat")
    pipe = Pipe(setup.dir, name + ".sp", name + ".log")

    stop_id = []

    def advance(t_stop, resume=True):
        # the last stop by its number: `delete all` would drop the deck's .save entries
        # too, and the run would keep every node
        if stop_id:
            pipe.command(f"delete {stop_id.pop()}")
        pipe.command(f"stop when time > {t_stop:.7e}")
        stop_id.append(debug_number(pipe.command("status"), t_stop, len(vectors.split())))
        pipe.command("resume" if resume else "run")
        pipe.command(f"wrdata {name}.dat {vectors}")
        t, v = read_data(data, 5)
        if t[-1] < t_stop:
            raise BenchError(f"the lock run stopped at {t[-1] * 1e9:.3f} ns, before "
                             f"{t_stop * 1e9:.3f} ns")
        return t, v

    def errors(t, v):
        e0 = crossings(t, v[0], vdd / 2)
        e0 = e0[e0 > t_rel]
        e8 = crossings(t, v[1], vdd / 2)
        e8 = e8[e8 > e0[0]] if len(e0) else e8
        return pair_errors(e0, e8, rises[first:], tref), e0

    try:
        # settle: stop in the low phase after each pair's line edge
        n = FIRST_CHECK
        t, v = advance(rises[first + n] + 0.75 * tref, resume=False)
        while True:
            err, _ = errors(t, v)
            err = err[:n]
            if len(err) < n:
                raise BenchError(f"{len(err)} pairs where {n} were due")
            if settled(err):
                break
            if n >= MAX_CYCLES:
                raise BenchError(f"not settled in {MAX_CYCLES} cycles: "
                                 f"settling figure {settle_figure(err) * 1e12:.2f} ps")
            if n % 10 == 0:
                say(f"pair {n}: error {err[-1] * 1e12:.2f} ps, settling figure "
                    f"{settle_figure(err) * 1e12:.2f} ps")
            n += 1
            t, v = advance(rises[first + n] + 0.75 * tref)
        say(f"settled after {n} pairs: error {err[-1] * 1e12:.2f} ps, figure "
            f"{settle_figure(err) * 1e12:.3f} ps; period step of {STEP * 1e12:.0f} ps")

        # step: the period that starts with reference edge first + n is the stepped one
        step_at = first + n
        rises = reference_rises(n_src, tref, step_at, STEP)
        now = rises[first + n] + 0.75 * tref
        # only the edges the run still reaches: alter refuses a vector of over about a
        # thousand values ("too many args") and leaves the source unstepped
        ahead = rises[:first + n + STEP_CYCLES + 2]
        pipe.command(f"alter @vref[pwl] = [ {pwl_text(clock_points(ahead, vdd, now))} ]")
        t, v = advance(rises[first + n + STEP_CYCLES] + 0.75 * (tref + STEP))
        steps = len(t)
    finally:
        pipe.close()

    sim_end = t[-1]
    setup.sim_time += sim_end
    err, e0 = errors(t, v)
    if len(err) < n + STEP_CYCLES:
        raise BenchError(f"{len(err)} pairs after the step, {n + STEP_CYCLES} due")
    if not settled_at_release(t, v[1], t_rel, e0[0], tref, vdd):
        raise BenchError("the line end still moves at the release: the first pair is not clean")
    before = err[:n]
    after = err[n:n + STEP_CYCLES]
    step_seen = (e0[n + 1] - e0[n]) - (e0[n] - e0[n - 1])
    if abs(step_seen - STEP) > 1e-12:
        raise BenchError(f"the line input's period stepped by {step_seen * 1e12:.2f} ps")
    e_lock = float(np.mean(before[-WINDOW:]))
    fref = 1 / (tref + STEP)
    bw = settled_bw(before, after, STEP, fref)
    response = bw.pop("response")
    beta, rms = fit_beta(response, STEP)
    say(f"bandwidth: settled error {bw['settled_ps']:.2f} ps, {bw['left_at_step_ps']:.2f} ps "
        f"of the start left at the step; first cycle as measured ({response[0] * 1e12:.2f} "
        f"to {response[1] * 1e12:.2f} ps), decay {bw['decay']:.4f} a cycle fitted over the "
        f"{PRE_PAIRS} pairs before the step and pairs 2 to {len(after) - 1} after it "
        f"({bw['decay_rms_ps']:.3f} ps rms): {bw['bw_mhz']:.2f} MHz; the response over "
        f"pairs 0 to {len(after) - 1} with that decay after it: "
        f"{bw['bw_transform_mhz']:.2f} MHz")

    vc = v[2]
    i_rel = np.searchsorted(t, t_rel) - 1
    lock_window = (t > e0[n - 10]) & (t <= e0[n])
    rows, last = output_edges(e0[n - 10:n + 1], crossings(t, v[4], vdd / 2),
                              crossings(t, v[3], vdd / 2), crossings(t, v[3], vdd / 2, False),
                              tref)
    out = edge_figures(rows, last, tref)
    fig = dict(band=band, start_err_ps=abs(err[0]) * 1e12, first_err_ps=err[0] * 1e12,
               vctrl_release_mv=vc[i_rel] * 1e3, settled_cycle=n,
               settle_ps=settle_figure(before) * 1e12, lock_err_ps=lock_error(before) * 1e12,
               lock_mean_ps=e_lock * 1e12, vctrl_lock_mv=float(np.mean(vc[lock_window])) * 1e3,
               step_ps=step_seen * 1e12, beta=beta, fit_rms_ps=rms * 1e12, **bw,
               fout_ghz=out["fout"] / 1e9,
               period_err_mid_ps=out["period_err"] * 1e12, duty_pct=out["duty_pct"],
               lock_sim_ns=sim_end * 1e9, steps=steps)
    for j, e in enumerate(out["edge_err"]):
        fig[f"edge_err_{j}_ps"] = e * 1e12
    fig["_err"], fig["_response"], fig["_t"], fig["_vctrl"], fig["_t_rel"] = (
        err, response, t, vc, t_rel)
    return fig


def model_error(setup, band, fig, tref):
    """The model's step response, beta from block simulations at this corner, against the
    transistors'; None while the model or the block figures are not there."""
    try:
        from lib import blockfig
        from model import dll
    except ImportError as e:
        say(f"model comparison left out: {e}")
        return None

    def run(name, body):
        try:
            return setup.run(name, body, parents=[])
        except BenchError as e:
            raise blockfig.BlockError(str(e))

    try:
        blocks = blockfig.measure_beta(run, band, fig["vctrl_lock_mv"] / 1e3, tref + STEP,
                                       setup.vdd, gain_e=STEP)
    except blockfig.BlockError as e:
        raise BenchError(f"block figures for the model: {e}")
    setup.sim_time += blocks.get("sim_time_s", 0.0)
    say(f"model: K_DL {blocks['kdl_s_per_v'] * 1e9:.3f} ns/V, dQ/de {blocks['dqde_a'] * 1e6:.2f} uA "
        f"(DC Icp {blocks['icp_a'] * 1e6:.2f} uA), C on vctrl {blocks['cloop_f'] * 1e15:.1f} fF")
    fig["beta_ratio"] = blocks["beta"] / fig["beta"]
    return blocks["beta"], dll.model_error_pct(fig["_response"], blocks["beta"], STEP)


def plot(setup, fig, tag=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    err, t, vc, t_rel = fig["_err"], fig["_t"], fig["_vctrl"], fig["_t_rel"]
    f, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100)
    a1.plot(np.arange(len(err)), err * 1e12, ".-", ms=3)
    a1.axhline(0, color="k", lw=0.5)
    a1.axvline(fig["settled_cycle"] - 0.5, color="grey", lw=0.5, ls="--")
    a1.set_ylabel("line error (ps)")
    a1.set_xlabel("reference cycle after release")
    a1.set_title(f"Tomtapline lock at {setup.corner}, band {fig['band']}, then a "
                 f"{STEP * 1e12:.0f} ps period step (schematic, bench loop)", fontsize=8)
    a2.plot((t - t_rel) * 1e9, vc * 1e3, lw=0.8)
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("time after release (ns)")
    f.tight_layout()
    f.savefig(os.path.join(setup.dir, f"lock_{setup.corner}{tag}.png"))
    plt.close(f)


def quarter_summary(runs):
    """Lowest and highest bandwidth and the worst lock error over the quarter-point runs."""
    if not runs:
        raise BenchError("no quarter-point run")
    bw = [f["bw_mhz"] for f in runs]
    return dict(bw_mhz_low=min(bw), bw_mhz_high=max(bw),
                lock_err_ps_worst=max(f["lock_err_ps"] for f in runs))


ORDER = ["band", "start_err_ps", "first_err_ps", "vctrl_release_mv", "settled_cycle",
         "settle_ps", "lock_err_ps", "lock_mean_ps", "vctrl_lock_mv", "step_ps", "beta",
         "fit_rms_ps", "settled_ps", "left_at_step_ps", "first_cycle", "decay",
         "decay_rms_ps", "bw_mhz", "bw_transform_mhz",
         "beta_model", "beta_ratio", "model_err_pct", "fout_ghz",
         "period_err_mid_ps", "duty_pct"] + [f"edge_err_{j}_ps" for j in range(8)] + [
         "lock_sim_ns", "steps", "bw_mhz_low", "bw_mhz_high",
         "lock_err_ps_worst"]


def report(fig, suffix=""):
    for k in ORDER:
        if k in fig:
            v = fig[k]
            text = f"{v:d}" if isinstance(v, (int, np.integer)) else f"{v:.4g}"
            print(f"{k}{suffix} = {text}", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--behavioural", default="")
    ap.add_argument("--fref", type=float, default=1.0, help="GHz")
    ap.add_argument("--band", type=int, default=-1, help="skip the search")
    ap.add_argument("--point", default="", help="preset, with --band")
    ap.add_argument("--quarters", nargs="?", const="both", choices=["both", "fast", "slow"],
                    help="the bands whose lock points lie nearest the quarter points")
    ap.add_argument("--no-model", action="store_true")
    args = ap.parse_args()
    tref = 1e-9 / args.fref
    try:
        setup = Setup(args)
        say(f"corner {setup.corner}: vdd {setup.vdd} V, reference {args.fref:.3f} GHz")

        def delay(k, point):
            return line_probe(setup, k, point, tref)

        if args.quarters:
            runs = []
            for which, band in zip(("fast", "slow"), quarter_bands(delay, tref)):
                if args.quarters not in ("both", which):
                    continue
                point = "fast_quarter" if tref - delay(band, "fast_quarter") >= START_MIN \
                    else "fast_rail"
                say(f"{which} quarter: band {band} from the {point.replace('_', ' ')} point")
                fig = lock_run(setup, band, point, tref, tag="_" + which)
                plot(setup, fig, tag="_" + which)
                report({k: fig[k] for k in ("band", "vctrl_lock_mv", "lock_err_ps", "beta",
                                            "bw_mhz", "start_err_ps", "settled_cycle")},
                       suffix="_" + which)
                runs.append(fig)
            report(quarter_summary(runs))
        else:
            if args.band >= 0:
                band = args.band
                point = args.point or "fast_quarter"
                delay(band, point)
            else:
                band, point = choose_start(delay, tref)
            say(f"band {band} from the {point.replace('_', ' ')} point, "
                f"{(tref - delay(band, point)) * 1e12:.1f} ps early by its probe")
            fig = lock_run(setup, band, point, tref)
            if not args.no_model and not setup.behavioural:
                got = model_error(setup, band, fig, tref)
                if got:
                    fig["beta_model"], fig["model_err_pct"] = got
            plot(setup, fig)
            report(fig)
    except BenchError as e:
        die(str(e))
    print(f"sim_time_ns = {setup.sim_time * 1e9:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
