#!/usr/bin/env python3
"""Bench falselock: the transistor detector in forced false states and in true lock, decoded by the RTL"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lib.cpu import cpu_seconds  # noqa: E402
from model import edges  # noqa: E402

DELAY_LINE = os.path.join(ROOT, "spice/delay_line.sp")
WRAPPER = os.path.join(ROOT, "benches/falselock_dec.sv")
RTL = [os.path.join(ROOT, "rtl/fl_decode.sv"), os.path.join(ROOT, "rtl/lock_detect.sv")]

FREQS = (0.7e9, 1.2e9)           # Hz, the reference's ends
SLOW_RAIL, MID, FAST_RAIL = 0.20, 0.35, 0.50   # V, the control window
LOCK_ERR = 5e-12                 # s, the true-lock cases hold D - T beyond +- this
LOCK_AIM = 6.5e-12               # s, aimed at, as the line-only search reads D 1-2 ps off the
                                 # whole case deck (tt, 0.7 GHz, 45 % duty)
LOCK_MAX = 8.5e-12               # s, and within this
DUTIES = (0.45, 0.55)            # reference duty in the true-lock cases
HARMONIC_X = (2.0, 1.7)          # D / T aimed at in the harmonic cases: the harmonic lock,
                                 # and the most margin in 1.5 .. 1.7 (an edge 0.0625 T from
                                 # the sample; at 1.6 edge 7 sits on it)
HARMONIC_MIN = 1.5               # a harmonic state: D / T at least this
STUCK_MAX = 0.5                  # a stuck state: D / T at most this
SHORT_BELOW = 0.89               # the sampling law's short side ends here
EDGE = 15e-12                    # s, source edges
SOURCE = "{200*res_scale}"
MAXSTEP = 5e-12                  # s, largest time step while the line runs
# The kit's model loses Newton now and then at ff (doc/notes/device-limiting.md): a deck
# that stops on the time step runs once more with this largest step.
RETRY_STEP = 2e-12
T_FIRST = 0.4e-9                 # s, the first reference edge: the detector settles from zero
LAG = 60e-12                     # s, the digital side reads this long after a clock edge
SAMPLE_GAP = 0.2e-9              # s, a sampling edge's gates and flop, and margin

CELLS = ("refbuf", "dl_stage", "bias", "pi_load", "tap_load", "fl_detect",
         "DFFASRHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")

# d_cosim (benches/falselock_dec.sv): in = {rst_n, ref, q3..q0},
# out = {clk_div4, line_long, line_short, code_true, s3..s0}, first node the top bit


class BenchError(Exception):
    pass


# --- the sampling law, for the expected code printed beside each case ------------------

def law_code(x):
    """q3..q0 as an int from the detector's sampling law (model/edges.py, fl_code) for a
    line running at D/T = x."""
    try:
        return edges.fl_code(x, 1.0)
    except (ValueError, TypeError) as e:
        raise BenchError(f"no code for D/T = {x}") from e


def code_text(code):
    return format(code, "04b")


# --- reading the decoder ------------------------------------------------------------------

def verdict(short, long_, true):
    """The logic's reading from its three outputs: 'true', 'short' or 'long'. Exactly one
    of them must hold."""
    bits = [bool(short), bool(long_), bool(true)]
    if sum(bits) != 1:
        raise BenchError(f"decoder outputs short={short} long={long_} true={true}: "
                         "not exactly one")
    return ("short", "long", "true")[bits.index(True)]


def score(cases):
    """cases: (kind, reading, samples_agree) with kind in true, harmonic, stuck, noedge.
    A false state is missed when it reads true, reads the wrong side (harmonic must read
    long; stuck and no edge short) or its two samples disagree; a true-lock case is a
    false alarm unless it reads true with agreeing samples. Returns (cases, missed,
    false_alarms), cases being the false states run."""
    want = {"harmonic": "long", "stuck": "short", "noedge": "short"}
    n = missed = alarms = 0
    for kind, reading, agree in cases:
        if reading not in ("true", "short", "long"):
            raise BenchError(f"unknown reading {reading!r}")
        if kind == "true":
            alarms += int(reading != "true" or not agree)
        elif kind in want:
            n += 1
            missed += int(reading != want[kind] or not agree)
        else:
            raise BenchError(f"unknown case kind {kind!r}")
    return n, missed, alarms


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def measures(log):
    """name = value lines of an ngspice log (lower-case names)."""
    if not isinstance(log, str) or not log.strip():
        raise BenchError("empty simulator log")
    out = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*" + NUMBER + r"(?=\s|$)", log):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def need(m, names, what):
    miss = [n for n in names if n not in m or not math.isfinite(m[n])]
    if miss:
        raise BenchError(f"{what}: no {', '.join(miss)} in the log")
    return [m[n] for n in names]


def logic_level(v, vdd):
    """A digital output as read through the bridge: 0 or 1, or an error in between."""
    if not math.isfinite(v):
        raise BenchError(f"output level {v}")
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    raise BenchError(f"output level {v:.3f} V is neither 0 nor 1")


def vvp_arg(path):
    """The compiled decoder as d_cosim's argument: its file name alone, since the deck
    runs in the vvp's folder, because ngspice lowers the case of the netlist and with it
    of a path (a run folder named ci.XT9x by mktemp became ci.xt9x, and Icarus loaded
    nothing: doc/notes/falselock-cosim-path-case.md)."""
    name = os.path.basename(path)
    if name != name.lower() or not re.fullmatch(r"[\w.-]+", name):
        raise BenchError(f"decoder file {name!r}: ngspice would change it")
    return name


def check_log(log, name):
    """ngspice can exit 0 after an abort: read the log. A decoder that d_cosim found with
    no ports (its file not loaded) is an error too."""
    bad = [l for l in log.splitlines()
           if re.search(r"(?i)^\s*error|aborted|timestep too small|simulation\(s\) aborted"
                        r"|failed!|no such vector|cannot open|singular matrix"
                        r"|mismatched xspice/co-simulator", l)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}")


def retry_body(body):
    """The deck with every transient's largest step cut to RETRY_STEP."""
    tran = re.compile(r"^(\.tran 1p \S+ 0 )(\S+)", re.M)
    if not tran.search(body):
        raise BenchError("no transient to run again")
    return tran.sub(lambda m: m.group(1) + f"{RETRY_STEP:.0e}", body)


