#!/usr/bin/env python3
"""Bench `pi`: the phase interpolator's delay against its code, all 256 codes in one
code-ramp transient (the design review's finding R9), both output edge polarities.

Deck (schematic, every block as transistors): a 1 GHz reference through 200 ohm with
15 ps edges -> dl_stage -> t1, the tap that feeds the PI (t1 also drives the input pair of
a next stage, as in the line; refbuf is left out to keep the run under 5 minutes, the
brief's first option) -> pi -> out, loaded by
a stand-in for the combiner's input (its inverter, nfin=4/4 l=21n: spice/combiner.sp;
the combiner is not among this bench's cells).
The line's bias comes from spice/bias.sp at vctrl = 0.35 V (through 200 ohm) with its
presets off; the band is searched at each corner (four short runs) for the stage's rising
delay nearest T/8, i.e. the line near T = 1 ns, as a locked loop would have it. Codes c7..c0 come from PWL
sources through 200 ohm with 15 ps edges; each code holds for one reference cycle, 0 to
255 in order, after SETTLE cycles at code 1.

Where the codes change: two short probe runs (codes 0 and 255 held) measure where the tap
and output edges fall in the cycle. A change goes GUARD after the latest output edge of
one polarity, in whichever of the two windows (after the rising output edges, or after
the falling ones) leaves the longer time to the next tap edge; a code holds one cycle from
there and is measured on the next falling and the next rising edge. At tt the change
comes after the rising output edge, ~160 ps before the falling tap edge. The ramp run
fails if a measured edge lies within GUARD/2 of a code change (doc/notes/
pi-code-change-settle.md). Where no gap of a cycle is free (ss: the PI's output edges
overlap the other polarity's tap edge), each code holds two cycles and is measured in the
second, which doubles the run time. A transient that aborts with "timestep too small" is
repeated once at RETRY_STEP (ff: doc/notes/pi-ff-timestep.md). A failed simulation, a
missing edge or a missing step count exits non-zero.

Printed figures (schematic):
  span_ps      delay at code 255 minus code 0, rising output edges
  step_max_ps  largest |delay step| between adjacent codes, rising and falling edges
  lsb_ps       span_ps / 255
  nonmono      code steps going the wrong way by more than 0.05 ps, both polarities
  codes        codes measured (256)
  sim_time_ns  simulated time of the ramp run (finding R9)
  steps        accepted time steps of the ramp run
Delays are tap t1 (vdd/2) to out (vdd/2).

Hand runs: `python3 benches/pi.py --corner tt` builds its own header and netlist
(benches/lib/kit.py); `--band K` sets the band; `--standin` replaces bias and dl_stage by a
stand-in bias (diodes nfin=2 l=42n at 30 uA) and a stand-in tap (inverter + starved
inverter): for work before those blocks exist; its figures are not sign-off figures.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib import kit  # noqa: E402

RSRC = 200       # ohm, source impedance of every bench drive
EDGE = 15e-12    # s, edges of every bench drive
T = 1e-9         # s, reference period (1 GHz)
T0 = 0.2e-9      # s, first rising reference edge
SETTLE = 3       # cycles before the ramp (code 1 held, so code 0 follows a change too)
VCTRL = 0.35     # V, the middle of the control window
BAND = -1        # band code; -1: the band whose stage delay is nearest T/8 at VCTRL (searched)
GUARD = 60e-12   # s, least time from a code change to a measured output edge
NONMONO = 0.05e-12
TSTEP = os.environ.get("PI_TSTEP", "5p")  # largest step; 8 ps aborted (timestep too small)
RETRY_STEP = "2p"  # largest step of a run repeated after such an abort (3 ps aborted too at ff)
RETRIED = []
LAST_REF = []      # the reference node's waveform of the last transient


def die(msg):
    print(f"# pi: {msg}", file=sys.stderr)
    sys.exit(1)


class Setup:
    def __init__(self, args):
        self.args = args
        self.dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/pi", args.corner)
        os.makedirs(self.dir, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.header = kit.header(args.corner)
            self.vdd = kit.CORNERS[args.corner]["vdd"]
            with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
                f.write(kit.spiceinit())
        if os.environ.get("SIGNOFF_NETLIST"):
            self.cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        else:
            self.cells = kit.leaf_netlist(ROOT)
        need = ["pi"] + ([] if args.standin else ["bias", "dl_stage"])
        for name in need:
            if not re.search(r"(?im)^\.subckt\s+%s\s" % name, self.cells):
                die(f"cell {name} is not in the netlist")

    def run(self, name, body, retry=False):
        """Run a deck; with retry, a "timestep too small" abort returns None instead."""
        path = os.path.join(self.dir, name + ".sp")
        with open(os.path.join(self.dir, name + ".cells.spice"), "w") as f:
            f.write(self.cells)
        with open(path, "w") as f:
            f.write(f"pi bench: {name}\n{self.header}\n.include {name}.cells.spice\n{body}\n.end\n")
        p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.dir,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        open(os.path.join(self.dir, name + ".log"), "w").write(log)
        bad = [l for l in log.splitlines()
               if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small|singular", l)]
        if p.returncode != 0 or bad:
            if retry and any("timestep too small" in l.lower() for l in bad):
                return None
            die(f"ngspice failed in {name}: " + "; ".join(bad[:5]))
        return log


def clock_pwl(vdd, n):
    """n reference periods as an explicit PWL through the source impedance (a long PULSE
    source aborted ngspice on a breakpoint rounding: doc/notes)."""
    pts = ["0 0"]
    for i in range(n):
        t = T0 + i * T
        pts += [f"{t:.7e} 0", f"{t + EDGE:.7e} {vdd}", f"{t + T / 2:.7e} {vdd}",
                f"{t + T / 2 + EDGE:.7e} 0"]
    return f"Vref ref_s 0 pwl({' '.join(pts)})\nRref ref_s ref_in {{{RSRC}*res_scale}}\n"


def level(name, node, v):
    return f"V{name} {name}_s 0 {v}\nR{name} {name}_s {node} {{{RSRC}*res_scale}}\n"


def code_pwl(vdd, codes, tchg):
    """c0..c7 through the source impedance; codes[k] holds from tchg[k-1] to tchg[k]."""
    src = ""
    for b in range(8):
        prev = (codes[0] >> b) & 1
        pts = [f"0 {prev * vdd}"]
        for k in range(1, len(codes)):
            v = (codes[k] >> b) & 1
            if v != prev:
                t = tchg[k - 1]
                pts += [f"{t:.7e} {prev * vdd}", f"{t + EDGE:.7e} {v * vdd}"]
                prev = v
        src += f"Vc{b} c{b}_s 0 pwl({' '.join(pts)})\nRc{b} c{b}_s c{b} {{{RSRC}*res_scale}}\n"
    return src


def circuit(args, vdd):
    """Everything but the reference and the codes."""
    s = ["vdd vdd 0 {vdd}", "vss vss 0 0",
         "* the PI's own supply, so its power is reported alone",
         "vdp vdp 0 {vdd}"]
    s.append(level("b0", "b0", vdd * (BAND & 1)) + level("b1", "b1", vdd * ((BAND >> 1) & 1))
             + level("b2", "b2", vdd * ((BAND >> 2) & 1)) + level("b3", "b3", vdd * ((BAND >> 3) & 1)))
    if not args.standin:
        s.append(level("vc", "vctrl", VCTRL) + level("sel", "vsel", 0) + level("ven", "ven", 0))
        s.append("Cwvc vctrl vss {1.0f*wire_scale*cap_scale}")
        s.append("Xbias vctrl vsel vsel ven b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias")
        s.append("* the line stage whose output t1 is the PI's tap; t1 also drives the next stage,")
        s.append("* here its input pair alone (dl_stage's Npi1/Nni1: pmos_lvt / nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n)")
        s.append("Xs1 ref_in t1 vbn vbp b0 b1 b2 b3 vdd vss dl_stage")
        s.append("Nnx t2 t1 vss vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n\nNpx t2 t1 vdd vdd pmos_lvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n")
        s.append("Cwt2 t2 vss {0.15f*wire_scale*cap_scale}")
    else:
        s.append("* STAND-IN bias and tap (hand runs only, --standin)")
        s.append("ibn vdd vbn 30u\nNbn vbn vbn vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n")
        s.append("ibp vbp vss 30u\nNbp vbp vbp vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n")
        s.append("Ntn1 tb ref_in vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n\nNtp1 tb ref_in vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n")
        s.append("Ntn2 t1 tb tsn vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n\nNtn3 tsn vbn vss vss nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n")
        s.append("Ntp2 t1 tb tsp vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n\nNtp3 tsp vbp vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n")
        for n in ("tb", "tsn", "tsp"):
            s.append(f"Cw{n} {n} vss {{0.15f*wire_scale*cap_scale}}")
        s.append("Ctap t1 vss {1.0f*wire_scale*cap_scale}")
    s.append("Xpi t1 vbn vbp c0 c1 c2 c3 c4 c5 c6 c7 out vdp vss pi")
    s.append("* load: the combiner's input inverter (spice/combiner.sp), its output wire")
    s.append("Nln ld out vss vss nmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n\nNlp ld out vdd vdd pmos_rvt nfin=4 l=21n asej=3672a adej=3672a psej=380n pdej=380n")
    s.append("Cwld ld vss {0.15f*wire_scale*cap_scale}")
    return "\n".join(s) + "\n"


def crossings(t, v, thr, rising):
    s = v - thr
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def transient(setup, name, codes, tchg, ncyc):
    vdd = setup.vdd
    t_stop = T0 + ncyc * T + 0.6e-9  # the last falling output edge lands after the cycle
    base = circuit(setup.args, vdd) + clock_pwl(vdd, ncyc + 1) + code_pwl(vdd, codes, tchg)
    # rshunt: the ff operating point fails without it (floating stack nodes, doc/notes)
    base += ".options method=trap rshunt=1e9\n"
    base += f".meas tran ipi avg i(vdp) from={T0 + SETTLE * T:.7e} to={T0 + ncyc * T:.7e}\n"
    base += (".control\nrun\nwrdata " + name + ".dat v(t1) v(out) v(ref_in)\n"
             "let npts = length(time)\nprint npts\nquit\n.endc\n")
    # at ff the 5 ps step aborted ("timestep too small", doc/notes/pi-ff-timestep.md):
    # such a run is repeated once at RETRY_STEP
    log = setup.run(name, base + f".tran {TSTEP} {t_stop:.7e}\n", retry=True)
    if log is None:
        RETRIED.append(name)
        log = setup.run(name, base + f".tran {RETRY_STEP} {t_stop:.7e}\n")
    m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
    if not m:
        die(f"no step count in {name}")
    raw = np.loadtxt(os.path.join(setup.dir, name + ".dat"))
    t, vin, vout = raw[:, 0], raw[:, 1], raw[:, 3]
    LAST_REF[:] = [raw[:, 5]]
    if t[-1] < t_stop * 0.999:
        die(f"{name} stopped at {t[-1] * 1e9:.2f} ns of {t_stop * 1e9:.2f} ns")
    mi = re.search(r"^ipi\s*=\s*([-+0-9.eE]+)", log, re.M)
    ipi = -float(mi.group(1)) if mi else float("nan")
    return t, vin, vout, int(float(m.group(1))), t_stop, ipi


def delays(t, vin, vout, vdd, bounds):
    """For each code interval [lo, hi): (tap edge, out edge) for the rising and the
    falling edge whose tap edge lies in it; both out edges must come before hi."""
    out = {True: [], False: []}
    for rising in (True, False):
        ci = crossings(t, vin, vdd / 2, rising)
        co = crossings(t, vout, vdd / 2, rising)
        for k, (lo, hi) in enumerate(bounds):
            a = ci[(ci >= lo) & (ci < hi)]
            pol = "rising" if rising else "falling"
            if len(a) != 1:
                die(f"code interval {k}: {len(a)} {pol} tap edges")
            b = co[(co > a[0]) & (co < a[0] + T / 2)]
            if len(b) < 1:
                die(f"code interval {k}: no {pol} output edge")
            out[rising].append((a[0], b[0]))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--standin", action="store_true")
    ap.add_argument("--band", type=int, default=-1)
    args = ap.parse_args()
    global BAND
    if args.band >= 0:
        BAND = args.band
    setup = Setup(args)
    vdd = setup.vdd

    # band: the one that puts the line near T, i.e. the stage's rising delay (the line locks
    # on rising edges) nearest T/8 at VCTRL; binary search over 0..15 (higher is slower)
    if BAND < 0:
        lo_b, hi_b, best = 0, 15, None
        while lo_b <= hi_b:
            BAND = (lo_b + hi_b) // 2
            nc = 2
            t, vin, vout, _, _, _ = transient(setup, f"band{BAND}", [128] * nc, [], nc)
            tr = crossings(t, LAST_REF[0], vdd / 2, True)
            ta = crossings(t, vin, vdd / 2, True)
            dly = ta[ta > tr[1]][0] - tr[1]
            if best is None or abs(dly - T / 8) < abs(best[1] - T / 8):
                best = (BAND, dly)
            if dly < T / 8:
                lo_b = BAND + 1
            else:
                hi_b = BAND - 1
        BAND, stage_dly = best
    else:
        stage_dly = float("nan")

    # probes: where do the tap and output edges fall in the cycle? code 0 (earliest output
    # edges) and code 255 (latest), each held for SETTLE + 1 cycles; phases from T0 + k T
    ph = {}
    for c in (0, 255):
        nc = SETTLE + 1
        t, vin, vout, _, _, _ = transient(setup, f"probe{c}", [c] * nc, [], nc)
        lo = T0 + SETTLE * T
        d = delays(t, vin, vout, vdd, [(lo, lo + T)])
        for rising in (True, False):
            a, b = d[rising][0]
            ph[(c, rising, "tap")] = a - lo
            ph[(c, rising, "out")] = b - lo
    # a code change must not fall while a measured transition is in flight: for each
    # polarity that is from the tap edge to GUARD after the latest output edge (phases mod
    # T). The change goes at the start of the longest free gap, so the bias inside the PI
    # has the whole gap to settle before the next tap edge; a code then holds one cycle
    # and is measured on the next falling and the next rising edge.
    busy = []
    for rising in (True, False):
        a0 = min(ph[(0, rising, "tap")], ph[(255, rising, "tap")]) % T
        a1 = a0 + (max(ph[(0, rising, "out")], ph[(255, rising, "out")]) + GUARD
                   - min(ph[(0, rising, "tap")], ph[(255, rising, "tap")]))
        busy.append((a0, a1))
    gaps = []
    for i, (a0, a1) in enumerate(busy):
        other = busy[1 - i]
        # the gap from the end of this transition to the start of the other one
        gap = (other[0] - a1) % T
        if (other[1] - a1) % T < gap:   # the other transition is still in flight at a1
            gap = -1.0
        gaps.append((gap, a1 % T))
    settle, phase = max(gaps)
    per = 1   # reference cycles per code
    if settle < 2 * GUARD:
        # no free gap of a cycle (a slow corner: the PI's output edges overlap the other
        # polarity's tap edge): hold each code two cycles and measure it in the second,
        # with the change where the second cycle's edges end farthest before the next one
        per = 2
        lag = {r: max(ph[(0, r, "out")], ph[(255, r, "out")])
               - min(ph[(0, r, "tap")], ph[(255, r, "tap")]) for r in (True, False)}
        tap = {r: min(ph[(0, r, "tap")], ph[(255, r, "tap")]) % T for r in (True, False)}
        best = None
        for i in range(1000):
            p_ = i * T / 1000
            m = min(T - ((tap[r] - p_) % T) - lag[r] for r in (True, False))
            if best is None or m > best[0]:
                best = (m, p_)
        margin, phase = best
        if margin < GUARD:
            die(f"no room for the code change even at two cycles a code ({margin * 1e12:.0f} ps)")
        settle = T

    # the ramp: SETTLE cycles, then 0..255, PER cycles each
    # (the settling cycles hold code 1, so code 0 too is measured just after a one-LSB
    # change, like every other code)
    codes = [1] * SETTLE + [c for c in range(256) for _ in range(per)]
    nc = len(codes)
    tchg = [T0 + (k + 1) * T + phase for k in range(nc)]     # codes[k + 1] from tchg[k]
    # each code's interval, and the part in which its edges are measured (its last cycle)
    bounds = [(tchg[SETTLE - 1 + per * j + per - 1], tchg[SETTLE - 1 + per * j + per])
              for j in range(256)]
    t, vin, vout, steps, t_stop, ipi = transient(setup, "ramp", codes, tchg, nc + 1)
    d = delays(t, vin, vout, vdd, bounds)
    for rising in (True, False):
        for k, (a, b) in enumerate(d[rising]):
            if b > bounds[k][1] - GUARD / 2 or (per == 1 and a < bounds[k][0] + GUARD / 2):
                die(f"code {k}: a code change within {GUARD * 5e11:.0f} ps of a measured edge")
    dr = np.array([b - a for a, b in d[True]])
    df = np.array([b - a for a, b in d[False]])
    sr, sf = np.diff(dr), np.diff(df)
    span = dr[-1] - dr[0]
    step_max = max(np.max(np.abs(sr)), np.max(np.abs(sf)))
    nonmono = int(np.sum(sr < -NONMONO) + np.sum(sf < -NONMONO))

    np.savetxt(os.path.join(setup.dir, "pi_curve.txt"),
               np.column_stack([np.arange(256), dr * 1e12, df * 1e12]),
               fmt=["%d", "%.4f", "%.4f"], header="code delay_rise_ps delay_fall_ps")
    print(f"# pi: corner {os.environ.get('SIGNOFF_CORNER', args.corner)}, band {BAND} (stage "
          f"rising delay {stage_dly * 1e12:.1f} ps), vctrl {VCTRL} V"
          f"{', STAND-IN bias and tap' if args.standin else ''}")
    print(f"# pi: delay code 0 / 128 / 255: rising {dr[0] * 1e12:.2f} / {dr[128] * 1e12:.2f} / "
          f"{dr[255] * 1e12:.2f} ps, falling {df[0] * 1e12:.2f} / {df[128] * 1e12:.2f} / "
          f"{df[255] * 1e12:.2f} ps; falling span {(df[-1] - df[0]) * 1e12:.2f} ps")
    print(f"# pi: smallest step rising {np.min(sr) * 1e12:.3f} ps, falling {np.min(sf) * 1e12:.3f} ps;"
          f" PI supply {ipi * 1e6:.1f} uA over the ramp; code change {phase * 1e12:.0f} ps "
          f"into each cycle, {settle * 1e12:.0f} ps before the next tap edge; {per} cycle(s) a code")
    if RETRIED:
        print(f"# pi: runs repeated at a {RETRY_STEP} step after a timestep abort: {' '.join(RETRIED)}")
    print(f"span_ps = {span * 1e12:.3f}")
    print(f"step_max_ps = {step_max * 1e12:.3f}")
    print(f"lsb_ps = {span * 1e12 / 255:.4f}")
    print(f"nonmono = {nonmono}")
    print(f"codes = {len(dr)}")
    print(f"sim_time_ns = {t_stop * 1e9:.1f}")
    print(f"steps = {steps}")


if __name__ == "__main__":
    main()
