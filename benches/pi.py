#!/usr/bin/env python3
"""Bench pi: interpolator delay against code at 0.7 GHz, span at 0.7 and 1.2 GHz"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib import kit  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402

FREQS = (1.2e9, 0.7e9)  # span at both
RAMP_FREQ = 0.7e9       # every code: the largest span in ps, so the largest steps
RSRC = 200        # ohm, every bench drive
EDGE = 15e-12     # s, every bench drive
T0 = 0.2e-9       # s, first rising reference edge
SETTLE = 2        # cycles at code 1 before the ramp
V_SEARCH = 0.425  # V, fast quarter point: the band search's test point
LOCK_TOL = 0.005  # stage delay within this share of T/8
LOCK_RUNS = 4
GUARD = 60e-12    # s, least time from a measured output edge to a code change
MIN_FREE = 150e-12  # s, free gap for one cycle a code: 119 and 134 ps at ss, 1.2 GHz left
                    # the DAC unsettled (20 and 4 wrong-way steps), 141-167 ps at tt and ff did not
NONMONO = 0.05e-12
BIG_MOVE = 8      # LSB: a code change that moves this much DAC current holds a cycle more
TSTEP = "5p"
RETRY_STEP = "2p"
STAGE_INPUT = []
PI_INPUT = []
HOLD_END = 4     # cycle in which the probe measures the last code, 1.5 after its change


def die(msg):
    print(f"# pi: {msg}", file=sys.stderr)
    sys.exit(1)


# figure arithmetic

def crossings(t, v, thr, rising):
    """Times where v crosses thr, linearly interpolated."""
    s = np.asarray(v, float) - thr
    t = np.asarray(t, float)
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def pair_edges(taps, outs, bounds, period):
    """For each interval [lo, hi): its one tap edge and the first output edge after it,
    within half a period and before hi."""
    taps, outs = np.asarray(taps, float), np.asarray(outs, float)
    pairs = []
    for k, (lo, hi) in enumerate(bounds):
        a = taps[(taps >= lo) & (taps < hi)]
        if len(a) != 1:
            raise ValueError(f"interval {k}: {len(a)} tap edges")
        b = outs[(outs > a[0]) & (outs < min(hi, a[0] + period / 2))]
        if not len(b):
            raise ValueError(f"interval {k}: no output edge")
        pairs.append((a[0], b[0]))
    return pairs


def span_pct(delay, period):
    """Delay at the last code minus the first, % of the period."""
    delay = np.asarray(delay, float)
    if len(delay) < 2 or not np.all(np.isfinite(delay)):
        raise ValueError("no delay curve")
    return 100.0 * (delay[-1] - delay[0]) / period


def step_max(delay):
    """Largest |step| between adjacent codes."""
    return float(np.max(np.abs(np.diff(np.asarray(delay, float)))))


def wrong_way(delay, tol=NONMONO):
    """Steps that move the delay down by more than tol (a higher code delays)."""
    return int(np.sum(np.diff(np.asarray(delay, float)) < -tol))


def figures(curves, ends=None):
    """curves: {(frequency, edge): (period, delay per code)}, the code ramps; ends: the
    same for runs of the first and last code alone (span only) -> the printed figures,
    worst over every curve."""
    if not curves:
        raise ValueError("no curves")
    spans = {key: span_pct(d, per) for key, (per, d) in {**(ends or {}), **curves}.items()}
    return dict(span_t_pct=min(spans.values()),
                step_max_ps=max(step_max(d) for _, d in curves.values()) * 1e12,
                nonmono=sum(wrong_way(d) for _, d in curves.values()),
                codes=min(len(d) for _, d in curves.values()),
                spans=spans)


FAIL = re.compile(r"(?i)^\s*error|fatal|aborted|timestep too small|singular")


def log_failures(out, err):
    """Lines of an ngspice log that fail the run. A singular-matrix warning inside an
    operating point's gmin or source stepping is left out when that stepping, or a later
    one, completes (ff, -40 C: "check nodes nqp#t", doc/notes/pi-ff-op-singular.md);
    anywhere else it fails, as does an error, an abort or a too-small time step."""
    bad, held, stepping = [], [], False
    for line in err.splitlines():
        if re.search(r"(?i)starting .*stepping", line):
            stepping = True
        elif re.search(r"(?i)stepping completed", line):
            stepping, held = False, []
        elif stepping and re.search(r"(?i)singular", line):
            held.append(line)
        elif FAIL.search(line):
            bad.append(line)
    return bad + held + [line for line in out.splitlines() if FAIL.search(line)]


def code_order():
    """0..255 in an order that moves one DAC unit a change: the five binary bits in Gray
    order, reflected in every other thermometer step."""
    gray = [i ^ (i >> 1) for i in range(32)]
    order = []
    for m in range(8):
        order += [(m << 5) | g for g in (gray if m % 2 == 0 else gray[::-1])]
    return order


def by_code(order, values):
    """Values measured in `order` rearranged by code."""
    out = np.full(len(order), np.nan)
    out[np.asarray(order)] = values
    if np.isnan(out).any():
        raise ValueError("a code is missing from the order")
    return out


def unit_move(a, b):
    """DAC current, in LSB, that changes diode when the code goes from a to b."""
    binary = sum(1 << i for i in range(5) if ((a ^ b) >> i) & 1)
    return binary + 32 * abs((a >> 5) - (b >> 5))


def code_gap(phases, period, guard=GUARD):
    """Where a code may change: phases {(edge, 'tap'|'out'): [earliest, latest]} in the
    cycle. Returns (free time, phase of the change) for the longer of the two gaps that
    follow an edge's last output edge plus guard; free time < 0 if the other edge is
    still in flight there."""
    busy = {}
    for rising in (True, False):
        a0 = phases[(rising, "tap")][0] % period
        busy[rising] = (a0, a0 + phases[(rising, "out")][1] - phases[(rising, "tap")][0] + guard)
    best = None
    for rising in (True, False):
        end = busy[rising][1]
        other = busy[not rising]
        gap = (other[0] - end) % period
        if (other[1] - end) % period < gap:
            gap = -1.0
        if best is None or gap > best[0]:
            best = (gap, end % period)
    return best


# decks

class Setup:
    def __init__(self, corner):
        self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        self.dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/pi", corner)
        os.makedirs(self.dir, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
            if "SIGNOFF_VDD" not in os.environ:
                die("$SIGNOFF_VDD is not set")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.header = kit.header(corner)
            self.vdd = kit.CORNERS[corner]["vdd"]
            with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
                f.write(kit.spiceinit())
        if os.environ.get("SIGNOFF_NETLIST"):
            cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        else:
            cells = kit.leaf_netlist(ROOT)
        for name in ("pi", "bias", "dl_stage"):
            if not re.search(r"(?im)^\.subckt\s+%s\s" % name, cells):
                die(f"cell {name} is not in the netlist")
        with open(os.path.join(self.dir, "cells.spice"), "w") as f:
            f.write(cells)
        STAGE_INPUT[:] = stage_inputs(cells)
        PI_INPUT[:] = stage_inputs(cells, "pi")
        self.temp = os.environ.get("SIGNOFF_TEMP") or str(kit.CORNERS[corner]["temp"])
        self.sim_ns = 0.0
        self.steps = 0
        self.retried = []

    def run(self, name, body, t_stop, probes):
        """One transient; a "timestep too small" abort is repeated once at RETRY_STEP."""
        for step in (TSTEP, RETRY_STEP):
            with open(os.path.join(self.dir, name + ".sp"), "w") as f:
                f.write(f"pi bench: {name}\n{self.header}\n.include cells.spice\n{body}"
                        f".tran {step} {t_stop:.7e}\n.control\nrun\n"
                        f"wrdata {name}.dat {' '.join(probes)}\n"
                        "let npts = length(time)\nprint npts\nquit\n.endc\n.end\n")
            p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir,
                               capture_output=True, text=True)
            log = p.stdout + p.stderr
            open(os.path.join(self.dir, name + ".log"), "w").write(log)
            bad = log_failures(p.stdout, p.stderr)
            if not bad and p.returncode == 0:
                break
            if step == TSTEP and any("timestep too small" in l.lower() for l in bad):
                self.retried.append(name)
                continue
            die(f"ngspice failed in {name}: " + "; ".join(bad[:5]))
        m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
        if not m:
            die(f"no step count in {name}")
        raw = np.loadtxt(os.path.join(self.dir, name + ".dat"), ndmin=2)
        t = raw[:, 0]
        if t[-1] < t_stop * 0.999:
            die(f"{name} stopped at {t[-1] * 1e9:.2f} ns of {t_stop * 1e9:.2f} ns")
        self.sim_ns += t_stop * 1e9
        self.steps += int(float(m.group(1)))
        return t, {p: raw[:, 2 * i + 1] for i, p in enumerate(probes)}, log


def source(name, node, pts):
    return f"V{name} {name}_s 0 pwl({' '.join(pts)})\nR{name} {name}_s {node} {{{RSRC}*res_scale}}\n"


def clock(vdd, period, n):
    pts = ["0 0"]
    for i in range(n):
        t = T0 + i * period
        pts += [f"{t:.7e} 0", f"{t + EDGE:.7e} {vdd}", f"{t + period / 2:.7e} {vdd}",
                f"{t + period / 2 + EDGE:.7e} 0"]
    return source("ref", "ref_in", pts)


def codes_pwl(vdd, codes, tchg):
    """c0..c7; codes[k] holds from tchg[k - 1] to tchg[k]."""
    out = ""
    for b in range(8):
        prev = (codes[0] >> b) & 1
        pts = [f"0 {prev * vdd}"]
        for k in range(1, len(codes)):
            v = (codes[k] >> b) & 1
            if v != prev:
                pts += [f"{tchg[k - 1]:.7e} {prev * vdd}", f"{tchg[k - 1] + EDGE:.7e} {v * vdd}"]
                prev = v
        out += source(f"c{b}", f"c{b}", pts)
    return out


def circuit(vdd, band, vctrl, next_stage, with_pi=True):
    """Bias, the tap's stage, the PI and the combiner's input. With next_stage the tap
    drives a whole dl_stage (its delay is the line's stage delay), else that stage's
    input pair alone. Without with_pi the PI is only its input devices, the tap's load."""
    pi = """Xpi t1 vbn vbp b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 out vdp vss pi
Nln ld out vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Nlp ld out vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n
Cwld ld vss {0.15f*wire_scale*cap_scale}
"""
    bits = "".join(source(f"b{i}", f"b{i}", [f"0 {vdd * ((band >> i) & 1)}"]) for i in range(4))
    if next_stage:
        load = """Xs2 t1 t2 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
Nqn q2 t2 vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Nqp q2 t2 vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n
Cwq2 q2 vss {0.15f*wire_scale*cap_scale}
"""
        load += input_pair("t2", "t3")
    else:
        load = input_pair("t1", "t2")
    return f"""vdd vdd 0 {{vdd}}
vss vss 0 0
vdp vdp 0 {{vdd}}
{bits}{source("vc", "vctrl", [f"0 {vctrl:.5f}"])}Cwvc vctrl vss {{1.0f*wire_scale*cap_scale}}
Xbias vctrl vss vss vss b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias
Xs1 ref_in t1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage
{load}{pi if with_pi else input_pair("t1", "pn1", PI_INPUT)}.options method=trap
"""


def input_pair(node, out, devices=None):
    """The next dl_stage's input devices (its gates on `in`, taken from the netlist), or
    the given ones, as the load on node, drains on out, sources on the rails."""
    lines = []
    for words in (STAGE_INPUT if devices is None else devices):
        name, _, _, _, bulk, model, *rest = words
        rail = "vdd" if model.lower().startswith("p") else "vss"
        lines.append(f"{name}{out} {out} {node} {rail} {bulk} {model} {' '.join(rest)}")
    return "\n".join(lines) + f"\nCw{out} {out} vss {{0.15f*wire_scale*cap_scale}}\n"


def stage_inputs(cells, name="dl_stage"):
    """Device lines of a block whose gate is its input `in`."""
    m = re.search(r"(?ims)^\.subckt\s+%s\s.*?^\.ends" % name, cells)
    out = []
    for line in (m.group(0) if m else "").splitlines():
        words = line.split("$")[0].split()
        if len(words) > 6 and words[0][:1].upper() == "N" and words[2] == "in":
            out.append(words)
    if not out:
        die(f"no input devices in {name}")
    return out


# runs

def stage_delay(setup, period, band, vctrl, tag):
    """The rising delay t1 -> t2 of a line stage in its second cycle. The PI is left
    out but for its input devices: it only loads the tap."""
    vdd = setup.vdd
    body = circuit(vdd, band, vctrl, True, with_pi=False) + clock(vdd, period, 2)
    t, v, _ = setup.run(tag, body, T0 + 1.5 * period, ["v(t1)", "v(t2)"])
    a = crossings(t, v["v(t1)"], vdd / 2, True)
    b = crossings(t, v["v(t2)"], vdd / 2, True)
    a = a[a > T0 + period]
    if not len(a) or not len(b[b > a[0]]):
        die(f"{tag}: no second edge through the stage")
    return b[b > a[0]][0] - a[0]


def probe(setup, period, band, vctrl, tag):
    """Code 0 for two and a half cycles, then code 255: the stage delay t1 -> t2 and
    where the tap and output edges fall at both ends of the code range (code 255 in
    cycle HOLD_END; cycle 3 as well, to show how far it had settled)."""
    vdd = setup.vdd
    tchg = [T0 + 2.5 * period]
    body = (circuit(vdd, band, vctrl, True) + clock(vdd, period, HOLD_END + 2)
            + codes_pwl(vdd, [0, 255], tchg)
            + f".meas tran ipi avg i(vdp) from={T0 + 3 * period:.7e} to={T0 + 4 * period:.7e}\n")
    t, v, log = setup.run(tag, body, T0 + (HOLD_END + 1) * period, ["v(t1)", "v(t2)", "v(out)"])
    res = {}
    for code, cyc in ((0, 1), ("early", 3), (255, HOLD_END)):
        lo = T0 + cyc * period
        for rising in (True, False):
            tap = crossings(t, v["v(t1)"], vdd / 2, rising)
            tap = tap[tap >= lo][0]
            nxt = crossings(t, v["v(t2)"], vdd / 2, rising)
            out = crossings(t, v["v(out)"], vdd / 2, rising)
            out = out[out > tap]
            if not len(out):
                die(f"{tag}: no output edge at code {code}")
            res[(code, rising)] = (tap - lo, out[0] - lo)
            if code == 0 and rising:
                res["stage"] = nxt[nxt > tap][0] - tap
    m = re.search(r"^ipi\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        die(f"{tag}: no supply current")
    res["ipi"] = -float(m.group(1))
    return res


def lock_point(setup, period, fghz):
    """The band the start-up picks (the slowest one still early at the fast quarter
    point), then the vctrl that makes a stage T/8."""
    lo, hi, band, early = 0, 15, None, None
    while lo <= hi:
        b = (lo + hi) // 2
        d = stage_delay(setup, period, b, V_SEARCH, f"search{fghz}_{b}")
        print(f"# pi: {fghz} GHz, band {b} at {V_SEARCH} V: stage {d * 1e12:.1f} ps "
              f"(T/8 = {period / 8e-12:.1f} ps)", flush=True)
        if d < period / 8:
            band, early, lo = b, d, b + 1
        else:
            hi = b - 1
    if band is None:
        die(f"{fghz} GHz: no band is early at {V_SEARCH} V")
    pts = [(V_SEARCH, early)]
    v = V_SEARCH - 0.05
    for i in range(LOCK_RUNS):
        d = stage_delay(setup, period, band, v, f"lock{fghz}_{i}")
        pts.append((v, d))
        print(f"# pi: {fghz} GHz, band {band}, vctrl {v:.4f} V: stage {d * 1e12:.1f} ps",
              flush=True)
        if abs(d - period / 8) < LOCK_TOL * period / 8:
            return band, v, probe(setup, period, band, v, f"probe{fghz}")
        (v1, d1), (v2, d2) = pts[-2], pts[-1]
        v = v2 + (period / 8 - d2) * (v2 - v1) / (d2 - d1)
        if not 0.15 < v < 0.55:
            die(f"{fghz} GHz, band {band}: the lock point leaves the window ({v:.3f} V)")
    die(f"{fghz} GHz: no lock point within {LOCK_RUNS} runs")


def ramp(setup, period, band, vctrl, pr, tag):
    """Codes 0..255, one cycle each where a free gap allows it, else two."""
    vdd = setup.vdd
    phases = {}
    for rising in (True, False):
        phases[(rising, "tap")] = sorted(pr[(c, rising)][0] for c in (0, 255))
        phases[(rising, "out")] = sorted(pr[(c, rising)][1] for c in (0, 255))
    free, phase = code_gap(phases, period)
    # one cycle a code only where the DAC settles in the free gap (MIN_FREE); else each
    # code holds two cycles, which the logic also does (it changes a code at most once a
    # logic cycle, four reference periods)
    per = 1 if free >= MIN_FREE else 2
    if per == 2:
        # no free gap in one cycle: the change goes just after the later edge's output
        phase = max(phases[(r, "out")][1] for r in (True, False)) + GUARD
    # a change that moves 8 LSB or more holds its code one cycle longer: the DAC's
    # reference node needs more than one gap to settle from it (at 0.7 GHz too: without
    # the hold, 63 -> 64 read 0.66 LSB and 64 -> 65 1.36 LSB on rising edges at tt, 125 C)
    order = code_order()
    codes, last, prev = [1] * SETTLE, [], 1
    for c in order:
        codes += [c] * (per + (unit_move(prev, c) >= BIG_MOVE))
        last.append(len(codes) - 1)
        prev = c
    tchg = [T0 + (k + 1) * period + phase for k in range(len(codes))]
    bounds = [(tchg[k - 1], tchg[k]) for k in last]
    ncyc = len(codes) + 2
    body = circuit(vdd, band, vctrl, False) + clock(vdd, period, ncyc) + codes_pwl(vdd, codes, tchg)
    t, v, _ = setup.run(tag, body, T0 + ncyc * period, ["v(t1)", "v(out)"])
    curves = {}
    for rising in (True, False):
        try:
            pairs = pair_edges(crossings(t, v["v(t1)"], vdd / 2, rising),
                               crossings(t, v["v(out)"], vdd / 2, rising), bounds, period)
        except ValueError as e:
            die(f"{tag}: {e}")
        for k, (a, b) in enumerate(pairs):
            if b > bounds[k][1] - GUARD / 2 or (per == 1 and a < bounds[k][0] + GUARD / 2):
                die(f"{tag}: code {k}: a code change within {GUARD * 5e11:.0f} ps of a measured edge")
        curves[rising] = by_code(order, [b - a for a, b in pairs])
    return curves, per, free


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    setup = Setup(args.corner)
    curves, ends = {}, {}
    for f in FREQS:
        period = 1 / f
        fghz = f"{f / 1e9:.1f}"
        band, vctrl, pr = lock_point(setup, period, fghz)
        d0 = {r: pr[(0, r)][1] - pr[(0, r)][0] for r in (True, False)}
        d1 = {r: pr[(255, r)][1] - pr[(255, r)][0] for r in (True, False)}
        moved = max(abs(pr[("early", r)][1] - pr[("early", r)][0] - d1[r]) for r in (True, False))
        for rising in (True, False):
            ends[(fghz, "rising" if rising else "falling")] = (period, np.array([d0[rising], d1[rising]]))
        head = (f"# pi: {setup.corner} {setup.temp} C {fghz} GHz: band {band}, vctrl {vctrl:.4f} V, "
                f"stage {pr['stage'] * 1e12:.1f} ps; ")
        print(head + f"code 0/255 rising {d0[True] * 1e12:.1f}/{d1[True] * 1e12:.1f} ps, falling "
              f"{d0[False] * 1e12:.1f}/{d1[False] * 1e12:.1f} ps, span "
              f"{span_pct([d0[True], d1[True]], period):.2f} / {span_pct([d0[False], d1[False]], period):.2f} "
              f"% of T (code 255 moved {moved * 1e12:.3f} ps from cycle 3 to {HOLD_END}); "
              f"PI supply {pr['ipi'] * 1e6:.1f} uA", flush=True)
        if f != RAMP_FREQ:
            continue
        c, per, free = ramp(setup, period, band, vctrl, pr, f"ramp{fghz}")
        for rising, d in c.items():
            curves[(fghz, "rising" if rising else "falling")] = (period, d)
            np.savetxt(os.path.join(setup.dir, f"pi_curve_{fghz}_{'r' if rising else 'f'}.txt"),
                       np.column_stack([np.arange(256), d * 1e12]), fmt=["%d", "%.4f"],
                       header="code delay_ps")
        dr, df = c[True], c[False]
        print(head + f"ramp: delay code 0/128/255 rising {dr[0] * 1e12:.1f}/"
              f"{dr[128] * 1e12:.1f}/{dr[255] * 1e12:.1f} ps, falling {df[0] * 1e12:.1f}/"
              f"{df[128] * 1e12:.1f}/{df[255] * 1e12:.1f} ps; span {span_pct(dr, period):.2f} / "
              f"{span_pct(df, period):.2f} % of T; largest step {step_max(dr) * 1e12:.3f} ps at "
              f"{int(np.argmax(np.abs(np.diff(dr))))} / {step_max(df) * 1e12:.3f} ps at "
              f"{int(np.argmax(np.abs(np.diff(df))))}; {per} cycle(s) a code ({free * 1e12:.0f} ps free)",
              flush=True)
    if setup.retried:
        print(f"# pi: repeated at {RETRY_STEP} after a time-step abort: {' '.join(setup.retried)}")
    fig = figures(curves, ends)
    print(f"span_t_pct = {fig['span_t_pct']:.3f}")
    print(f"step_max_ps = {fig['step_max_ps']:.3f}")
    print(f"nonmono = {fig['nonmono']}")
    print(f"codes = {fig['codes']}")
    print(f"sim_time_ns = {setup.sim_ns:.1f}")
    print(f"steps = {setup.steps}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