def read_data(path, ncol):
    """Columns of an ngspice wrdata file (time first, then ncol values)."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    rows = []
    for line in open(path):
        w = line.split()
        if w:
            try:
                rows.append([float(x) for x in w])
            except ValueError:
                raise BenchError(f"{os.path.basename(path)}: unreadable line {line.strip()[:60]!r}")
    if len(rows) < 2 or any(len(r) != 2 * ncol for r in rows):
        raise BenchError(f"{os.path.basename(path)}: not {ncol} columns of data")
    t = [r[0] for r in rows]
    return t, [[r[2 * j + 1] for r in rows] for j in range(ncol)]


def rising(t, v, level, after=0.0):
    """Times at which v rises through level after a time, linearly interpolated."""
    out = []
    for j in range(1, len(t)):
        if t[j] > after and v[j - 1] < level <= v[j]:
            out.append(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))
    return out


def line_delays(t, v0, v8, vdd, first, guess, spacing):
    """t0 to t8 of each edge launched after the first reference edge, each t8 rise paired
    with the t0 rise whose delay lies nearest the guess (within half the edge spacing): a
    slow line started from rest can swallow its first pulse, so rises are not paired by
    count."""
    r0 = rising(t, v0, vdd / 2, after=first)
    if not r0:
        return []
    if r0[0] - first > 0.6 * spacing:
        raise BenchError(f"t0 rose {(r0[0] - first) * 1e12:.0f} ps after the first reference "
                         "edge: the line had not settled")
    out = []
    for b in rising(t, v8, vdd / 2, after=r0[0]):
        a = min(r0, key=lambda a: abs(b - a - guess))
        if abs(b - a - guess) < 0.5 * spacing:
            out.append(b - a)
    return out


# --- lock points ---------------------------------------------------------------------------

def band_delay(table, band, v):
    """Line delay of a band at a control voltage from the measured table
    {(band, vctrl): D}: linear in the band code between the measured bands, log D
    linear in vctrl between the measured points (the starving current's law)."""
    bands = sorted({k for k, _ in table})
    vs = sorted({x for _, x in table})
    if len(bands) < 2 or len(vs) < 2 or len(table) != len(bands) * len(vs):
        raise BenchError("the delay table is not a full grid")
    if not vs[0] - 1e-9 <= v <= vs[-1] + 1e-9:
        raise BenchError(f"vctrl {v} outside the measured {vs[0]}..{vs[-1]} V")

    def at_v(k):
        j = min(max(1, sum(1 for x in vs if x < v)), len(vs) - 1)
        a, b = vs[j - 1], vs[j]
        la, lb = math.log(table[(k, a)]), math.log(table[(k, b)])
        return math.exp(la + (lb - la) * (v - a) / (b - a))

    j = min(max(1, sum(1 for k in bands if k < band)), len(bands) - 1)
    k0, k1 = bands[j - 1], bands[j]
    d0, d1 = at_v(k0), at_v(k1)
    return d0 + (d1 - d0) * (band - k0) / (k1 - k0)


def solve_vctrl(table, band, target, lo=SLOW_RAIL, hi=FAST_RAIL):
    """vctrl in [lo, hi] where the band's modelled delay is target (higher vctrl is
    faster), or None outside its reach."""
    d_lo, d_hi = band_delay(table, band, lo), band_delay(table, band, hi)
    if not d_hi <= target <= d_lo:
        return None
    a, b = lo, hi
    for _ in range(60):
        m = 0.5 * (a + b)
        if band_delay(table, band, m) > target:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


def pick_lock(table, period):
    """The band whose lock point lies nearest the middle of the window, and that point."""
    best = None
    for k in range(16):
        v = solve_vctrl(table, k, period)
        if v is not None and (best is None or abs(v - MID) < abs(best[1] - MID)):
            best = (k, v)
    if best is None:
        raise BenchError(f"no band reaches D = {period * 1e12:.0f} ps in the window")
    return best


def pick_harmonic(table, period, x):
    """A band and vctrl giving D = x T in the window, nearest its middle; else the
    slowest band at the slow rail, when that reaches HARMONIC_MIN; else None."""
    best = None
    for k in range(16):
        v = solve_vctrl(table, k, x * period)
        if v is not None and (best is None or abs(v - MID) < abs(best[1] - MID)):
            best = (k, v)
    if best:
        return best
    if band_delay(table, 15, SLOW_RAIL) >= HARMONIC_MIN * period:
        return 15, SLOW_RAIL
    return None


def pick_stuck(table, period, rail):
    """At a control rail: the slowest band with D <= STUCK_MAX T, else the fastest band
    (the shortest line the rail holds); None when even that is not on the short side."""
    ok = [k for k in range(16) if band_delay(table, k, rail) <= STUCK_MAX * period]
    if ok:
        return max(ok)
    if band_delay(table, 0, rail) < SHORT_BELOW * period:
        return 0
    return None


def secant(points, target):
    """vctrl where D = target from (vctrl, D) points: the line through the two points
    nearest the target."""
    pts = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    if len(pts) < 2 or pts[0][1] == pts[1][1]:
        raise BenchError("the search needs two points of different delay")
    (v0, d0), (v1, d1) = pts
    slope = (d1 - d0) / (v1 - v0)
    if slope >= 0:
        raise BenchError(f"line delay rises with vctrl ({slope:.3e} s/V)")
    return v0 + (target - d0) / slope


# --- decks -----------------------------------------------------------------------------------

def bits(band):
    return [(band >> i) & 1 for i in range(4)]


def level(name, node, value):
    return f"V{name} {name}_s 0 {value}\nR{name} {name}_s {node} {SOURCE}"


def ref_points(rises, period, duty, vdd):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r, 0.0), (r + EDGE, vdd), (r + duty * period, vdd), (r + duty * period + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def line_body(band, vctrl, vdd, detector, ic=None):
    """refbuf, t0's stage, the line, bias on a held vctrl, every tap loaded as in the
    whole deck: a PI's input or its copy (pi_load for both: the same two devices), the
    pfd's input or its copy (tap_load), and the detector's own inverter on t2, t4, t6,
    t8 (or its copy, pi_load, on the odd taps and t0; pi_load on the even taps too when
    the detector is left out). With the detector the run starts from the line's own
    operating point (ic, uic): a latch's state is not fixed by DC, and the whole deck
    found no operating point (as the lock run, doc/notes/loop-operating-point.md)."""
    out = ["Vdd vdd 0 {vdd}",
           level("vc", "vctrl", f"{vctrl:.5f}"),
           "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
           "Xrefbuf ref_in gate ref rline vdd 0 refbuf",
           "Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
           f".include {DELAY_LINE}",
           "Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line"]
    out += [level(f"b{i}", f"b{i}", "{vdd}" if b else "0") for i, b in enumerate(bits(band))]
    for k in range(9):
        out.append(f"Xpl{k} t{k} vdd 0 pi_load")
        out.append(f"Xtl{k} t{k} vdd 0 tap_load")
        if k % 2 or k == 0 or not detector:
            out.append(f"Xpd{k} t{k} vdd 0 pi_load")
    if ic:
        dropped = tuple(f"xpd{k}." for k in (2, 4, 6, 8))
        out += [f".ic v({k})={x:.6g}" for k, x in sorted(ic.items()) if not k.startswith(dropped)]
    else:
        out.append(".nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31")
    return out


def read_op(path):
    """Node voltages of an ngspice ASCII raw file of one operating point."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    lines = open(path).read().splitlines()
    try:
        n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        k = lines.index("Variables:")
        names = [lines[k + 1 + j].split()[1] for j in range(n)]
        v = lines.index("Values:")
        vals = [float(lines[v + 1].split()[1])] + [float(lines[v + 2 + j]) for j in range(n - 1)]
    except (StopIteration, ValueError, IndexError) as e:
        raise BenchError(f"{os.path.basename(path)}: unreadable ({e})")
    return {m[2:-1]: x for m, x in zip(names, vals) if m.startswith("v(") and "#" not in m}


class Bench:
    def __init__(self):
        need_env = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"]
        miss = [k for k in need_env if not os.environ.get(k)]
        if miss:
            raise BenchError("run through signoff: " + ", ".join(miss) + " not set")
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        os.makedirs(self.dir, exist_ok=True)
        header = os.environ["SIGNOFF_HEADER"]
        self.header = open(header).read() if os.path.isfile(header) else header
        cells = os.environ["SIGNOFF_NETLIST"]
        cells = open(cells).read() if os.path.isfile(cells) else cells
        for b in CELLS:
            if not re.search(r"(?im)^\.subckt\s+%s\s" % b, cells):
                raise BenchError(f"the netlist holds no {b}: list it among the bench's cells")
        with open(os.path.join(self.dir, "cells.spice"), "w") as f:
            f.write(cells)
        self.vvp = self.compile_rtl()
        self.sim_ns = 0.0
        self.op_cache = {}

    def compile_rtl(self):
        for tool in ("ngspice", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed: the decoder cannot run")
        out = os.path.join(self.dir, "falselock_dec.vvp")
        p = subprocess.run(["iverilog", "-g2012", "-o", out, WRAPPER] + RTL,
                           capture_output=True, text=True)
        if p.returncode or not os.path.exists(out):
            raise BenchError(f"iverilog: {(p.stdout + p.stderr).strip()[:400]}")
        return out

    def run(self, name, body):
        try:
            return self.run_once(name, body)
        except BenchError as e:
            if "timestep too small" not in str(e).lower():
                raise
            again = retry_body(body)
            print(f"# {name}: stopped on the time step at {MAXSTEP * 1e12:.0f} ps; "
                  f"again at {RETRY_STEP * 1e12:.0f} ps", flush=True)
            return self.run_once(name + "_retry", again)

    def run_once(self, name, body):
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(f"falselock bench: {name}\n{self.header}\n.include cells.spice\n{body}\n.end\n")
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        with open(os.path.join(self.dir, name + ".log"), "w") as f:
            f.write(log)
        if p.returncode:
            raise BenchError(f"{name}: ngspice exit {p.returncode}")
        check_log(log, name)
        return measures(log)

    # line delay of bands 0 and 15 at a control voltage: three stages (driver, stage,
    # load) loaded as the line's taps, one edge per band
    def stage_pair(self, v):
        body, t_stop = stage_deck(v, self.vdd)
        m = self.run(f"stage_{int(round(v * 1000))}", body)
        out = []
        for k in (0, 15):
            d, = need(m, [f"d{k}"], f"stage deck at {v} V")
            if not d > 0:
                raise BenchError(f"stage delay {d} in band {k} at {v} V")
            out.append(8 * d)
        return out

    def line_op(self, band, vctrl):
        """The line's operating point at rest (reference low) at a held vctrl and band:
        the start of every case run (the line alone has one)."""
        key = (band, round(vctrl, 6))
        if key in self.op_cache:
            return self.op_cache[key]
        name = f"op_b{band}_{int(round(vctrl * 1e5))}"
        body = line_body(band, vctrl, self.vdd, False)
        body += [level("in", "ref_in", "0"), level("g", "gate", "0"), ".options method=trap",
                 f".control\nop\nset filetype=ascii\nwrite {name}.raw\nquit\n.endc"]
        self.run(name, "\n".join(body))
        op = read_op(os.path.join(self.dir, name + ".raw"))
        if not {"vbn", "vbp", "t0", "t8"} <= set(op):
            raise BenchError(f"{name}: the operating point lacks the line's nodes")
        self.op_cache[key] = op
        return op

    def line_delay(self, band, vctrl, period, duty, tag):
        """t0 to t8 of the whole line at a held vctrl on a running reference of the given
        duty (the falling edge ahead moves the rising one by a few ps): the mean over its
        third and fourth edges."""
        rises = [T_FIRST + n * period for n in range(4)]
        t_stop = rises[3] + 3.2 * period
        body = line_body(band, vctrl, self.vdd, False)
        body += [f"Vin in_s 0 pwl({ref_points(rises, period, duty, self.vdd)})",
                 f"Rin in_s ref_in {SOURCE}", level("g", "gate", "0"),
                 ".options method=trap",
                 f".tran 1p {t_stop:.6e} 0 {MAXSTEP:.0e}",
                 f".control\nrun\nwrdata line_{tag}.dat v(t0) v(t8)\nquit\n.endc"]
        self.run(f"line_{tag}", "\n".join(body))
        self.sim_ns += t_stop * 1e9
        t, (v0, v8) = read_data(os.path.join(self.dir, f"line_{tag}.dat"), 2)
        d = line_delays(t, v0, v8, self.vdd, T_FIRST, period, period)
        if len(d) < 4:
            raise BenchError(f"line run {tag}: {len(d)} edges passed the line, 4 expected")
        return 0.5 * (d[2] + d[3])


def stage_deck(vctrl, vdd):
    """Bands 0 and 15 in turn: a driver stage, the stage measured and a load stage, each
    output loaded as a line tap (a PI input and the pfd's copy); one rising edge each."""
    guess = {0: 0.25e-9 * (0.35 / vctrl) ** 1.6, 15: 0.75e-9 * (0.35 / vctrl) ** 1.6}
    # the band code changes while the input is high (every inner node low, so a band
    # capacitor joins at its keeper's level), then one falling and one rising edge
    t = 0.1e-9
    src = [(0.0, "{vdd}")]
    code = [[(0.0, "{vdd}" if b else "0")] for b in bits(0)]
    meas = []
    for j, k in enumerate((0, 15)):
        if j:
            for i, b in enumerate(bits(k)):
                code[i] += [(t, code[i][-1][1]), (t + 10e-12, "{vdd}" if b else "0")]
            t += 0.1e-9
        src += [(t, "{vdd}"), (t + EDGE, 0.0)]
        t += 2.5 * guess[k] + 0.1e-9
        src += [(t, 0.0), (t + EDGE, "{vdd}")]
        meas.append(f".meas tran d{k} trig v(a) val={{vdd/2}} rise=1 td={t:.6e} "
                    f"targ v(b) val={{vdd/2}} rise=1 td={t:.6e}")
        t += 2.5 * guess[k] + 0.1e-9
    pw = lambda pts: " ".join(f"{a:.6e} {b}" for a, b in pts)
    body = ["Vdd vdd 0 {vdd}", level("vc", "vctrl", f"{vctrl:.5f}"),
            "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
            f"Vin in_s 0 pwl({pw(src)})", f"Rin in_s in {SOURCE}",
            "Xdrv in a vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
            "Xdut a b vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
            "Xld b c vbn vbp b0 b1 b2 b3 vdd 0 dl_stage"]
    for i in range(4):
        body += [f"Vb{i} b{i}_s 0 pwl({pw(code[i])})", f"Rb{i} b{i}_s b{i} {SOURCE}"]
    for n in "abc":
        body += [f"Xpl{n} {n} vdd 0 pi_load", f"Xtl{n} {n} vdd 0 tap_load", f"Xpd{n} {n} vdd 0 pi_load"]
    body += meas + [".options method=trap", ".nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31",
                    f".tran 1p {t:.6e} 0 {MAXSTEP:.0e}"]
    return "\n".join(body), t


def first_valid(x):
    """Index of the first reference edge whose sample sees every level built from edges
    of a running line: the oldest edge a level reads is index 13, 13 x / 8 periods old."""
    return int(math.ceil(13 * x / 8)) + 1


def case_deck(bench, case):
    """One case: the line at a held vctrl and band (or gated, no edges), the detector,
    and the RTL through d_cosim. The logic's clock (ref / 4, from the source's timing)
    runs through its reset in a quick burst before the reference starts, so that its
    third edge, the first that the synchroniser takes, samples the code at reference
    edge m, which holds the detector's sample of edge m - 1. The reference stops after
    edge m, and the second sample takes the code of edge m one period later: three
    clock edges in between bring the divider round, so the two samples are successive
    samples of the detector (on silicon they lie four periods apart; a held state gives
    the same code at every edge, and three simulated periods a case are saved). The
    logic's clock then runs on in a quick burst while the detector holds its code, and
    the decoder is read after the edge that decides from those two samples alone."""
    vdd, period = bench.vdd, case["period"]
    # a slow line started from rest may swallow its first pulse: one edge more above 1.8 T
    x = case.get("x", 1.0)
    m = first_valid(x) + 1 + int(x > 1.8)
    t0 = T_FIRST
    rises = [t0 + n * period for n in range(m + 1)]
    # the logic's clock: clk_div4 rises at its 2nd, 6th, 10th ... edge after reset
    burst = 9 - m
    if burst < 0:
        raise BenchError(f"sample edge {m} too late for the reset burst")
    # the second sample once edge m's code has passed the sampling flops: the clock's
    # two stages (x T / 4) and its gates and flop, within SAMPLE_GAP
    gap = max(period, x * period / 4 + SAMPLE_GAP)
    t_s1, t_s2 = rises[m], rises[m] + gap
    clk = ([0.02e-9 + i * 0.02e-9 for i in range(burst)] + rises
           + [t_s1 + k * gap / 4 for k in (1, 2, 3)] + [t_s2])
    flush0 = t_s2 + 0.15e-9
    clk += [flush0 + i * 0.04e-9 for i in range(12)]
    t_read = clk[-1] + 0.05e-9
    t_stop = t_read + 0.02e-9
    clk_pts = [(0.0, 0.0)]
    for c in clk:
        clk_pts += [(c, 0.0), (c + 2e-12, vdd), (c + 10e-12, vdd), (c + 12e-12, 0.0)]
    body = line_body(case["band"], case["vctrl"], vdd, True,
                     bench.line_op(case["band"], round(case["vctrl"], 6)))
    body += [f"Vin in_s 0 pwl({ref_points(rises, period, case['duty'], vdd)})",
             f"Rin in_s ref_in {SOURCE}",
             level("g", "gate", "{vdd}" if case["kind"] == "noedge" else "0"),
             f"Ven en_s 0 pwl(0 0 {t0 - 0.1e-9:.4e} 0 {t0 - 0.1e-9 + EDGE:.4e} {vdd})",
             f"Ren en_s en {SOURCE}",
             "Xfl ref t2 t4 t6 t8 vbn vbp b0 b1 b2 b3 en q0 q1 q2 q3 vdd 0 fl_detect",
             "Vrst rst 0 pwl(0 0 5p 0 10p {vdd})",
             "Vclk clk 0 pwl(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in clk_pts) + ")",
             "aadc [rst clk q3 q2 q1 q0] [drst dclk dq3 dq2 dq1 dq0] adcb",
             ".model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
             "adec [drst dclk dq3 dq2 dq1 dq0] [o7 o6 o5 o4 o3 o2 o1 o0] dec",
             f'.model dec d_cosim simulation="ivlng" sim_args=["{vvp_arg(bench.vvp)}"] delay=1e-12',
             "adac [o7 o6 o5 o4 o3 o2 o1 o0] [a7 a6 a5 a4 a3 a2 a1 a0] dacb",
             ".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=2p t_fall=2p)",
             ".options method=trap",
             f".tran 1p {t_stop:.6e} 0 {MAXSTEP:.0e} uic"]
    # the synchronised code after each sample has passed the second flop (the logic
    # clock's 4th and 5th edges; the 5th is the flush's 4th edge)
    for tag, t in (("sa", t_s2 + LAG), ("sb", flush0 + 3 * 0.04e-9 + 0.02e-9)):
        for j in range(4):
            body.append(f".meas tran {tag}{j} find v(a{j}) at={t:.6e}")
    for j, name in ((6, "long"), (5, "short"), (4, "true")):
        body.append(f".meas tran o_{name} find v(a{j}) at={t_read:.6e}")
    body.append(f".control\nrun\nwrdata {case['name']}.dat v(t0) v(t8)\nquit\n.endc")
    return "\n".join(body), t_stop


def run_case(bench, case):
    """Run one case; its reading, the two synchronised samples and the measured D/T."""
    body, t_stop = case_deck(bench, case)
    m = bench.run(case["name"], body)
    vdd = bench.vdd
    sa = [logic_level(v, vdd) for v in need(m, [f"sa{j}" for j in range(4)], case["name"])]
    sb = [logic_level(v, vdd) for v in need(m, [f"sb{j}" for j in range(4)], case["name"])]
    lo, sh, tr = [logic_level(v, vdd) for v in need(m, ["o_long", "o_short", "o_true"], case["name"])]
    code_a = sum(b << j for j, b in enumerate(sa))
    code_b = sum(b << j for j, b in enumerate(sb))
    t, (v0, v8) = read_data(os.path.join(bench.dir, case["name"] + ".dat"), 2)
    d = line_delays(t, v0, v8, vdd, T_FIRST, case["x"] * case["period"], case["period"])
    if case["kind"] == "noedge":
        if d or rising(t, v0, vdd / 2, after=T_FIRST):
            raise BenchError(f"{case['name']}: the gated line passed an edge")
        x = None
        passed = None
    elif case["kind"] == "harmonic" and len(d) < 3:
        # a line this slow narrows its pulses stage by stage and may lose them before t8:
        # the state is still a harmonic one, read at the stage table's D
        x, passed = case["x"], len(d)
    else:
        if len(d) < 3:
            raise BenchError(f"{case['name']}: {len(d)} edges passed the line")
        # the last edge left after the reference stopped: no falling edge ahead of it
        x = sum(d[1:-1]) / (len(d) - 2) / case["period"]
        passed = None
    return dict(case, reading=verdict(sh, lo, tr), code_a=code_a, code_b=code_b,
                x_meas=x, d_meas=None if x is None else x * case["period"], sim_ns=t_stop * 1e9,
                passed=passed)


WORKERS = 2                      # ngspice runs at once (signoff's machine may have two cores)


def parallel(fn, items):
    """fn over items, WORKERS at a time; the first error stops the bench."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(fn, items))


def freq_tag(f):
    return f"{int(round(f / 1e7)):03d}"


def plan(bench, table):
    """The cases of both references: true lock at D = T -+ LOCK_ERR with a 45 and a 55 %
    duty (found on the real line), harmonic at HARMONIC_X, stuck at each control rail,
    and no edges."""
    def search(f):
        """Two runs at the first duty give the slope and the point for T - LOCK_AIM; one
        run at the second duty near T + LOCK_AIM, read along that slope."""
        period, tag = 1 / f, freq_tag(f)
        band, v0 = pick_lock(table, period)
        d0 = bench.line_delay(band, v0, period, DUTIES[0], f"{tag}_a")
        lo, hi = max(v0 - 0.01, SLOW_RAIL), min(v0 + 0.01, FAST_RAIL)
        slope = (band_delay(table, band, hi) - band_delay(table, band, lo)) / (hi - lo)
        step = (period - LOCK_AIM - d0) / slope
        step = math.copysign(max(abs(step), 0.003), step)
        v1 = min(max(v0 + step, SLOW_RAIL), FAST_RAIL)
        d1 = bench.line_delay(band, v1, period, DUTIES[0], f"{tag}_b")
        v_lo = secant([(v0, d0), (v1, d1)], period - LOCK_AIM)
        slope = (d1 - d0) / (v1 - v0)
        v2 = v_lo + 2 * LOCK_AIM / slope
        d2 = bench.line_delay(band, v2, period, DUTIES[1], f"{tag}_c")
        v_hi = v2 + (period + LOCK_AIM - d2) / slope
        return band, [(v0, d0), (v1, d1), (v2, d2)], (v_lo, v_hi), slope

    found = parallel(search, FREQS)
    cases = []
    for f, (band, pts, aims, slope) in zip(FREQS, found):
        period, tag = 1 / f, freq_tag(f)
        print(f"# {f / 1e9:.1f} GHz: lock search in band {band}: "
              + ", ".join(f"{v:.4f} V -> {d * 1e12:.2f} ps" for v, d in pts)
              + f" (duty {DUTIES[0]:.2f}, {DUTIES[0]:.2f}, {DUTIES[1]:.2f})", flush=True)
        for err, duty, v in ((-LOCK_AIM, DUTIES[0], aims[0]), (LOCK_AIM, DUTIES[1], aims[1])):
            if not SLOW_RAIL <= v <= FAST_RAIL:
                raise BenchError(f"lock point {v:.4f} V outside the window")
            cases.append(dict(name=f"true_{tag}_{'m' if err < 0 else 'p'}{int(round(abs(err) * 1e12))}",
                              kind="true", period=period, band=band, vctrl=v, duty=duty,
                              x=1.0, sign=1 if err > 0 else -1, slope=slope))
        taken = {}
        for x in HARMONIC_X:
            got = pick_harmonic(table, period, x)
            if got is None:
                print(f"# {f / 1e9:.1f} GHz: no band reaches D = {HARMONIC_MIN} T in the window: "
                      f"no harmonic case at {x} T", flush=True)
                continue
            k, v = got
            if (k, round(v, 6)) in taken:
                # both aims fell back to the slowest band at the slow rail: one state
                print(f"# {f / 1e9:.1f} GHz: the harmonic case at {x} T is band {k} at {v:.4f} V, "
                      f"the state of the case at {taken[(k, round(v, 6))]} T: run once", flush=True)
                continue
            taken[(k, round(v, 6))] = x
            cases.append(dict(name=f"harm_{tag}_{int(round(x * 10))}", kind="harmonic", period=period,
                              band=k, vctrl=v, duty=0.5, x=band_delay(table, k, v) / period))
        for rail in (SLOW_RAIL, FAST_RAIL):
            k = pick_stuck(table, period, rail)
            if k is None:
                print(f"# {f / 1e9:.1f} GHz: at the {'slow' if rail == SLOW_RAIL else 'fast'} rail "
                      f"even band 0 holds D = {band_delay(table, 0, rail) / period:.2f} T, "
                      f"not short: no stuck case there", flush=True)
                continue
            cases.append(dict(name=f"stuck_{tag}_{int(round(rail * 1000))}", kind="stuck",
                              period=period, band=k, vctrl=rail, duty=0.5,
                              x=band_delay(table, k, rail) / period))
        cases.append(dict(name=f"noedge_{tag}", kind="noedge", period=period, band=band,
                          vctrl=pts[0][0], duty=0.5, x=1.0))
    return cases


CASE_KEYS = ("name", "kind", "period", "band", "vctrl", "duty", "x", "sign", "slope")


def lock_error_ok(r):
    """A true-lock case's D - T lies from LOCK_ERR to LOCK_MAX on its side."""
    return LOCK_ERR <= r["sign"] * (r["d_meas"] - r["period"]) <= LOCK_MAX


def check_reached(r):
    """The forced state was reached: true lock with D - T from LOCK_ERR to LOCK_MAX on its
    side, harmonic at HARMONIC_MIN T or more, stuck on the short side."""
    if r["kind"] == "true" and not lock_error_ok(r):
        raise BenchError(f"{r['name']}: D - T = {(r['d_meas'] - r['period']) * 1e12:+.2f} ps, "
                         f"not {'+' if r['sign'] > 0 else '-'}{LOCK_ERR * 1e12:.0f} to "
                         f"{LOCK_MAX * 1e12:.1f} ps")
    if r["kind"] == "harmonic" and not r["x_meas"] >= HARMONIC_MIN:
        raise BenchError(f"{r['name']}: D/T = {r['x_meas']:.3f}, not a harmonic state")
    if r["kind"] == "stuck" and not r["x_meas"] < SHORT_BELOW:
        raise BenchError(f"{r['name']}: D/T = {r['x_meas']:.3f}, not on the short side")


def main():
    try:
        bench = Bench()
        points = (SLOW_RAIL, MID, FAST_RAIL)
        pairs = parallel(bench.stage_pair, points)
        table = {(k, v): d for v, pair in zip(points, pairs) for k, d in zip((0, 15), pair)}
        print(f"# corner {bench.corner}: line delay from stage runs, band 0 / 15: "
              + ", ".join(f"{v:.3f} V {table[(0, v)] * 1e9:.3f} / {table[(15, v)] * 1e9:.3f} ns"
                          for v in (SLOW_RAIL, MID, FAST_RAIL)), flush=True)
        cases = plan(bench, table)
        starts = sorted({(c["band"], round(c["vctrl"], 6)) for c in cases})
        parallel(lambda k: bench.line_op(*k), starts)
        results = parallel(lambda c: run_case(bench, c), cases)
        # a true-lock case whose D missed its window (the line-only search reads D 1-2 ps
        # off the whole case deck) runs once more, moved along the search's slope
        again = [r for r in results if r["kind"] == "true" and not lock_error_ok(r)]
        for r in again:
            want = r["period"] + r["sign"] * LOCK_AIM
            v = r["vctrl"] + (want - r["d_meas"]) / r["slope"]
            print(f"# {r['name']}: D - T {(r['d_meas'] - r['period']) * 1e12:+.2f} ps, "
                  f"again at {v:.4f} V", flush=True)
            r.update(name=r["name"] + "_again", vctrl=v)
        if again:
            starts = sorted({(c["band"], round(c["vctrl"], 6)) for c in again})
            parallel(lambda k: bench.line_op(*k), starts)
            redo = dict(zip([r["name"] for r in again],
                            parallel(lambda c: run_case(bench, {k: c[k] for k in CASE_KEYS if k in c}),
                                     again)))
            results = [redo.get(r["name"], r) for r in results]
        rows = []
        for r in results:
            check_reached(r)
            agree = r["code_a"] == r["code_b"]
            rows.append((r["kind"], r["reading"], agree))
            xs = "no edges" if r["x_meas"] is None else f"D/T {r['x_meas']:.4f}"
            if r.get("passed") is not None:
                xs += (f" from the stage table (the line passed {r['passed']} edges to t8: "
                       "its pulses died on the way)")
            law = "" if r["x_meas"] is None else f", law {code_text(law_code(r['x_meas']))}"
            extra = (f", D - T {(r['d_meas'] - r['period']) * 1e12:+.2f} ps, duty {r['duty']:.2f}"
                     if r["kind"] == "true" else "")
            print(f"# {r['name']}: {r['kind']}, {1e-9 / r['period']:.1f} GHz, band {r['band']}, "
                  f"vctrl {r['vctrl']:.4f} V, {xs}{extra}{law}; q3..q0 samples "
                  f"{code_text(r['code_a'])} {code_text(r['code_b'])}; logic reads {r['reading']}",
                  flush=True)
        n, missed, alarms = score(rows)
        print("# decoder: rtl/fl_decode.sv and lock_detect's code_true through d_cosim (Icarus)")
        print(f"cases = {n}")
        print(f"missed = {missed}")
        print(f"false_alarms = {alarms}")
    except BenchError as e:
        sys.exit(f"# falselock: {e}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
