#!/usr/bin/env python3
"""Bench `loop`: the whole Tomtapline deck on transistors, locking from a preset error.

The deck is spice/tomtapline.sp with every analog block as transistors (the leaf cells
from $SIGNOFF_NETLIST, the parents delay_line and replica from spice/), driven by a
1 GHz reference through 200 ohm with 15 ps edges. The start follows the plan's start-up
(architecture, "The loop"):

1. Band: a line-only run per candidate band (bias preset to the fast quarter point) and
   a binary search for the slowest band still early there; then that band is checked
   late at the slow quarter point.
2. Lock run: vctrl preset (fast quarter point, or the fast rail when the quarter point
   is under 100 ps early), `gate` holding the line empty and the PFD off; then, in the
   reference's low phase, `gate` and the preset release and `en` rises: the PFD's start
   flop masks the first t0 edge, so t0 edge n+1 pairs with the line edge of t0 edge n.
   PIs at mid code (128), replica and BBPD off, detector and divider running.

Printed figures (all from the schematic):
  start_err_ps   |t8 edge 0 - t0 edge 1| of the first pair
  lock_err_ps    largest |t8 edge n - t0 edge n+1| over the last ten reference cycles
  bw_mhz         closed-loop bandwidth from the settling: per cycle e[n+1] = (1-beta) e[n],
                 bw = -ln(1-beta) f_ref / 2 pi, beta fitted where 0.1 < |e/e0| < 0.8
  fout_ghz       output frequency over the last ten reference cycles
  period_err_ps  largest |output period - T/4| over the last ten cycles, before trim
  band, preset_mv, sim_time_ns, steps (finding R9: simulated time of all the runs,
                 and the accepted time points of the lock run)

Hand runs: `python3 benches/loop.py --corner tt` builds its own header and netlist;
`--behavioural dl_stage,bias,...` (or `all`) swaps those blocks for benches/behavioural/,
used to close the loop before the transistors and to swap blocks in one at a time.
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
from lib import kit  # noqa: E402

KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
             "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
             "BUFx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R", "AND2x2_ASAP7_75t_R"]
BEHAVIOURAL = ["refbuf", "dl_stage", "bias", "pfd", "cp", "pi", "combiner"]
STUBBED = ["fl_detect", "refdiv", "bbpd", "replica"]
SEL = {"fast_rail": (0, 0, 0.50), "fast_quarter": (1, 0, 0.425),
       "slow_quarter": (0, 1, 0.275), "slow_rail": (1, 1, 0.20)}
RSRC = 200  # source impedance of every bench drive, ohm
EDGE = 15e-12  # edges of every bench drive


def die(msg):
    print(f"# loop: {msg}", file=sys.stderr)
    sys.exit(1)


class Setup:
    def __init__(self, args):
        self.args = args
        self.dir = os.environ.get("SIGNOFF_DIR") or os.path.join(
            ROOT, "build/loop", args.corner + ("-beh" if args.behavioural else ""))
        os.makedirs(self.dir, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.header = kit.header(args.corner)
            self.vdd = kit.CORNERS[args.corner]["vdd"]
            with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
                f.write(kit.spiceinit())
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
        self.cells = "\n".join(parts)
        self.parents = [os.path.join(ROOT, "spice/delay_line.sp")]
        if "replica" not in beh:
            self.parents.append(os.path.join(ROOT, "spice/replica.sp"))
        self.parents.append(os.path.join(ROOT, "spice/tomtapline.sp"))

    def deck(self, name, body):
        path = os.path.join(self.dir, name + ".sp")
        inc = "".join(f".include {p}\n" for p in self.parents)
        with open(os.path.join(self.dir, name + ".cells.spice"), "w") as f:
            f.write(self.cells)
        with open(path, "w") as f:
            f.write(f"tomtapline loop bench: {name}\n{self.header}\n"
                    f".include {name}.cells.spice\n{inc}\n{body}\n.end\n")
        return path

    def run(self, name, body):
        path = self.deck(name, body)
        p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.dir,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        open(os.path.join(self.dir, name + ".log"), "w").write(log)
        bad = [l for l in log.splitlines()
               if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small", l)]
        if p.returncode != 0 or bad:
            die(f"ngspice failed in {name}: " + "; ".join(bad[:5]))
        return log


def drive(name, node, v0, v1, t1):
    """A step from v0 to v1 at t1 through the source impedance (v0 reached with the
    supply's 50 ps ramp)."""
    return (f"V{name} {name}_s 0 pwl(0 0 50p {v0} {t1:.7e} {v0} {t1 + EDGE:.7e} {v1})\n"
            f"R{name} {name}_s {node} {RSRC}\n")


def clock_pwl(name, node, vdd, t0, period, n):
    """A clock of n periods from t0 as an explicit PWL through the source impedance (a
    long PULSE source aborted ngspice on a breakpoint rounding: doc/notes)."""
    pts = ["0 0"]
    for i in range(n):
        t = t0 + i * period
        pts += [f"{t:.7e} 0", f"{t + EDGE:.7e} {vdd}", f"{t + period / 2:.7e} {vdd}",
                f"{t + period / 2 + EDGE:.7e} 0"]
    return f"V{name} {name}_s 0 pwl({' '.join(pts)})\nR{name} {name}_s {node} {RSRC}\n"


def level(name, node, v, ramp=True):
    """A static level through the source impedance; with `ramp`, reached with the
    supply's 50 ps ramp (the lock run powers up from zero), else there from the start
    (the line runs start from an operating point)."""
    if not ramp:
        return f"V{name} {name}_s 0 {v}\nR{name} {name}_s {node} {RSRC}\n"
    return f"V{name} {name}_s 0 pwl(0 0 50p {v})\nR{name} {name}_s {node} {RSRC}\n"


def crossings(t, v, thr, rising=True):
    s = v - thr
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def read_data(path, ncol):
    raw = np.loadtxt(path)
    # wrdata writes (time, value) pairs for each vector
    return raw[:, 0], [raw[:, 2 * i + 1] for i in range(ncol)]


def band_bits(k):
    return [(k >> i) & 1 for i in range(4)]


def line_delay(setup, band, point, tref):
    """Line delay t0 -> t8 (rising) with vctrl held at a preset point, line only."""
    vdd = setup.vdd
    s0, s1, _ = SEL[point]
    body = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    body.append(clock_pwl("in", "t0", vdd, 0.3e-9, tref, 7))
    b = band_bits(band)
    src = ""
    for i in range(4):
        src += level(f"b{i}", f"b{i}", vdd * b[i], ramp=False)
    src += (level("s0", "s0", vdd * s0, ramp=False) + level("s1", "s1", vdd * s1, ramp=False)
            + level("ven", "ven", vdd, ramp=False))
    body.append(src)
    body.append("Xbias vctrl s0 s1 ven b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias")
    body.append("Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss delay_line")
    # each tap also drives a PI, whose input is one inverter (nfin 2/2, l 21n): that
    # inverter stands for it here, as in the bands bench
    for k in range(8):
        body.append(f"Nlp{k} pl{k} t{k} vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n\n"
                    f"Nln{k} pl{k} t{k} vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n\n"
                    f"Cl{k} pl{k} vss {{0.15f*wire_scale*cap_scale}}")
    body.append("Cvc vctrl vss {500f*cap_scale}")
    body.append(f".ic v(vctrl)={SEL[point][2]}")
    body.append(".options method=trap klu")
    body.append(f".tran 5p {0.3e-9 + 6 * tref:.7e}")
    body.append(f".meas tran d trig v(t0) val={vdd / 2} rise=4 targ v(t8) val={vdd / 2} rise=4")
    log = setup.run(f"line_b{band}_{point}", "\n".join(body))
    m = re.search(r"^d\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        die(f"no line delay for band {band} at {point}")
    return float(m.group(1))


def choose_band(setup, tref):
    """The plan's search: slowest band still early at the fast quarter point."""
    lo, hi = 0, 15  # band codes: higher is slower
    found = None
    probes = []
    while lo <= hi:
        k = (lo + hi) // 2
        d = line_delay(setup, k, "fast_quarter", tref)
        probes.append((k, d))
        if d < tref:
            found = (k, d)
            lo = k + 1
        else:
            hi = k - 1
    if found is None:
        die("no band is early at the fast quarter point")
    k, d_fq = found
    d_sq = line_delay(setup, k, "slow_quarter", tref)
    probes.append((k, d_sq))
    return k, d_fq, d_sq, probes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--behavioural", default="")
    ap.add_argument("--fref", type=float, default=1.0, help="GHz")
    ap.add_argument("--cycles", type=int, default=48)
    ap.add_argument("--band", type=int, default=-1, help="skip the search")
    args = ap.parse_args()
    setup = Setup(args)
    vdd = setup.vdd
    tref = 1e-9 / args.fref
    sim_ns, steps = 0.0, 0

    if args.band >= 0:
        band = args.band
        d_fq = line_delay(setup, band, "fast_quarter", tref)
        d_sq = float("nan")
        probes = [(band, d_fq)]
    else:
        band, d_fq, d_sq, probes = choose_band(setup, tref)
    for k, d in probes:
        print(f"# line delay, band {k}: {d * 1e12:.1f} ps")
    sim_ns += len(probes) * (0.3 + 6 * tref * 1e9)
    point = "fast_quarter" if tref - d_fq >= 110e-12 else "fast_rail"
    s0, s1, vpre = SEL[point]
    print(f"# band {band}: {d_fq * 1e12:.1f} ps at the fast quarter point, "
          f"{d_sq * 1e12:.1f} ps at the slow quarter point; preset {point}")

    # ---- the lock run ----
    t_first = 0.2e-9
    n_pre = 3
    t_rel = t_first + n_pre * tref + 0.70 * tref  # in the reference's low phase
    t_stop = t_rel + args.cycles * tref
    b = band_bits(band)
    # Power-up from zero (uic): the kit flops' operating point does not converge with
    # the whole deck (doc/notes/loop-operating-point.md); the supply ramps in 50 ps and
    # vctrl starts at its preset, which the bias then holds until the release.
    src = [f"vdd vdd 0 pwl(0 0 50p {vdd})", "vss vss 0 0"]
    src.append(clock_pwl("ref", "ref_in", vdd, t_first, tref, int(t_stop / tref) + 2))
    # the controls' sources follow the supply's ramp where they start high
    src.append(drive("gate", "gate", vdd, 0, t_rel))
    src.append(drive("ven", "vc_en", vdd, 0, t_rel))
    src.append(drive("en", "en", 0, vdd, t_rel))
    src.append(drive("clr", "clr", vdd, 0, t_rel))
    src.append(drive("rst", "rst", vdd, 0, t_first + 1.5 * tref))
    src.append(level("s0", "vc_sel0", vdd * s0) + level("s1", "vc_sel1", vdd * s1))
    for i in range(4):
        src.append(level(f"b{i}", f"b{i}", vdd * b[i]))
    src.append(level("hi", "hi", vdd) + level("lo", "lo", 0))
    src.append(level("flen", "fl_en", vdd))
    codes = []
    for k in range(8):
        codes += ["lo"] * 7 + ["hi"]  # mid code 128: bit 7 high
    rcode = ["lo"] * 7 + ["hi"]
    inst = ("Xtop ref_in gate en clr vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 " + " ".join(codes)
            + " " + " ".join(rcode) + " lo lo lo lo rst fl_en"
            + " clk_out q_e q_o slip q0 q1 q2 q3 clk_div4 vdd vss tomtapline")
    # cal_en win_e win_o bb_en held low: replica and BBPD off
    body = "\n".join(src) + "\n" + inst + "\n"
    body += ".options method=trap klu\n"
    body += f".ic v(xtop.vctrl)={vpre}\n"
    # largest step 3 ps: with 5 ps the step collapsed at one point of the first run
    # (doc/notes/loop-timestep.md)
    body += f".tran 5p {t_stop:.7e} 0 3p uic\n"
    body += (".control\nrun\n"
             "wrdata lock.dat v(xtop.t0) v(xtop.t8) v(xtop.vctrl) v(clk_out)\n"
             "let npts = length(time)\nprint npts\n"
             "print v(q0)[length(time)-1] v(q1)[length(time)-1] v(q2)[length(time)-1]"
             " v(q3)[length(time)-1] v(slip)[length(time)-1]\n"
             "quit\n.endc\n")
    log = setup.run("lock", body)
    m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
    if not m:
        die("no step count in the lock run")
    steps += int(float(m.group(1)))
    sim_ns += t_stop * 1e9
    t, (v0, v8, vc, vo) = read_data(os.path.join(setup.dir, "lock.dat"), 4)
    if t[-1] < t_stop * 0.999:
        die(f"the lock run stopped at {t[-1] * 1e9:.2f} ns of {t_stop * 1e9:.2f} ns")
    e0 = crossings(t, v0, vdd / 2)
    e8 = crossings(t, v8, vdd / 2)
    e0 = e0[e0 > t_rel]
    e8 = e8[e8 > t_rel]
    n = min(len(e8), len(e0) - 1)
    if n < 20:
        die(f"only {n} paired line edges")
    err = e8[:n] - e0[1:n + 1]  # positive: line late
    start_err = abs(err[0])
    last = err[-10:]
    lock_err = float(np.max(np.abs(last)))
    # bandwidth from the settling of |err|
    a = np.abs(err - np.mean(last))
    sel = np.where((a < 0.8 * a[0]) & (a > 0.1 * a[0]))[0]
    first_small = np.where(a <= 0.1 * a[0])[0]
    if len(first_small):
        sel = sel[sel < first_small[0]]
    if len(sel) < 3:
        die("too few settling points to fit the bandwidth")
    slope = np.polyfit(sel, np.log(a[sel]), 1)[0]
    beta = 1 - math.exp(slope)
    bw = -slope * (1 / tref) / (2 * math.pi)
    # output over the last ten reference cycles
    eo = crossings(t, vo, vdd / 2)
    eo = eo[eo > t_stop - 10 * tref]
    if len(eo) < 30:
        die(f"only {len(eo)} output edges in the last ten cycles")
    per = np.diff(eo)
    fout = 1 / np.mean(per)
    perr = float(np.max(np.abs(per - tref / 4)))
    for i in range(0, n, 5):
        print(f"# cycle {i:3d}: error {err[i] * 1e12:8.2f} ps")
    print(f"# beta {beta:.4f} per cycle; first error {err[0] * 1e12:.1f} ps "
          f"({'late' if err[0] > 0 else 'early'})")
    flags = re.findall(r"^v\((q[0-3]|slip)\)\[[^\]]*\]\s*=\s*([-+0-9.eE]+)", log, re.M)
    print("# end state: " + ", ".join(f"{k} {float(v):.2f} V" for k, v in flags))
    print(f"start_err_ps = {start_err * 1e12:.2f}")
    print(f"lock_err_ps = {lock_err * 1e12:.3f}")
    print(f"bw_mhz = {bw / 1e6:.2f}")
    print(f"fout_ghz = {fout / 1e9:.4f}")
    print(f"period_err_ps = {perr * 1e12:.2f}")
    print(f"band = {band}")
    print(f"preset_mv = {vpre * 1000:.0f}")
    print(f"sim_time_ns = {sim_ns:.1f}")
    print(f"steps = {steps}")
    plot(setup, t, vc, err, tref, t_rel)


def plot(setup, t, vc, err, tref, t_rel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=False)
    a1.plot(np.arange(len(err)), err * 1e12, ".-", ms=3)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("line error (ps)")
    a1.set_xlabel("reference cycle after release")
    a1.set_title(f"Tomtapline lock at {setup.corner}, 1 GHz reference (schematic, bench loop)",
                 fontsize=9)
    a2.plot((t - t_rel) * 1e9, vc * 1e3, lw=0.8)
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("time after release (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(setup.dir, f"lock_{setup.corner}.png"))


if __name__ == "__main__":
    main()
