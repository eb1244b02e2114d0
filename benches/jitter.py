#!/usr/bin/env python3
"""Bench `jitter`: random jitter of the output clock, from .noise and edge sensitivity"""
import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from lib import kit  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import as_file  # noqa: E402
from model import dll, noise  # noqa: E402

T = 1e-9                # reference period at lock
T0 = 0.2e-9             # first rising reference edge
EDGE = 15e-12           # bench edges
RSRC = 200              # ohm, bench source impedance (times res_scale)
TSTEP = "5p"            # largest step: 200 a cycle
Q_FAST, Q_SLOW = 0.425, 0.275
RAIL_FAST, RAIL_SLOW = 0.50, 0.20
C0_CU = 6.0             # a stage's fixed load in band units (bias.sp's fixed Icp diode)
SEARCH_DV = 0.02        # V, vctrl either side of the lock estimate
SETTLE_TOL = 0.005      # one vctrl reached from below and from above: delays this close
STEP_DV = 0.005         # V, bias steps for the delay sensitivities
KICK_DV = 0.007         # kick size as a share of vdd on the node's capacitance
KICK_SIGMA = 3e-12       # kick width: 0.6 of the largest step keeps its charge exact
KICK_SPAN = (-1.6, 1.2)  # kick window in 10-90 % transition times around the crossing
R_HOLD = 1.0            # ohm, noiseless: holds the node whose noise current is read
SWEEP = "dec 4 1k 100G"
FIT_MAX = 3e9           # white density fitted up to here (the edges' bandwidth)
F_LO = 1e6
# Up/dn overlap in lock: the pfd_overlap row's limit. The pump's current noise reaches
# vctrl only while both are on, and its share scales with this time; a PFD transient
# (kit flops) would cost 12-20 CPU-seconds for a term under 1 % of the variance.
T_ON = 40e-12
PI_MID = 128
# Warm-up cycles before a deck's reference cycle. The first reference edge through
# refbuf differs from the rest by 0.3 ps; at ss the PI carries a tenth of each
# half-period into the next (its 0.39 T delay leaves the mix node short of settling).
LINE_WARM, PI_WARM, COMB_WARM = 2, 4, 2
DRIFT_MAX = 20e-15      # s, an unkicked cycle after the kicks must repeat the reference
MEMORY_TOL = 0.1e-12    # s, a second cycle this far from the settled one marks memory

# Switching nodes of each block on the path of a rising tap edge: (node, kicks, group).
# Inputs are held at their waveform at every bias point, as are `held` nodes and the
# switching nodes left out here because they move an edge by next to nothing (hand runs
# with 5 kicks each, ss: refbuf's rline 0.01 ps). The PI's edge runs n1, ea (the A edge,
# which also starts the B stage), s1 (B's starved stage), eb, mix and out; every one of
# them is kicked.
COMB_INNER = ([f"q{k}" for k in range(8)] + [f"r{k}" for k in (1, 3, 5, 7)]
              + [f"w{m}" for m in range(4)] + ["x01", "x23", "y", "z1", "z2", "xroot.n_m0_d"])
PI_NODES = [("n1", 3, "edge"), ("ea", 3, "edge"), ("s1", 5, "edge"), ("eb", 3, "edge"),
            ("mix", 9, "edge"), ("out", 3, "edge")]
BLOCKS = {
    "refbuf": dict(inputs=["ref_in"], held=["en", "rline"],
                   nodes=[("n1", 3, "edge"), ("n2", 3, "edge"), ("lb", 3, "edge")]),
    "dl_stage": dict(inputs=["in"], held=[], nodes=[("mid", 7, "edge"), ("out", 5, "edge")]),
    "pi": dict(inputs=["in"], held=[], nodes=PI_NODES),
    # a rising output edge through window m (from p2m), a falling one (from p2m+1); the
    # four windows are alike, so each node kind is kicked in all of them
    "combiner": dict(inputs=[f"p{k}" for k in range(8)], held=COMB_INNER + ["clk_out"],
                     nodes=[("q", 3, "rise"), ("w", 3, "rise"), ("x", 3, "rise"),
                            ("y", 3, "rise"), ("z1", 3, "rise"), ("z2", 3, "rise"),
                            ("root", 3, "rise"), ("clk_out", 4, "rise"),
                            ("q", 3, "fall"), ("r", 3, "fall"), ("w", 3, "fall"),
                            ("x", 3, "fall"), ("y", 3, "fall"), ("z1", 3, "fall"),
                            ("z2", 3, "fall"), ("root", 3, "fall"), ("clk_out", 4, "fall")]),
}
SHARED = {"z1", "z2", "root", "clk_out"}  # combiner nodes that every edge of a polarity uses


def comb_node(event, kind):
    """The combiner's node of a kind on the path of event r0..r3 (rising output edge
    from p0, p2, p4, p6) or f0..f3 (falling, from p1, p3, p5, p7)."""
    m = int(event[1])
    k = 2 * m + (event[0] == "f")
    return {"q": f"q{k}", "r": f"r{k}", "w": f"w{m}", "x": "x01" if m < 2 else "x23",
            "root": "xroot.n_m0_d"}.get(kind, kind)


CELLS = ("refbuf", "dl_stage", "bias", "pi", "combiner", "cp", "BUFx12f_ASAP7_75t_R")
JUNCTION = "asej={a}a adej={a}a psej={p}n pdej={p}n"


def die(msg):
    print(f"# jitter: {msg}", file=sys.stderr)
    sys.exit(1)


def say(msg):
    print(f"# {msg}", flush=True)


def dev(name, d, g, s, b, model, nfin, l="21n"):
    """A device with the junction rule of spice/README.md."""
    return (f"{name} {d} {g} {s} {b} {model} nfin={nfin} l={l} "
            + JUNCTION.format(a=918 * nfin, p=95 * nfin))


# --- Set-up and runs -----------------------------------------------------------------

