#!/usr/bin/env python3
"""Static offset bench"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import kit  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import crossings, time_nonneg  # noqa: E402,F401

BANDS = (0, 15)                  # fastest and slowest band
DELAY_BANDS = (0, 8, 15)         # bands whose stage delay is measured
# lock points: vctrl and reference; the band is the one that locks there. The slowest
# reference at the slow quarter gives the slowest t8 edge and the least Icp, the fastest
# at the fast quarter the fastest edge and the most Icp.
POINTS = ((0.275, 0.7e9), (0.35, 1.0e9), (0.425, 1.2e9))
SWEEP = (0.275, 0.425, 0.025)    # DC sweep of vctrl for the current match
EDGE = 15e-12                    # source edges
PHASES = (-8e-12, 8e-12)         # aimed phase error of each pair
MAXSTEP = 4e-12                  # largest time step: zeros within 0.2 ps of a 3 ps run (5 ps: 0.9 ps off)
SOURCE = "{200*res_scale}"
AC_F = 100e6                     # vctrl capacitance measured at this frequency
CLOOP = kit.cloop()              # cp's loop capacitor before cap_scale
CWIRE = 1.0e-15                  # vctrl's wire load before wire_scale and cap_scale


class BenchError(Exception):
    pass


# --- figure arithmetic --------------------------------------------------------------

def charge(t, i, a, b):
    """Integral of i over [a, b], trapezoidal on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t[0] <= a < b <= t[-1]:
        raise BenchError(f"window {a:.4e}-{b:.4e} s outside the run")
    k = (t > a) & (t < b)
    tt = np.concatenate(([a], t[k], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[k], [np.interp(b, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def both_high(t, x, y, level, a, b):
    """Time within [a, b] during which x and y are both above level."""
    t = np.asarray(t, dtype=float)
    k = (t > a) & (t < b)
    tt = np.concatenate(([a], t[k], [b]))
    hi = np.minimum(np.interp(tt, t, x), np.interp(tt, t, y)) - level
    return time_nonneg(tt, hi)


def zero_phase(phases, charges):
    """Phase error at which the charge per cycle is zero, from a straight line through
    (phase, charge); more phase error (line late) must give more charge."""
    p = np.asarray(phases, dtype=float)
    q = np.asarray(charges, dtype=float)
    if len(p) < 2 or len(p) != len(q) or not np.all(np.isfinite(p) & np.isfinite(q)):
        raise BenchError("the zero needs two finite (phase, charge) pairs")
    if np.ptp(p) < 1e-12:
        raise BenchError("the phase errors are too close for a slope")
    slope, icept = np.polyfit(p, q, 1)
    if slope <= 0:
        raise BenchError(f"charge falls with phase error ({slope:.3g} C/s): up and dn swapped")
    return float(-icept / slope), float(slope)


def mismatch_pct(iup, idn):
    """(Iup - Idn) as % of their mean, point by point."""
    u = np.asarray(iup, dtype=float)
    d = np.asarray(idn, dtype=float)
    if len(u) == 0 or len(u) != len(d) or np.any(u <= 0) or np.any(d <= 0):
        raise BenchError("up and dn currents must be positive and paired")
    return 200 * (u - d) / (u + d)


def device_capacitance(total, scales):
    """Device capacitance on vctrl: the measured total less Cloop and the wire load."""
    if not total > 0:
        raise BenchError(f"vctrl capacitance {total:.3e} F: not a capacitance")
    passive = CLOOP * scales["cap_scale"] + CWIRE * scales["wire_scale"] * scales["cap_scale"]
    dev = total - passive
    if dev < 0:
        raise BenchError(f"vctrl capacitance {total:.3e} F is under Cloop and wire ({passive:.3e} F)")
    return dev


def header_scales(header):
    """cap_scale and wire_scale from the corner header's .param lines."""
    out = {}
    for k in ("cap_scale", "wire_scale"):
        m = re.search(r"(?im)^\.param\s+%s\s*=\s*([0-9.eE+-]+)" % k, header)
        if not m:
            raise BenchError(f"the corner header sets no {k}")
        out[k] = float(m.group(1))
    return out


def worst(values):
    """The value farthest from zero, with its sign."""
    v = list(values)
    if not v:
        raise BenchError("nothing to pick from")
    return max(v, key=abs)


def read_data(path, ncol):
    """Columns of an ngspice wrdata file (time or sweep first, then ncol values)."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 2 or a.shape[1] != 2 * ncol:
        raise BenchError(f"{os.path.basename(path)}: {a.shape} values, not {ncol} columns")
    return a[:, 0], [a[:, 2 * j + 1] for j in range(ncol)]


def check_log(log, name):
    """ngspice can exit 0 after an abort: read the log."""
    bad = [l for l in log.splitlines()
           if re.search(r"(?i)^\s*error|aborted|timestep too small|simulation\(s\) aborted"
                        r"|failed!|no such vector|cannot open", l)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}")


# --- lock points ---------------------------------------------------------------------

def pick_band(delays, period):
    """The band whose stage delay is nearest period / 8, from the delays of a few bands
    {code: delay} read piecewise linearly in the code; clamped to 0..15. Returns the band
    and its interpolated delay."""
    codes = sorted(delays)
    d = [delays[k] for k in codes]
    if codes[0] != 0 or codes[-1] != 15 or any(b <= a for a, b in zip(d, d[1:])):
        raise BenchError(f"stage delays not rising with the band code: {delays}")
    every = np.interp(np.arange(16), codes, d)
    band = int(np.argmin(np.abs(every - period / 8)))
    return band, float(every[band])


def read_op(path):
    """Node voltages of an ngspice ASCII raw file of one operating point; device-internal
    nodes and branch currents left out."""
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
    return {m[2:-1]: x for m, x in zip(names, vals)
            if m.startswith("v(") and "#" not in m}


# --- decks ---------------------------------------------------------------------------

def levels(name, band, vdd):
    """The band code as four held levels, each through the source impedance."""
    return "\n".join(f"V{name}{j} {name}{j}_s 0 {vdd * ((band >> j) & 1)}\n"
                     f"R{name}{j} {name}{j}_s {name}{j} {SOURCE}" for j in range(4))


def pulse_pwl(name, node, vdd, rises, period):
    """A source through the bench's source impedance, 15 ps edges, high for half a period."""
    pts = ["0 0"]
    for r in rises:
        pts += [f"{r:.6e} 0", f"{r + EDGE:.6e} {vdd}", f"{r + period / 2:.6e} {vdd}",
                f"{r + period / 2 + EDGE:.6e} 0"]
    return f"V{name} {name}_s 0 pwl({' '.join(pts)})\nR{name} {name}_s {node} {SOURCE}\n"


def input_load(node):
    """The pfd's load on one input: its two squarers' first inverters."""
    j = "asej={0}a adej={0}a psej={1}n pdej={2}n"
    n2 = j.format(1836, 190, 190)
    p3 = j.format(2754, 285, 285)
    return "\n".join(f"Nl{node}{k}n l{node}{k} {node} 0 0 nmos_slvt nfin=2 l=21n {n2}\n"
                     f"Nl{node}{k}p l{node}{k} {node} vdd vdd pmos_rvt nfin=3 l=21n {p3}"
                     for k in (1, 2))


class Bench:
    def __init__(self, blocks=("refbuf", "dl_stage", "bias", "pfd", "cp", "pi_load")):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"]
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise BenchError("run through signoff: " + ", ".join(miss) + " not set")
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.header = open(os.environ["SIGNOFF_HEADER"]).read()
        self.scales = header_scales(self.header)
        os.makedirs(self.dir, exist_ok=True)
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        for b in blocks:
            if not re.search(r"(?im)^\.subckt\s+%s\s" % b, cells):
                raise BenchError(f"the netlist holds no {b}: list it among the bench's cells")
        with open(os.path.join(self.dir, "cells.spice"), "w") as f:
            f.write(cells)

    def run(self, name, body):
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(f"offset bench: {name}\n{self.header}\n.include cells.spice\n{body}\n.end\n")
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        with open(os.path.join(self.dir, name + ".log"), "w") as f:
            f.write(log)
        if p.returncode:
            raise BenchError(f"{name}: ngspice exit {p.returncode}")
        check_log(log, name)
        return log

    # up and dn currents, held levels, DC sweep of vctrl
    def currents(self, band):
        v = self.vdd
        lo, hi, step = SWEEP
        body = f"""Vdd vdd 0 {v}
{levels("b", band, v)}
Vvc vc 0 dc 0.35 ac 1
Vm vc vctrl 0
Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias
Vu up_s 0 {v}
Ru up_s up {SOURCE}
Vub upb_s 0 0
Rub upb_s upb {SOURCE}
Vd dn_s 0 0
Rd dn_s dn {SOURCE}
Vdb dnb_s 0 {v}
Rdb dnb_s dnb {SOURCE}
Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp
.control
dc Vvc {lo} {hi + step / 2} {step}
wrdata cur_up_b{band}.dat i(Vm)
alter Vu dc = 0
alter Vub dc = {v}
alter Vd dc = {v}
alter Vdb dc = 0
dc Vvc {lo} {hi + step / 2} {step}
wrdata cur_dn_b{band}.dat i(Vm)
alter Vd dc = 0
alter Vdb dc = {v}
ac lin 1 {AC_F} {AC_F}
let cvc = imag(i(Vm)) / (2 * pi * {AC_F})
wrdata cur_c_b{band}.dat cvc
quit
.endc"""
        self.run(f"cur_b{band}", body)
        vu, (iu,) = read_data(os.path.join(self.dir, f"cur_up_b{band}.dat"), 1)
        vd, (idn,) = read_data(os.path.join(self.dir, f"cur_dn_b{band}.dat"), 1)
        if len(vu) != len(vd) or np.any(np.abs(vu - vd) > 1e-6):
            raise BenchError("the two sweeps differ")
        c = np.loadtxt(os.path.join(self.dir, f"cur_c_b{band}.dat"), ndmin=2)
        if c.shape != (1, 2):
            raise BenchError(f"cur_c_b{band}.dat: {c.shape} values")
        # Vm runs from the source into vctrl: up pushes current back into it
        return vu, -iu, idn, device_capacitance(float(c[0, 1]), self.scales)

    # stage delays of a few bands and refbuf's delay, one edge from rest (the band bank's
    # TG switches make it the same as a running edge's)
    def delays(self, vc):
        v = self.vdd
        period = 2e-9
        rises = [0.1e-9]
        body = [f"Vdd vdd 0 {v}", pulse_pwl("r", "in", v, rises, period),
                f"Vvc vctrl 0 {vc}", levels("c", 0, v),
                "Xbias vctrl 0 0 0 c0 c1 c2 c3 vbn vbp icp_n icp_p vdd 0 bias",
                "Xrb in 0 ref t0 vdd 0 refbuf",
                "Xs1 t0 l1 vbn vbp c0 c1 c2 c3 vdd 0 dl_stage", input_load("t0")]
        for k in DELAY_BANDS:
            body += [levels(f"k{k}_", k, v),
                     f"Xk{k} in o{k} vbn vbp k{k}_0 k{k}_1 k{k}_2 k{k}_3 vdd 0 dl_stage",
                     f"Xd{k} o{k} l{k} vbn vbp k{k}_0 k{k}_1 k{k}_2 k{k}_3 vdd 0 dl_stage",
                     input_load(f"o{k}")]
        probes = " ".join(["v(in)", "v(t0)"] + [f"v(o{k})" for k in DELAY_BANDS])
        body += [".options method=trap", f".tran 2p {rises[0] + 0.45 * period:.4e} 0 10p",
                 f".control\nrun\nwrdata delays.dat {probes}\nquit\n.endc"]
        name = f"delays_{int(round(vc * 1000))}"
        self.run(name, "\n".join(body))
        t, cols = read_data(os.path.join(self.dir, "delays.dat"), 2 + len(DELAY_BANDS))
        e = [crossings(t, x, v / 2) for x in cols]
        if min(len(x) for x in e) < 1:
            raise BenchError(f"{name}: a stage did not pass the edge")
        stage = {k: float(x[0] - e[0][0]) for k, x in zip(DELAY_BANDS, e[2:])}
        return stage, float(e[1][0] - e[0][0])

    def circuit(self, band, vc, period, rises0, rises8, en_at, clr_at):
        """t0 from refbuf through a line stage, as the whole deck makes it, and t8 from a
        stage driven by a delayed copy of the reference; each with the line's next stage and
        a PI input as load; bias, pfd and cp; vctrl held by a source."""
        v = self.vdd
        return (f"Vdd vdd 0 {v}\n" + pulse_pwl("r0", "in0", v, rises0, period)
                + pulse_pwl("r8", "in8", v, rises8, period) + levels("b", band, v) +
                "\nXrb in0 0 ref rline vdd 0 refbuf\n"
                "Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage\n"
                "Xpl0 t0 vdd 0 pi_load\n"
                "Xpd0 t0 vdd 0 pi_load\n"
                "Xpl8 t8 vdd 0 pi_load\n"
                "Xpd8 t8 vdd 0 pi_load\n"
                "Xs8 in8 t8 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage\n"
                "Xs1 t0 l1 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage\n"
                "Xsd t8 l9 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage\n"
                f"Vvc vc 0 {vc}\nVm vc vctrl 0\n"
                "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias\n"
                f"Ven en_s 0 pwl(0 0 {en_at:.4e} 0 {en_at + EDGE:.4e} {v})\n"
                f"Ren en_s en {SOURCE}\n"
                f"Vclr clr_s 0 pwl(0 {v} {clr_at:.4e} {v} {clr_at + EDGE:.4e} 0)\n"
                f"Rclr clr_s clr {SOURCE}\n"
                "Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp\n")

    # pfd, cp and bias with line-like t8, vctrl held; charge per cycle
    def pulses(self, band, vc, period, skew, lag):
        v = self.vdd
        n = len(PHASES)
        # the first t0 edge arms the pfd; t8 edge k pairs with t0 edge k + 1
        t0 = 0.3e-9
        rises0 = [t0 + k * period for k in range(n + 1)]
        rises8 = [t0 + (k + 1) * period + PHASES[k] - skew for k in range(n)]
        t_stop = rises0[-1] + lag + 0.45 * period + 0.05e-9
        name = f"pulses_b{band}_{int(round(vc * 1000))}"

        # the analog part's operating point, the pfd's outputs at their reset levels
        op = self.circuit(band, vc, period, rises0, rises8, t0 - 0.1e-9, t0 - 0.15e-9)
        op += (f"Vu up 0 0\nVub upb 0 {v}\nVd dn 0 0\nVdb dnb 0 {v}\n"
               f".control\nop\nset filetype=ascii\nwrite {name}_op.raw\nquit\n.endc")
        self.run(name + "_op", op)
        ic = read_op(os.path.join(self.dir, name + "_op.raw"))
        # from there, in time: en low and clr high hold every flop in its reset state
        body = self.circuit(band, vc, period, rises0, rises8, t0 - 0.1e-9, t0 - 0.15e-9)
        body += "Xpfd t0 t8 en clr up upb dn dnb slip vdd 0 pfd\n"
        body += "".join(f".ic v({k})={x:.6g}\n" for k, x in sorted(ic.items()))
        body += (".options method=trap\n"
                 f".tran 1p {t_stop:.4e} 0 {MAXSTEP:.0e} uic\n"
                 ".control\nrun\nwrdata pulses.dat v(t0) v(t8) i(Vm) v(upb) v(dn)\nquit\n.endc")
        self.run(name, body)
        t, (v0, v8, im, upb, dn) = read_data(os.path.join(self.dir, "pulses.dat"), 5)
        if t[-1] < t_stop * 0.999:
            raise BenchError(f"{name}: the run stopped at {t[-1]:.4e} s")
        # upb drives the PMOS switch into vctrl (on when low), dn the NMOS one
        return cycles(t, v0, v8, -im, v - upb, dn, v, period, n)


def cycles(t, v0, v8, i_in, up, dn, vdd, period, n):
    """Phase error, charge into vctrl and up/dn overlap of each of the n pairs (t8 edge k
    against t0 edge k + 1; t0's first edge arms the pfd). up and dn are the drives of the
    two switches into vctrl, both high when on."""
    e0 = crossings(t, v0, vdd / 2)
    e8 = crossings(t, v8, vdd / 2)
    if len(e0) != n + 1 or len(e8) != n:
        raise BenchError(f"{len(e0)} t0 and {len(e8)} t8 edges, {n + 1} and {n} expected")
    out = []
    for k in range(n):
        a, b = e0[k + 1] - 0.25 * period, e0[k + 1] + 0.4 * period
        phase = e8[k] - e0[k + 1]
        out.append((phase, charge(t, i_in, a, b), both_high(t, up, dn, vdd / 2, a, b)))
    return out


def main():
    try:
        bench = Bench()
        mism, icp_mid, offsets, overlaps, cdev = [], {}, [], [], []
        for band in BANDS:
            vc, iu, idn, c = bench.currents(band)
            cdev.append(c)
            m = mismatch_pct(iu, idn)
            mism += list(m)
            mid = int(np.argmin(np.abs(vc - 0.35)))
            icp_mid[band] = (iu[mid] + idn[mid]) / 2
            print(f"# corner {bench.corner}, band {band}: Iup - Idn from {m.min():+.2f} to "
                  f"{m.max():+.2f} % over {vc[0]:.3f}-{vc[-1]:.3f} V; Icp {icp_mid[band] * 1e6:.2f} "
                  "uA at 0.35 V", flush=True)
        for point, ref in POINTS:
            stage, dref = bench.delays(point)
            band, delay = pick_band(stage, 1 / ref)
            # t0 passes refbuf and a stage, t8 a stage: aim t8 by refbuf's delay
            res = bench.pulses(band, point, 1 / ref, -dref, delay)
            zero, slope = zero_phase([r[0] for r in res], [r[1] for r in res])
            offsets.append(zero)
            overlaps += [r[2] for r in res]
            pairs = ", ".join(f"{p * 1e12:+.2f} ps {q * 1e15:+.4f} fC" for p, q, _ in res)
            print(f"# vctrl {point:.3f} V, {ref / 1e9:.1f} GHz, band {band} (stage {delay * 1e12:.0f} "
                  f"ps): {pairs}; zero at {zero * 1e12:+.2f} ps, "
                  f"{slope * 1e6:.1f} uA; overlap {max(r[2] for r in res) * 1e12:.1f} ps", flush=True)
        print(f"static_offset_ps = {worst(offsets) * 1e12:.3f}")
        print(f"cp_mismatch_pct = {abs(worst(mism)):.3f}")
        print(f"overlap_ps = {max(overlaps) * 1e12:.2f}")
        print(f"vctrl_device_ff = {max(cdev) * 1e15:.2f}")
        for band in BANDS:
            print(f"icp_b{band}_ua = {icp_mid[band] * 1e6:.3f}")
    except BenchError as e:
        sys.exit(f"# offset: {e}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