class Bench:
    def __init__(self, corner):
        self.dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/jitter", corner)
        os.makedirs(self.dir, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = as_file(os.environ["SIGNOFF_HEADER"], self.dir, "header.spice")
            self.netlist = as_file(os.environ["SIGNOFF_NETLIST"], self.dir, "cells.spice")
            vdd = os.environ.get("SIGNOFF_VDD")
            if not vdd:
                die("$SIGNOFF_VDD is not set")
            self.vdd = float(vdd)
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            self.header = os.path.join(self.dir, "header.spice")
            self.netlist = os.path.join(self.dir, "cells.spice")
            with open(self.header, "w") as f:
                f.write(kit.header(corner))
            with open(self.netlist, "w") as f:
                f.write(kit.leaf_netlist(ROOT, ["BUFx12f_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R",
                                                "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                                                "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                                                "NOR2xp33_ASAP7_75t_R", "BUFx2_ASAP7_75t_R",
                                                "AND2x2_ASAP7_75t_R"]))
            with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
                f.write(kit.spiceinit())
            self.vdd = kit.CORNERS[corner]["vdd"]
            self.corner = corner
        self.text = open(self.netlist).read()
        self.cpu = {}
        for cell in CELLS:
            self.ports(cell)
        # each block's input load as the netlist gives it: the tap drives a PI and the
        # next stage, the PI drives the combiner
        self.loads = {"pi": input_load(self.text, "pi", "in"),
                      "dl_stage": input_load(self.text, "dl_stage", "in"),
                      "combiner": input_load(self.text, "combiner", "p0")}
        say("input loads: " + "; ".join(
            f"{c} " + ", ".join(f"{m} {n}" for _, _, m, n, _ in d) for c, d in self.loads.items()))

    def ports(self, cell):
        m = re.search(r"(?im)^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % re.escape(cell), self.text)
        if not m:
            die(f"cell {cell} is not in the netlist")
        return m.group(1).replace("\n+", " ").split()

    def inst(self, name, cell, **conn):
        """X line by port name; vdd and vss by default, every other port must be named."""
        nets = []
        for p in self.ports(cell):
            key = p.lower()
            if key in conn:
                nets.append(conn[key])
            elif key in ("vdd", "vss"):
                nets.append(key)
            else:
                die(f"{cell}: port {p} is not connected by the bench")
        return f"{name} {' '.join(nets)} {cell}"

    def ngspice(self, name, body):
        """One deck: (exit code, log); its CPU seconds add up in self.cpu (a rerun to its first)."""
        with open(os.path.join(self.dir, name + ".sp"), "w") as f:
            f.write(f"jitter bench: {name}\n.include {self.header}\n.include {self.netlist}\n"
                    f"{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir,
                           capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = self.cpu.get(name, 0.0) + (after.ru_utime + after.ru_stime
                                                    - before.ru_utime - before.ru_stime)
        log = p.stdout + p.stderr
        with open(os.path.join(self.dir, name + ".log"), "w") as f:
            f.write(log)
        return p.returncode, log

    def run(self, name, body):
        """Run a deck; any error, abort or missing output fails the bench. A transient
        whose operating point is not found from the plain start (the reworked PI's decks,
        doc/notes/jitter-pi-operating-point.md) is run once more with every node's DC
        operating point, from an `op` of the same circuit, as its .nodeset: a start
        point only, the transient still solves its own."""
        code, log = self.ngspice(name, body)
        bad = log_errors(log)
        if bad and "\ntran " in body and OP_FAILED.search(log):
            circuit = body[:body.index(".control")]
            code, op_log = self.ngspice(name + "_op", circuit + ".control\nop\nprint all\n.endc")
            if code != 0 or log_errors(op_log):
                die(f"no operating point for {name}: "
                    + "; ".join(log_errors(op_log)[:4] or [f"exit {code}"]))
            say(f"{name}: no operating point from the plain start; run again from the "
                f"DC operating point as .nodeset")
            code, log = self.ngspice(name, nodeset(op_values(op_log)) + "\n" + body)
            bad = log_errors(log)
        if code != 0 or bad:
            die(f"ngspice failed in {name}: " + "; ".join(bad[:4] or [f"exit {code}"]))
        return log

    def wave(self, name, t_stop):
        data = read_wrdata(os.path.join(self.dir, name + ".dat"))
        if data["time"][-1] < t_stop * 0.999:
            die(f"{name} stopped at {data['time'][-1] * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")
        return data


OP_FAILED = re.compile(r"(?i)transient op failed|operating point could not be simulated")


def op_values(log):
    """Node voltages printed by `print all` after `op`: device-internal nodes and branch
    currents left out. None found fails."""
    out = {}
    for m in re.finditer(r"(?m)^([A-Za-z0-9_.]+)\s+=\s+([-+0-9.eE]+)\s*$", log):
        out[m.group(1)] = float(m.group(2))
    if not out:
        die("the operating point printed no node voltage")
    return out


def nodeset(values, per_line=6):
    items = [f"v({n})={v:.6g}" for n, v in values.items()]
    return "\n".join((".nodeset " if i == 0 else "+ ") + " ".join(items[i:i + per_line])
                     for i in range(0, len(items), per_line))


def log_errors(log):
    return [l for l in log.splitlines()
            if re.search(r"(?i)\berror\b|aborted|timestep too small|fatal|no such vector", l)]


def read_wrdata(path):
    """wrdata columns (time, v1, time, v2, ...) with the names from the `.names` file."""
    if not os.path.isfile(path) or not os.path.isfile(path + ".names"):
        die(f"missing output {os.path.basename(path)}")
    names = open(path + ".names").read().split()
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        die(f"garbled output {os.path.basename(path)}: {e}")
    if raw.shape[1] != 2 * len(names) or raw.shape[0] < 2 or not np.all(np.isfinite(raw)):
        die(f"garbled output {os.path.basename(path)}: {raw.shape} for {len(names)} vectors")
    out = {"time": raw[:, 0]}
    for i, n in enumerate(names):
        out[n] = raw[:, 2 * i + 1]
    return out


def wrdata(name, vectors):
    """Control lines that write vectors and their names."""
    return (f"wrdata {name}.dat {' '.join(vectors)}\n"
            f"echo {' '.join(vectors)} > {name}.dat.names\n")


# --- Waveform arithmetic ---------------------------------------------------------------

def crossings(t, v, thr, rising=True):
    s = v - thr
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def per_cycle(times, n_cycles, lo=T0, period=T):
    """One crossing a cycle, [lo + n T, lo + (n + 1) T); a missing or extra one fails."""
    out = []
    for n in range(n_cycles):
        c = times[(times >= lo + n * period) & (times < lo + (n + 1) * period)]
        if len(c) != 1:
            die(f"cycle {n}: {len(c)} crossings where one was expected")
        out.append(c[0])
    return np.array(out)


def edge_in(t, v, vdd, lo, hi):
    """The last crossing of vdd/2 in [lo, hi), either way: (time, rising, 10-90 % time),
    or None. The last one, because at a slow corner the next event's edge may reach the
    first nodes before this event's output has switched."""
    found = sorted((c, rising) for rising in (True, False)
                   for c in crossings(t, v, vdd / 2, rising) if lo <= c < hi)
    if not found:
        return None
    c, rising = found[-1]
    lo10 = crossings(t, v, 0.1 * vdd, rising)
    hi90 = crossings(t, v, 0.9 * vdd, rising)
    if rising:
        a, b = lo10[lo10 <= c], hi90[hi90 >= c]
    else:
        a, b = hi90[hi90 <= c], lo10[lo10 >= c]
    width = (b[0] if len(b) else c) - (a[-1] if len(a) else c)
    return c, rising, max(width, 2e-12)


def kick_offsets(width, n, following, tc):
    """n kick times around a node's crossing, from KICK_SPAN[0] of its transition before
    it to KICK_SPAN[1] after it or on to the end of the next node's transition (a node
    still moves the edge until the node it drives has switched). They are spaced as
    |u|^1.5 for u evenly from -1 to 1, closer near the crossing where the sensitivity
    peaks: against 17 to 29 even kicks a node (hand runs at tt and ss), this puts the
    line's and the PI's variance within 3 % with the counts of BLOCKS; even spacing was
    5 to 9 % off."""
    start, end = KICK_SPAN[0] * width, KICK_SPAN[1] * width
    if following is not None:
        end = max(end, following[0] - tc + 0.5 * following[1])
    u = np.linspace(-1, 1, n)
    return np.where(u < 0, start, end) * np.abs(u) ** 1.5


def kick_source(name, node, t_kick, q):
    """Charge q into node as a Gaussian pulse centred on t_kick. A behavioural source sets
    no breakpoint, so the time grid stays the same in every cycle and the shift is not
    buried under the grid's own error (a PWL pulse moved unkicked edges by up to 0.24 ps)."""
    a = q / (np.sqrt(2 * np.pi) * KICK_SIGMA)
    return f"B{name} 0 {node} I = {a:.6e}*exp(-0.5*((time-{t_kick:.7e})/{KICK_SIGMA:.3e})^2)"


def shifts(out_edges, kicks, ref=1):
    """Edge shift of each kicked cycle against the reference cycle."""
    return np.array([out_edges[n] - out_edges[ref] - (n - ref) * T for n in kicks])


# --- Deck pieces ---------------------------------------------------------------------

def level(name, node, v):
    return f"V{name} {name}_s 0 {v}\nR{name} {name}_s {node} {{{RSRC}*res_scale}}"


def steps(name, node, values, times):
    """DC level values[i] from times[i - 1] on, through the source impedance."""
    pts = [f"0 {values[0]}"]
    for t, a, b in zip(times, values[:-1], values[1:]):
        if a != b:
            pts += [f"{t:.7e} {a}", f"{t + EDGE:.7e} {b}"]
    return (f"V{name} {name}_s 0 PWL({' '.join(pts)})\n"
            f"R{name} {name}_s {node} {{{RSRC}*res_scale}}")


def clock(name, node, vdd, n, delay=0.0):
    """Rising edges at T0 + delay + k T (k = 0..n-1), 50 % duty, 15 ps edges."""
    pts = ["0 0"]
    for k in range(n):
        t = T0 + delay + k * T
        pts += [f"{t:.7e} 0", f"{t + EDGE:.7e} {vdd}", f"{t + T / 2:.7e} {vdd}",
                f"{t + T / 2 + EDGE:.7e} 0"]
    return (f"V{name} {name}_s 0 PWL({' '.join(pts)})\n"
            f"R{name} {name}_s {node} {{{RSRC}*res_scale}}")


def subckt_lines(text, cell):
    """The device and instance lines of a cell in the netlist, continuations joined and
    comments cut; a cell that is not there fails."""
    m = re.search(r"(?ims)^\.subckt\s+%s\s.*?^\.ends" % re.escape(cell), text)
    if not m:
        die(f"cell {cell} is not in the netlist")
    body = re.sub(r"\n\+", " ", m.group(0)).splitlines()[1:-1]
    return [l.split("$")[0].split() for l in body if l.strip() and l.strip()[0] not in "*."]


def cell_nodes(text, cell):
    """Every net of a cell: its ports and the terminals of its devices and instances."""
    nets = set(p.lower() for p in re.search(
        r"(?im)^\.subckt\s+%s\s+(.*)" % re.escape(cell),
        re.sub(r"\n\+", " ", text)).group(1).split())
    for w in subckt_lines(text, cell):
        kind = w[0][0].upper()
        if kind == "N":
            nets.update(x.lower() for x in w[1:5])
        elif kind in "RCLVIBE":
            nets.update(x.lower() for x in w[1:3])
        elif kind == "X":
            nets.update(x.lower() for x in w[1:-1] if "=" not in x)
    return nets


def missing_nodes(text, cell, names):
    """The names that are not nets of the cell."""
    nets = cell_nodes(text, cell)
    return [n for n in names if n.lower() not in nets]


def input_load(text, cell, port):
    """The devices of a cell whose gate is its port, from the netlist: (name, rail,
    model, nfin, l). The bench copies them as that cell's input load (load_lines)."""
    lines = []
    for w in subckt_lines(text, cell):
        if w[0][0].upper() != "N" or len(w) < 6 or w[2].lower() != port:
            continue
        par = dict(x.lower().split("=", 1) for x in w[6:] if "=" in x)
        if "nfin" not in par or "l" not in par:
            die(f"{cell}: device {w[0]} on {port} has no nfin or l")
        rail = "vdd" if w[5].lower().startswith("p") else "vss"
        lines.append((w[0], rail, w[5], int(float(par["nfin"])), par["l"]))
    if not lines:
        die(f"{cell}: no device has its gate on {port}")
    return lines


def load_lines(devices, tag, node, drain):
    """Input devices on node: same model, fins and length, drains on `drain` with its
    wire load, sources and bulks on their rails, the junction rule."""
    return "\n".join([dev(f"N{tag}{name}", drain, node, rail, rail, model, nfin, l)
                      for name, rail, model, nfin, l in devices]
                     + [f"C{tag}{drain} {drain} vss {{0.15f*wire_scale*cap_scale}}"])


def pi_input_load(b, name, node):
    """A tap's PI input: the PI's devices on its `in` port (spice/pi.sp)."""
    return load_lines(b.loads["pi"], f"li{name}", node, f"ld{name}")


def stage_input_load(b, name, node):
    """The next stage's input pair: dl_stage's devices on its `in` port."""
    return load_lines(b.loads["dl_stage"], f"lx{name}", node, f"nx{name}")


def band_levels(band, vdd):
    return "\n".join(level(f"b{i}", f"b{i}", vdd * ((band >> i) & 1)) for i in range(4))


def code_levels(code, vdd):
    return "\n".join(level(f"c{i}", f"c{i}", vdd * ((code >> i) & 1)) for i in range(8))


def tran(t_stop, vectors, name):
    return (f".options method=trap\n.control\ntran 1p {t_stop:.7e} 0 {TSTEP}\n"
            + wrdata(name, vectors) + ".endc")


def line_circuit(b, vdd, bias_lines):
    """refbuf -> t0 -> three line stages; every tap with its PI input; the stage under
    test is x2 (t1 -> t2), the next stage x3 loads it."""
    s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", bias_lines, level("gate", "gate", 0),
         b.inst("Xrb", "refbuf", ref_in="ref_in", gate="gate", ref="ref", rline="t0"),
         pi_input_load(b, "r", "ref")]
    for k in range(3):
        s.append(b.inst(f"X{k + 1}", "dl_stage", **{"in": f"t{k}", "out": f"t{k + 1}",
                                                  "vbn": "vbn", "vbp": "vbp", "b0": "b0",
                                                  "b1": "b1", "b2": "b2", "b3": "b3"}))
    for k in range(4):
        s.append(pi_input_load(b, f"t{k}", f"t{k}"))
    s.append(stage_input_load(b, "t3", "t3"))
    return "\n".join(s)


LINE_WAVES = ["v(ref_in)", "v(xrb.n1)", "v(xrb.n2)", "v(xrb.lb)", "v(xrb.en)", "v(t0)",
              "v(t1)", "v(x2.mid)", "v(t2)", "v(t3)"]
# block-local node -> the deck's vector, per block instance
LINE_MAP = {"refbuf": {"ref_in": "v(ref_in)", "n1": "v(xrb.n1)", "n2": "v(xrb.n2)",
                       "lb": "v(xrb.lb)", "en": "v(xrb.en)", "rline": "v(t0)"},
            "dl_stage": {"in": "v(t1)", "mid": "v(x2.mid)", "out": "v(t2)"}}


# --- Lock point ----------------------------------------------------------------------

def search_run(b, band, vlist, tag):
    """Line with the bias block, one reference edge at each vctrl in vlist (edge 0 warms
    up at vlist[0]): the stage delay t1 -> t2 and vbn, vbp at every edge."""
    vdd = b.vdd
    values = [vlist[0]] + list(vlist)
    n = len(values)
    times = [T0 + (k - 0.4) * T for k in range(1, n)]
    body = "\n".join([
        line_circuit(b, vdd, "\n".join([
            steps("vc", "vctrl", values, times), level("vsel", "vsel", 0),
            level("ven", "ven", 0), band_levels(band, vdd),
            b.inst("Xbias", "bias", vctrl="vctrl", vc_sel0="vsel", vc_sel1="vsel",
                   vc_en="ven", b0="b0", b1="b1", b2="b2", b3="b3", vbn="vbn", vbp="vbp",
                   icp_n="icpn", icp_p="icpp")])),
        clock("ref", "ref_in", vdd, n),
        tran(T0 + n * T, ["v(t1)", "v(t2)", "v(vbn)", "v(vbp)"], tag)])
    b.run(tag, body)
    w = b.wave(tag, T0 + n * T)
    t1 = per_cycle(crossings(w["time"], w["v(t1)"], vdd / 2), n)
    t2 = per_cycle(crossings(w["time"], w["v(t2)"], vdd / 2), n, lo=T0 + 0.05e-9)
    at = T0 + np.arange(n) * T
    vbn = np.interp(at, w["time"], w["v(vbn)"])
    vbp = np.interp(at, w["time"], w["v(vbp)"])
    return (t2 - t1)[1:], vbn[1:], vbp[1:]


def lock_point(b):
    """Band and vctrl at which a stage delays T/8. The band is the slowest one still
    early at the fast quarter point, as the band search picks it; bands are compared by
    their load, C0 + k Cu, and every choice is checked on its own run, whose figure
    overrules the load ratio's estimate. vctrl, K_DL and
    the biases come from a parabola through a run's three vctrl values once they
    bracket the lock point."""
    target = T / 8
    band = 4
    d, _, _ = search_run(b, band, [Q_SLOW, 0.35, Q_FAST], "search0")
    say(f"corner {b.corner}: band {band}, stage delay at {Q_SLOW}/0.35/{Q_FAST} V: "
        + "/".join(f"{x * 1e12:.1f}" for x in d) + " ps")
    ratio = lambda k, k0: (C0_CU + k) / (C0_CU + k0)  # noqa: E731
    early = [k for k in range(16) if d[2] * ratio(k, band) < target]
    if not early:
        die("no band is early at the fast quarter point")
    new = max(early)
    v = float(np.interp(target, (d * ratio(new, band))[::-1], [Q_FAST, 0.35, Q_SLOW]))
    band = new
    late = set()    # bands measured late at the fast quarter point: never moved back into
    for attempt in range(4):
        vs = [v - SEARCH_DV, v, v + SEARCH_DV]
        d, vbn, vbp = search_run(b, band, vs + [v], f"search{attempt + 1}")
        if abs(d[3] - d[1]) > SETTLE_TOL * d[1]:
            die(f"the bias had not settled: {d[1] * 1e12:.3f} / {d[3] * 1e12:.3f} ps at one vctrl")
        slope = (d[2] - d[0]) / (2 * SEARCH_DV)
        if slope >= 0:
            die(f"band {band}: the stage delay does not fall as vctrl rises")
        at_fast = d[1] + slope * (Q_FAST - v)
        say(f"band {band}, vctrl {v:.4f} V: stage delay {d[1] * 1e12:.2f} ps "
            f"(T/8 {target * 1e12:.2f}), {slope * 1e12:.1f} ps/V a stage, "
            f"{at_fast * 1e12:.2f} ps at the fast quarter point")
        move = 0
        if at_fast >= target:
            late.add(band)
        if at_fast >= target and band > 0:
            move = -1
        elif band < 15 and band + 1 not in late and at_fast * ratio(band + 1, band) < target:
            move = 1
        if move:
            r = ratio(band + move, band)
            v = v + (target - d[1] * r) / (slope * r)
            band += move
            continue
        # the lock point by a parabola through the three delays, once they bracket it
        x = np.array(vs) - v
        roots = sorted((r.real for r in np.roots(np.polyfit(x, d[:3] - target, 2))
                        if abs(r.imag) < 1e-12 and abs(r.real) <= SEARCH_DV), key=abs)
        if roots:
            def at(y, der=0):
                return float(np.polyval(np.polyder(np.polyfit(x, y[:3], 2), der), roots[0]))
            say(f"lock by interpolation: vctrl {v + roots[0]:.4f} V")
            return dict(band=band, vctrl=v + roots[0], kdl=8 * at(d, 1), vbn=at(vbn),
                        vbp=at(vbp), dvbn=at(vbn, 1), dvbp=at(vbp, 1))
        v = v + (target - d[1]) / slope
        if not RAIL_SLOW <= v <= RAIL_FAST:
            die(f"band {band} locks outside the vctrl window ({v:.3f} V)")
    die("the band and vctrl did not converge on the lock point")


# --- Kicked transients -----------------------------------------------------------------

class KickDeck:
    """A deck whose switching nodes are kicked, one kick an output event and cycle.

    events: {event: (input vector, output vector, output rising, group)}, in time order
    within a cycle; blocks: {block: (instance, {local node: vector})}; node(event, kind)
    names the node of a kind on an event's path; circuit(kicks, n, stepped) gives the
    deck body for n cycles. Cycle `warm` is the reference; the reference run's later
    cycles may carry the deck's bias steps (stepped=True).
    """

    def __init__(self, b, name, circuit, events, blocks, vectors, ref_cycles=2, warm=1,
                 node=lambda event, kind: kind):
        self.b, self.name, self.circuit = b, name, circuit
        self.events, self.blocks, self.vectors = events, blocks, vectors
        self.ref_cycles, self.warm, self.node = ref_cycles, warm, node
        self.entries = []       # one a node kind and group
        # a node the block does not have fails here, before any run
        for block, (prefix, vec) in blocks.items():
            inner = [v[len(prefix) + 3:-1] for v in vec.values()
                     if v.lower().startswith(f"v({prefix.lower()}.")]
            gone = missing_nodes(b.text, block, [n for n in inner if "." not in n])
            if gone:
                die(f"{name} deck: {block} has no node {', '.join(gone)}")

    def event_edges(self, w, n):
        """(input, output) crossing of every event in every cycle: the output is the
        first one of its polarity after the input."""
        out = {}
        vdd = self.b.vdd
        for ev, (vin, vout, rising, _) in self.events.items():
            tin = per_cycle(crossings(w["time"], w[vin], vdd / 2), n)
            tout = crossings(w["time"], w[vout], vdd / 2, rising)
            after = []
            for t in tin:
                c = tout[(tout > t) & (tout < t + T / 2)]
                if not len(c):
                    die(f"{self.name}: no output edge after the input of event {ev}")
                after.append(c[0])
            out[ev] = (tin, np.array(after))
        return out

    def reference(self):
        """Unkicked run: each node's edge in every event of the reference cycle, and the
        kick times. The reference cycle must repeat the one before it."""
        n = self.ref_cycles
        tag = f"{self.name}_ref"
        stop = T0 + n * T + T / 2   # the last cycle's late outputs land after it
        self.b.run(tag, self.circuit([], n, stepped=True) + "\n" + tran(stop, self.vectors, tag))
        self.w = w = self.b.wave(tag, stop)
        vdd = self.b.vdd
        edges = self.event_edges(w, n)
        ref = self.warm
        self.memory = 0.0
        for ev, (tin, tout) in edges.items():
            delay = tout - tin
            if abs(delay[ref] - delay[ref - 1]) > DRIFT_MAX:
                die(f"{self.name}: event {ev} still moves "
                    f"{(delay[ref] - delay[ref - 1]) * 1e15:.0f} fs a cycle after {ref} cycles")
            self.memory = max(self.memory, abs(delay[1] - delay[ref]))
        # a deck whose second cycle still differs from its settled one carries part of an
        # edge into the next: its kicks go every other cycle, and the cycle after each
        # kick shows that part
        self.stride = 2 if self.memory > MEMORY_TOL else 1
        io = {ev: (tin[ref], tout[ref]) for ev, (tin, tout) in edges.items()}
        every_out = np.concatenate([tout for _, tout in edges.values()])
        for block, (_, vec) in self.blocks.items():
            for kind, kicks, group in BLOCKS[block]["nodes"]:
                evs = [ev for ev, spec in self.events.items() if spec[3] == group]
                if not evs:
                    continue
                e = dict(block=block, node=kind, event=group, kicks=kicks, events=evs,
                         shared=kind in SHARED, tc={})
                for ev in evs:
                    t_in, t_out = io[ev]
                    # from shortly before the event's input, after any earlier output
                    lo = max([t_in - 40e-12] + [o + 1e-12 for o in every_out if o < t_in])
                    local = self.node(ev, kind)
                    got = edge_in(w["time"], w[vec[local]], vdd, lo, t_out + 5e-12)
                    if got is None:
                        die(f"{self.name}: {block} node {local} has no edge in event {ev}")
                    e["tc"][ev] = got[0]
                    if ev == evs[0]:
                        e["rising"], e["width"] = got[1], got[2]
                    elif got[1] != e["rising"]:
                        die(f"{self.name}: {block} node {local} switches the other way in "
                            f"event {ev} than in {evs[0]}")
                self.entries.append(e)
        for e in self.entries:
            first = e["events"][0]
            after = [(o["tc"][first], o["width"]) for o in self.entries
                     if o["event"] == e["event"] and o["block"] == e["block"]
                     and o["tc"][first] > e["tc"][first]]
            tau = kick_offsets(e["width"], e["kicks"], min(after) if after else None,
                               e["tc"][first])
            # no kick before the previous cycle's output edge of any of its events
            floor = max(io[ev][1] - T - e["tc"][ev] for ev in e["events"]) + 10e-12
            e["tau"] = np.maximum(tau, floor)
            if len(np.unique(e["tau"])) < len(tau):
                die(f"{self.name}: {e['node']} has no room for its kicks after the "
                    f"previous cycle's output edge")
        return w

    def bias_points(self, block, entry):
        """Every held node's voltage at each kick time of entry, in its first event."""
        _, vec = self.blocks[block]
        spec = BLOCKS[block]
        first = entry["events"][0]
        held = list(dict.fromkeys(spec["inputs"] + spec["held"]
                                  + [self.node(first, k) for k, _, _ in spec["nodes"]
                                     if self.node(first, k) in vec]))
        at = entry["tc"][first] + entry["tau"]
        return {n: np.interp(at, self.w["time"], self.w[vec[n]]) for n in held}

    def kicked(self):
        """One run: every entry's kicks spread over its group's events and the cycles;
        the shift per charge h(tau) goes into each entry."""
        slots = {}
        for i, e in enumerate(self.entries):
            slots.setdefault(e["event"], []).extend((i, j) for j in range(len(e["tau"])))
        per = {g: [ev for ev, spec in self.events.items() if spec[3] == g] for g in slots}
        n_kick = max(-(-len(p) // len(per[g])) for g, p in slots.items())
        ref, stride = self.warm, self.stride
        n = ref + 1 + stride * n_kick + 1      # warm-up, reference, kicks, one more reference
        sources, where = [], {}
        for g, p in slots.items():
            for slot, (i, j) in enumerate(p):
                e = self.entries[i]
                ev = per[g][slot % len(per[g])]
                cycle = ref + 1 + stride * (slot // len(per[g]))
                prefix, vec = self.blocks[e["block"]]
                node = node_name(prefix, self.node(ev, e["node"]), vec)
                t_k = e["tc"][ev] + (cycle - ref) * T + e["tau"][j]
                sources.append(kick_source(f"k{g}{slot}", node, t_k, e["q"]))
                where[(i, j)] = (ev, cycle)
        tag = f"{self.name}_kick"
        vectors = sorted({v for spec in self.events.values() for v in spec[:2]})
        stop = T0 + n * T + T / 2
        self.b.run(tag, self.circuit(sources, n) + "\n" + tran(stop, vectors, tag))
        w = self.b.wave(tag, stop)
        outs = {ev: tout for ev, (_, tout) in self.event_edges(w, n).items()}
        for ev, edges in outs.items():
            drift = edges[-1] - edges[ref] - (n - 1 - ref) * T
            if abs(drift) > DRIFT_MAX:
                die(f"{self.name}: an unkicked cycle moved {drift * 1e15:.1f} fs "
                    f"from the reference (event {ev})")
        for i, e in enumerate(self.entries):
            e["h"] = np.array([shifts(outs[where[(i, j)][0]], [where[(i, j)][1]], ref)[0]
                               for j in range(len(e["tau"]))]) / e["q"]
            e["h_next"] = np.zeros_like(e["h"])
            if stride == 2:
                e["h_next"] = np.array([shifts(outs[where[(i, j)][0]], [where[(i, j)][1] + 1],
                                               ref)[0] for j in range(len(e["tau"]))]) / e["q"]
        return n


def node_name(prefix, node, vec):
    """The deck's name of a block's node: its port's net, or the instance path."""
    v = vec.get(node)
    if v:
        return v[2:-1]
    return f"{prefix}.{node}"


# --- .noise at the bias points -----------------------------------------------------------

def noise_run(b, block, static, deck, entries):
    """The block alone, with every held node forced through R_HOLD (noiseless) and the
    static ports at their DC levels. For each entry and kick time: the current noise
    density into the node, fitted as a / f + b; at the crossing, the node's capacitance.
    """
    held = list(deck.bias_points(block, entries[0]))
    ports = [p.lower() for p in b.ports(block)]
    conn, lines = {}, ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for p in ports:
        if p in ("vdd", "vss"):
            continue
        conn[p] = f"p_{p}"
        if p in static:
            lines.append(f"Vs_{p} p_{p} 0 {static[p]}")
    lines.append(b.inst("Xb", block, **conn))
    net = {}
    for i, n in enumerate(held):
        net[n] = f"p_{n}" if n in ports else f"xb.{n}"
        lines.append(f"Vf{i} f{i} 0 dc 0 ac 0\nRf{i} f{i} {net[n]} {R_HOLD} noisy=0")
    # a plain Newton start fails at these forced points and falls back on gmin stepping
    ctl = [".options noopiter", ".control"]
    index = {n: i for i, n in enumerate(held)}
    files = []
    for k, e in enumerate(entries):
        pts = deck.bias_points(block, e)
        node = deck.node(e["events"][0], e["node"])
        x = index[node]
        centre = int(np.argmin(np.abs(e["tau"])))
        for j in range(len(e["tau"])):
            for n, i in index.items():
                ctl.append(f"alter vf{i} dc = {pts[n][j]:.6f}")
            if j == centre:
                ctl += [f"alter vf{x} acmag = 1", "ac lin 1 1e9 1e9",
                        f"let cx = abs(imag(i(vf{x}))) / (2 * pi * 1e9)", f"print cx",
                        f"alter vf{x} acmag = 0"]
            name = f"nz_{block}_{k}_{j}"
            ctl += [f"noise v(f{x}, {net[node]}) vf{x} {SWEEP}", "setplot previous",
                    f"wrdata {name}.dat onoise_spectrum",
                    f"echo onoise_spectrum > {name}.dat.names", "destroy all"]
            files.append((k, j, name))
    ctl.append(".endc")
    log = b.run(f"noise_{block}", "\n".join(lines + ctl))
    caps = [float(x) for x in re.findall(r"^cx\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(caps) != len(entries) or min(caps) <= 0:
        die(f"noise_{block}: {len(caps)} capacitances for {len(entries)} nodes")
    for e, c in zip(entries, caps):
        e["cap"] = c
        e["a"], e["b"] = np.zeros(len(e["tau"])), np.zeros(len(e["tau"]))
    for k, j, name in files:
        d = read_wrdata(os.path.join(b.dir, name + ".dat"))
        f, s = d["time"], (d["onoise_spectrum"] / R_HOLD) ** 2
        keep = f <= FIT_MAX
        entries[k]["a"][j], entries[k]["b"][j] = noise.fit_flicker_white(f[keep], s[keep])
        os.remove(os.path.join(b.dir, name + ".dat"))
        os.remove(os.path.join(b.dir, name + ".dat.names"))


# --- The three kicked decks ----------------------------------------------------------------

def line_deck(b, lock):
    vdd = b.vdd

    def circuit(kicks, n, stepped=False):
        times = [T0 + (k - 0.4) * T for k in range(1, n)]
        vn = [lock["vbn"]] * n
        vp = [lock["vbp"]] * n
        if stepped:             # a cycle with vbn up, then one with vbp up
            vn[LINE_WARM + 1] += STEP_DV
            vp[LINE_WARM + 2] += STEP_DV
        bias = "\n".join([steps("vbn", "vbn", vn, times), steps("vbp", "vbp", vp, times),
                          band_levels(lock["band"], vdd)])
        return "\n".join([line_circuit(b, vdd, bias), clock("ref", "ref_in", vdd, n)] + kicks)

    return KickDeck(b, "line", circuit,
                    events={"edge": ("v(ref_in)", "v(t3)", True, "edge")},
                    blocks={"refbuf": ("xrb", LINE_MAP["refbuf"]),
                            "dl_stage": ("x2", LINE_MAP["dl_stage"])},
                    vectors=LINE_WAVES, ref_cycles=LINE_WARM + 4, warm=LINE_WARM)


def line_sensitivity(deck, lock):
    """Stage delay per volt on vbn and on vbp, from the reference run's step cycles."""
    w, vdd = deck.w, deck.b.vdd
    n, ref = deck.ref_cycles, deck.warm
    d = (per_cycle(crossings(w["time"], w["v(t2)"], vdd / 2), n)
         - per_cycle(crossings(w["time"], w["v(t1)"], vdd / 2), n))
    if abs(d[ref + 3] - d[ref]) > 0.05e-12:
        die(f"line deck: the stage delay did not return after the bias steps "
            f"({d[ref] * 1e12:.3f} / {d[ref + 3] * 1e12:.3f} ps)")
    lock["s_n"], lock["s_p"] = (d[ref + 1] - d[ref]) / STEP_DV, (d[ref + 2] - d[ref]) / STEP_DV
    lock["d_line_deck"] = d[ref]


def pi_deck(b, lock):
    vdd = b.vdd
    names = [n for n, _, _ in BLOCKS["pi"]["nodes"] if n != "out"]   # out is the port p

    def circuit(kicks, n, stepped=False):
        times = [T0 + (k - 0.4) * T for k in range(1, n)]
        vn = [lock["vbn"]] * n
        vp = [lock["vbp"]] * n
        if stepped:             # two cycles with both biases moved along their vctrl path
            for k in (PI_WARM + 1, PI_WARM + 2):
                vn[k] += lock["dvbn"] * STEP_DV
                vp[k] += lock["dvbp"] * STEP_DV
        s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", steps("vbn", "vbn", vn, times),
             steps("vbp", "vbp", vp, times), band_levels(lock["band"], vdd),
             code_levels(PI_MID, vdd), clock("ref", "ref_in", vdd, n),
             b.inst("X1", "dl_stage", **{"in": "ref_in", "out": "t1", "vbn": "vbn",
                                         "vbp": "vbp", "b0": "b0", "b1": "b1", "b2": "b2",
                                         "b3": "b3"}),
             stage_input_load(b, "t1", "t1"),
             b.inst("Xp", "pi", **{"in": "t1", "out": "p", "vbn": "vbn", "vbp": "vbp",
                                   **{f"c{i}": f"c{i}" for i in range(8)},
                                   **{f"b{i}": f"b{i}" for i in range(4)}}),
             # the combiner's input inverter (its devices on p0)
             load_lines(b.loads["combiner"], "lc", "p", "ld")]
        return "\n".join(s + kicks)

    vec = {"in": "v(t1)", "out": "v(p)", **{n: f"v(xp.{n})" for n in names}}
    return KickDeck(b, "pi", circuit, events={"edge": ("v(t1)", "v(ld)", False, "edge")},
                    blocks={"pi": ("xp", vec)},
                    vectors=["v(t1)", "v(p)", "v(ld)"] + [f"v(xp.{n})" for n in names],
                    ref_cycles=PI_WARM + 5, warm=PI_WARM)


def pi_sensitivity(deck, lock):
    """PI delay per volt of vctrl, both biases moved along their vctrl path, read in the
    second cycle of the step and checked two cycles after it."""
    w, vdd = deck.w, deck.b.vdd
    n, ref = deck.ref_cycles, deck.warm
    d = (per_cycle(crossings(w["time"], w["v(p)"], vdd / 2), n)
         - per_cycle(crossings(w["time"], w["v(t1)"], vdd / 2), n))
    if abs(d[ref + 4] - d[ref]) > 0.05e-12:
        die(f"pi deck: the PI delay did not return after the bias step "
            f"({d[ref] * 1e12:.3f} / {d[ref + 4] * 1e12:.3f} ps)")
    lock["k_pi"] = (d[ref + 2] - d[ref]) / STEP_DV
    lock["d_pi"] = d[ref]


def comb_deck(b):
    """The combiner with all eight inputs, T/8 apart as the line and PIs give them, from
    sources through 200 ohm with 15 ps edges and the 1.0 fF p-wire: the 4 GHz clock."""
    vdd = b.vdd

    def circuit(kicks, n, stepped=False):
        s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
        for k in range(8):
            s += [clock(f"p{k}", f"p{k}", vdd, n, delay=k * T / 8),
                  f"Cwp{k} p{k} vss {{1.0f*wire_scale*cap_scale}}"]
        s.append(b.inst("Xc", "combiner", **{f"p{k}": f"p{k}" for k in range(8)},
                        clk_out="clk"))
        return "\n".join(s + kicks)

    vec = {**{f"p{k}": f"v(p{k})" for k in range(8)}, "clk_out": "v(clk)",
           **{n: f"v(xc.{n})" for n in COMB_INNER}}
    events = {}
    for m in range(4):
        events[f"r{m}"] = (f"v(p{2 * m})", "v(clk)", True, "rise")
        events[f"f{m}"] = (f"v(p{2 * m + 1})", "v(clk)", False, "fall")
    return KickDeck(b, "comb", circuit, events=events, blocks={"combiner": ("xc", vec)},
                    vectors=list(dict.fromkeys(vec.values())), node=comb_node,
                    ref_cycles=COMB_WARM + 1, warm=COMB_WARM)


# --- Bias, charge pump and PFD -------------------------------------------------------------

def bias_noise(b, lock):
    """Delay noise of one stage from the bias block: s_n v(vbn) + s_p v(vbp) through
    noiseless controlled sources. vbn and vbp carry the gate load of the ten line stages
    (t0's, the line's eight and the dummy) and eight PIs as capacitors, sized by AC on one stage and one PI at the same biases
    (OSDI devices take no instance multiplier, and 17 whole blocks make a slow
    operating point)."""
    vdd = b.vdd
    bits = {f"b{i}": f"b{i}" for i in range(4)}
    code = {f"c{i}": f"c{i}" for i in range(8)}
    s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vc vctrl 0 dc {lock['vctrl']:.6f} ac 1"]
    s += [f"Vb{i} b{i} 0 {vdd * ((lock['band'] >> i) & 1)}" for i in range(4)]
    s += [f"Vc{i} c{i} 0 {vdd * ((PI_MID >> i) & 1)}" for i in range(8)]
    s.append(b.inst("Xbias", "bias", vctrl="vctrl", vc_sel0="vss", vc_sel1="vss", vc_en="vss",
                    b0="b0", b1="b1", b2="b2", b3="b3", vbn="vbn", vbp="vbp",
                    icp_n="icpn", icp_p="icpp"))
    s += ["Clns vbn vss 1e-18", "Clnp vbn vss 1e-18", "Clps vbp vdd 1e-18", "Clpp vbp vdd 1e-18"]
    for tag, cell, extra in (("s", "dl_stage", bits), ("p", "pi", {**bits, **code})):
        s += [f"Vn{tag} n{tag} 0 dc {lock['vbn']:.6f} ac 0",
              f"Vp{tag} p{tag} 0 dc {lock['vbp']:.6f} ac 0",
              b.inst(f"X{tag}", cell, **{"in": "vss", "out": f"o{tag}", "vbn": f"n{tag}",
                                         "vbp": f"p{tag}", **extra})]
    # delay of one stage in ps: controlled sources add no noise
    s += [f"Esn sn 0 vbn 0 {lock['s_n'] * 1e12:.6e}",
          f"Esp sd sn vbp 0 {lock['s_p'] * 1e12:.6e}", ".control"]
    for tag, count in (("s", 10), ("p", 8)):
        for side in ("n", "p"):
            src = f"v{side}{tag}"
            s += [f"alter {src} acmag = 1", "ac lin 1 1e9 1e9",
                  f"let load = {count} * abs(imag(i({src}))) / (2 * pi * 1e9)",
                  f"alter cl{side}{tag} = load", f"print load", f"alter {src} acmag = 0"]
    s += [f"noise v(sd) vc {SWEEP}", "setplot previous",
          wrdata("nz_bias", ["onoise_spectrum"]), ".endc"]
    log = b.run("noise_bias", "\n".join(s))
    loads = [float(x) for x in re.findall(r"^load\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(loads) != 4 or min(loads) <= 0:
        die(f"noise_bias: load capacitances {loads}")
    d = read_wrdata(os.path.join(b.dir, "nz_bias.dat"))
    return (d["time"], (d["onoise_spectrum"] * 1e-12) ** 2, loads[0] + loads[2],
            loads[1] + loads[3])


def cp_noise(b, lock):
    """Charge-pump current noise into vctrl with up and dn both on, the two currents
    alone, and the capacitance on vctrl with both off."""
    vdd = b.vdd
    s = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
         f"Vfx fx 0 dc {lock['vctrl']:.6f} ac 1", f"Rfx fx vctrl {R_HOLD} noisy=0"]
    s += [f"Vb{i} b{i} 0 {vdd * ((lock['band'] >> i) & 1)}" for i in range(4)]
    s += ["Vup up 0 0", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0"]
    s.append(b.inst("Xbias", "bias", vctrl="vctrl", vc_sel0="vss", vc_sel1="vss", vc_en="vss",
                    b0="b0", b1="b1", b2="b2", b3="b3", vbn="vbn", vbp="vbp",
                    icp_n="icpn", icp_p="icpp"))
    s.append(b.inst("Xcp", "cp", up="up", upb="upb", dn="dn", dnb="dnb", icp_n="icpn",
                    icp_p="icpp", vctrl="vctrl"))

    def state(up, dn):
        return [f"alter vup dc = {vdd if up else 0}", f"alter vupb dc = {0 if up else vdd}",
                f"alter vdn dc = {vdd if dn else 0}", f"alter vdnb dc = {0 if dn else vdd}"]

    s += [".control"] + state(0, 0) + ["ac lin 1 1e8 1e8",
                                       "let cv = abs(imag(i(vfx))) / (2 * pi * 1e8)",
                                       "print cv"]
    s += state(1, 0) + ["op", "let iup = i(vfx)", "print iup"]
    s += state(0, 1) + ["op", "let idn = i(vfx)", "print idn"]
    s += state(1, 1) + [f"noise v(fx, vctrl) vfx {SWEEP}", "setplot previous",
                        wrdata("nz_cp", ["onoise_spectrum"]), ".endc"]
    log = b.run("noise_cp", "\n".join(s))
    got = {k: re.findall(r"^%s\s*=\s*([-+0-9.eE]+)" % k, log, re.M) for k in ("cv", "iup", "idn")}
    if any(len(v) != 1 for v in got.values()):
        die(f"noise_cp: unparsed {got}")
    cv, iup, idn = (float(got[k][0]) for k in ("cv", "iup", "idn"))
    d = read_wrdata(os.path.join(b.dir, "nz_cp.dat"))
    f, psd = d["time"], (d["onoise_spectrum"] / R_HOLD) ** 2
    keep = f <= FIT_MAX
    a, w = noise.fit_flicker_white(f[keep], psd[keep])
    return dict(c_vctrl=cv, i_up=abs(iup), i_dn=abs(idn), a=a, b=w)


# --- Estimate ------------------------------------------------------------------------------

def contributions(entries):
    """Per entry: white variance and flicker coefficient of its output edge."""
    for e in entries:
        e["var"] = (noise.white_variance(e["tau"], e["h"], e["b"])
                    + noise.white_variance(e["tau"], e["h_next"], e["b"]))
        e["c"] = noise.flicker_coefficient(e["tau"], e["h"] + e["h_next"], e["a"])


def summed(entries, **match):
    pick = [e for e in entries if all(e[k] == v for k, v in match.items())]
    if not pick:
        die(f"no kicked node for {match}")
    return sum(e["var"] for e in pick), sum(e["c"] for e in pick)


def psd_terms(src, bias, comb_shared_c, f_ref, beta, r, pi_delay, polarity):
    """clock_psd terms by group, (per-cycle terms, continuous terms), for the output
    edges of one polarity."""
    ks = [2 * m + (polarity == "falling") for m in range(4)]
    lowpass = lambda nu: noise.loop_lowpass(nu, f_ref, beta)  # noqa: E731
    const = lambda x: (lambda nu: np.full(np.shape(nu), x, dtype=complex))  # noqa: E731
    unit = [[const(float(m == i)) for m in range(4)] for i in range(4)]
    comb = src["comb_even" if polarity == "rising" else "comb_odd"]
    terms = {g: ([], []) for g in noise.GROUPS}
    for j in range(1, 9):
        gains = [(lambda nu, k=k, j=j: float(j <= k) - (k + r) / 8 * lowpass(nu)) for k in ks]
        terms["line"][0].append((gains, *src["stage"]))
    terms["line"][0].append(([const(1.0)] * 4, *src["refbuf"]))
    # t0's own line stage moves every tap alike, as refbuf does
    terms["line"][0].append(([const(1.0)] * 4, *src["stage"]))
    for i in range(4):
        terms["pi"][0].append((unit[i], *src["pi"]))
        terms["comb"][0].append((unit[i], comb[0], comb[1] - comb_shared_c))
    terms["comb"][0].append(([const(1.0)] * 4, 0.0, comb_shared_c))
    terms["cp"][0].append(([(lambda nu, k=k: (k + r) / 8 * lowpass(nu)) for k in ks],
                           *src["cp"]))
    density = lambda f: noise.resample(f, *bias)  # noqa: E731
    terms["cp"][1].append(([(lambda f, k=k: noise.bias_gain(f, f_ref, beta, k, r, pi_delay))
                            for k in ks], density))
    return terms


def plot(path, terms, f_ref, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # offsets within F_LO of a reference harmonic carry the slow wander of the edge
    # pattern (period error), not the band's random jitter
    nu = np.geomspace(F_LO, 2 * f_ref - F_LO, 800)
    nu = nu[np.abs(nu - f_ref) > F_LO]
    total = np.zeros_like(nu)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    labels = {"line": "line and refbuf", "pi": "PI", "comb": "combiner and buffer",
              "cp": "CP and vctrl (bias)"}
    for g, (cycle, continuous) in terms.items():
        s = noise.clock_psd(nu, f_ref, cycle, continuous)
        total += s
        ax.semilogx(nu, noise.phase_noise_dbc(s, 4 * f_ref), lw=1, label=labels[g])
    ax.semilogx(nu, noise.phase_noise_dbc(total, 4 * f_ref), "k", lw=1.5, label="total")
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    top = np.max(noise.phase_noise_dbc(total, 4 * f_ref))
    ax.set_ylim(top - 40, top + 5)
    ax.set_title(f"Phase noise by source, {corner}: estimate from .noise and edge "
                 "sensitivity (schematic)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    b = Bench(args.corner)
    vdd = b.vdd

    # lock point at 1 GHz
    lock = lock_point(b)
    say(f"lock: band {lock['band']}, vctrl {lock['vctrl']:.4f} V, vbn {lock['vbn']:.4f} V, "
        f"vbp {lock['vbp']:.4f} V, K_DL {lock['kdl'] * 1e12:.1f} ps/V")

    # kicked decks: reference runs, .noise at the bias points, kicks
    decks = [line_deck(b, lock), pi_deck(b, lock), comb_deck(b)]
    for deck in decks:
        say(f"{deck.name} deck: reference run")
        deck.reference()
    line_sensitivity(decks[0], lock)
    pi_sensitivity(decks[1], lock)
    say(f"line deck: stage delay {lock['d_line_deck'] * 1e12:.2f} ps with vbn, vbp from "
        f"sources; {lock['s_n'] * 1e12:.1f} ps/V on vbn, {lock['s_p'] * 1e12:.1f} ps/V on vbp")
    say(f"pi deck: PI delay at code {PI_MID} {lock['d_pi'] * 1e12:.2f} ps, "
        f"{lock['k_pi'] * 1e12:.1f} ps/V of vctrl")
    static = {
        "refbuf": {"gate": 0},
        "dl_stage": {"vbn": lock["vbn"], "vbp": lock["vbp"],
                     **{f"b{i}": vdd * ((lock["band"] >> i) & 1) for i in range(4)}},
        "pi": {"vbn": lock["vbn"], "vbp": lock["vbp"],
               **{f"b{i}": vdd * ((lock["band"] >> i) & 1) for i in range(4)},
               **{f"c{i}": vdd * ((PI_MID >> i) & 1) for i in range(8)}},
        "combiner": {},
    }
    entries = []
    for deck in decks:
        for block in deck.blocks:
            mine = [e for e in deck.entries if e["block"] == block]
            say(f"{block}: .noise at {sum(len(e['tau']) for e in mine)} bias points")
            noise_run(b, block, static[block], deck, mine)
            for e in mine:
                e["q"] = KICK_DV * vdd * e["cap"]
        cycles = deck.kicked()
        say(f"{deck.name} deck: {sum(len(e['tau']) for e in deck.entries)} kicks "
            f"in {cycles} cycles" + (f", every other cycle: the second cycle was "
                                     f"{deck.memory * 1e12:.2f} ps from the settled one"
                                     if deck.stride == 2 else ""))
        entries += deck.entries
    contributions(entries)
    for e in entries:
        say(f"{e['block']} {e['node']} ({e['event']}, {'rising' if e['rising'] else 'falling'}): "
            f"C {e['cap'] * 1e15:.2f} fF, 10-90 % {e['width'] * 1e12:.1f} ps, "
            f"largest shift {np.max(np.abs(e['h'])) * e['q'] * 1e12:.3f} ps "
            f"(next edge {np.max(np.abs(e['h_next'])) * e['q'] * 1e12:.3f}), window ends "
            f"{np.abs(e['h'][0]) / np.max(np.abs(e['h'])):.2f}/"
            f"{np.abs(e['h'][-1]) / np.max(np.abs(e['h'])):.2f} of it, white density at the "
            f"crossing {e['b'][np.argmin(np.abs(e['tau']))]:.2e} A^2/Hz; "
            f"white {np.sqrt(e['var']) * 1e12:.3f} ps, flicker corner "
            f"{e['c'] / (2 * e['var'] * T) / 1e3:.0f} kHz")

    # bias, charge pump and the loop
    say("bias and charge pump: .noise")
    f_b, s_b, c_n, c_p = bias_noise(b, lock)
    bias = (f_b, s_b)
    say(f"bias: line and PI gates {c_n * 1e15:.1f} fF on vbn, {c_p * 1e15:.1f} fF on vbp; "
        f"one stage's delay noise {np.sqrt(noise.resample([1e6], *bias)[0]) * 1e15:.4f} fs/rtHz "
        f"at 1 MHz, {np.sqrt(noise.resample([1e8], *bias)[0]) * 1e15:.4f} at 100 MHz, "
        f"{np.sqrt(noise.band_variance(f_b, s_b)) * 1e12:.3f} ps over the .noise band")
    k_stage = lock["s_n"] * lock["dvbn"] + lock["s_p"] * lock["dvbp"]
    pi_ratio = lock["k_pi"] / k_stage
    cp = cp_noise(b, lock)
    icp = (cp["i_up"] + cp["i_dn"]) / 2
    beta = dll.loop_beta(abs(lock["kdl"]), icp, cp["c_vctrl"])
    say(f"loop: Icp {icp * 1e6:.2f} uA (up {cp['i_up'] * 1e6:.2f}, dn {cp['i_dn'] * 1e6:.2f}), "
        f"C on vctrl {cp['c_vctrl'] * 1e15:.1f} fF, beta {beta:.4f}, "
        f"bandwidth {dll.bandwidth(beta, 1 / T) / 1e6:.1f} MHz; up/dn overlap taken as "
        f"{T_ON * 1e12:.0f} ps")
    say(f"bias: stage delay from vctrl {k_stage * 8 * 1e12:.1f} ps/V a line by the steps, "
        f"{lock['kdl'] * 1e12:.1f} ps/V by the search; PI {pi_ratio:.2f} of a stage")

    src = {"stage": summed(entries, block="dl_stage"),
           "refbuf": summed(entries, block="refbuf"),
           "pi": summed(entries, block="pi"),
           "comb_even": summed(entries, block="combiner", event="rise"),
           "comb_odd": summed(entries, block="combiner", event="fall"),
           "cp": (0.5 * cp["b"] * T_ON / icp ** 2, cp["a"] * T_ON ** 2 / icp ** 2)}
    for k, (var, c) in src.items():
        say(f"source {k}: white {np.sqrt(var) * 1e12:.3f} ps an edge, flicker corner "
            f"{c / (2 * var * T) / 1e3:.0f} kHz")
    taps = noise.tap_variances(src, bias, 1 / T, beta, pi_ratio, lock["d_pi"], F_LO)
    total, share, polarity = noise.clock_jitter(taps)
    pump = noise.tap_variances(src, (f_b, np.full_like(s_b, 1e-60)), 1 / T, beta, pi_ratio,
                               lock["d_pi"], F_LO)["cp"]
    say("CP and vctrl by tap, pump / bias block: " + " ".join(
        f"t{k}:{np.sqrt(pump[k]) * 1e12:.2f}/{np.sqrt(taps['cp'][k] - pump[k]) * 1e12:.2f}"
        for k in range(8)) + " ps")
    say("tap rms, 1 MHz to 500 MHz at the reference rate: " + " ".join(
        f"t{k}:{np.sqrt(sum(taps[g][k] for g in taps)) * 1e12:.2f}" for k in range(8)) + " ps")
    say(f"worse polarity: {polarity} output edges")

    try:
        pol_shared = "rise" if polarity == "rising" else "fall"
        shared_c = sum(e["c"] for e in entries
                       if e["block"] == "combiner" and e["event"] == pol_shared and e["shared"])
        plot(os.path.join(b.dir, f"phase_noise_{b.corner}.png"),
             psd_terms(src, bias, shared_c, 1 / T, beta, pi_ratio, lock["d_pi"], polarity),
             1 / T, b.corner)
    except Exception as err:  # the plot is not a figure; say so and go on
        say(f"plot not written: {err}")

    say("CPU seconds by run: " + ", ".join(f"{k} {v:.1f}" for k, v in b.cpu.items()))
    print(f"rj_ps = {total * 1e12:.4f}")
    for g in noise.GROUPS:
        print(f"rj_{g}_ps = {share[g] * 1e12:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
