#!/usr/bin/env python3
"""PFD start control and slip bench"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import time_nonneg  # noqa: E402
from offset import (EDGE, SOURCE, Bench, BenchError, crossings, levels,  # noqa: E402
                    pulse_pwl, read_data, read_op)

T = 1e-9                  # reference period
T0 = 0.4e-9               # first t0 edge: enters the empty line, arms the pfd
# (first cycle, end cycle, line delay in periods): early by 200 ps, in lock, late by 150 ps
PHASES = ((0, 4, 0.8), (4, 8, 1.0), (8, 12, 1.15))
VCTRL = 0.35              # held; the cp is the pfd's load
MAXSTEP = 4e-12


# --- figure arithmetic --------------------------------------------------------------

def time_high(t, v, level, a, b):
    """Time v spends above level within [a, b); a pulse already high at a counts from
    its own rising edge, so a pulse the window starts inside is never cut short."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= a < b <= t[-1]:
        raise BenchError(f"window {a:.4e}-{b:.4e} s outside the run")
    if np.interp(a, t, v) > level:
        before = crossings(t[t <= a], v[t <= a], level)
        a = before[-1] if len(before) else t[0]
    k = (t > a) & (t < b)
    tt = np.concatenate(([a], t[k], [b]))
    hi = np.interp(tt, t, v) - level
    return time_nonneg(tt, hi)


def high_at(t, v, level, at):
    return bool(np.interp(at, np.asarray(t, dtype=float), np.asarray(v, dtype=float)) > level)


def windows(n):
    """One window a reference cycle, from just before each t0 edge."""
    return [(T0 + i * T - 0.05e-9, T0 + (i + 1) * T - 0.05e-9) for i in range(n)]


# --- bench ---------------------------------------------------------------------------

def main():
    try:
        bench = Bench(blocks=("pfd", "cp", "bias"))
        v = bench.vdd
        n = PHASES[-1][1]
        rises0 = [T0 + i * T for i in range(n + 1)]
        rises8 = [T0 + i * T + f * T for a, b, f in PHASES for i in range(a, b)]
        t_stop = T0 + n * T + 0.5 * T
        en_at = T0 - 0.3e-9
        clr_at = T0 + 4 * T + 0.3e-9  # after phase A's last pulse, before phase B's first pair

        def circuit():
            return (f"Vdd vdd 0 {v}\n" + pulse_pwl("r0", "t0", v, rises0, T)
                    + pulse_pwl("r8", "fb", v, rises8, T) + levels("b", 0, v) +
                    f"\nVvc vctrl 0 {VCTRL}\n"
                    "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias\n"
                    "Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp\n"
                    f"Ven en_s 0 pwl(0 0 {en_at:.4e} 0 {en_at + EDGE:.4e} {v})\n"
                    f"Ren en_s en {SOURCE}\n"
                    f"Vclr clr_s 0 pwl(0 {v} {en_at:.4e} {v} {en_at + EDGE:.4e} 0 "
                    f"{clr_at:.4e} 0 {clr_at + EDGE:.4e} {v} {clr_at + 0.3e-9:.4e} {v} "
                    f"{clr_at + 0.3e-9 + EDGE:.4e} 0)\n"
                    f"Rclr clr_s clr {SOURCE}\n")

        # the analog part's operating point, the pfd's outputs at their reset levels;
        # then in time from there, en low and clr high holding every flop in reset
        op = circuit() + (f"Vu up 0 0\nVub upb 0 {v}\nVd dn 0 0\nVdb dnb 0 {v}\n"
                          ".control\nop\nset filetype=ascii\nwrite pfd_op.raw\nquit\n.endc")
        bench.run("pfd_op", op)
        ic = read_op(os.path.join(bench.dir, "pfd_op.raw"))
        body = circuit() + "Xpfd t0 fb en clr up upb dn dnb slip vdd 0 pfd\n"
        body += "".join(f".ic v({k})={x:.6g}\n" for k, x in sorted(ic.items()))
        body += (".options method=trap\n"
                 f".tran 1p {t_stop:.4e} 0 {MAXSTEP:.0e} uic\n"
                 ".control\nrun\nwrdata pfd.dat v(up) v(dn) v(slip)\n"
                 "let npts = length(time)\nprint npts\nquit\n.endc")
        log = bench.run("pfd", body)
        m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
        if not m:
            raise BenchError("pfd: no step count")
        t, (up, dn, slip) = read_data(os.path.join(bench.dir, "pfd.dat"), 3)
        if t[-1] < t_stop * 0.999:
            raise BenchError(f"pfd: the run stopped at {t[-1]:.4e} s")

        win = windows(n)
        upw = [time_high(t, up, v / 2, a, b) for a, b in win]
        dnw = [time_high(t, dn, v / 2, a, b) for a, b in win]
        for i in range(n):
            print(f"# cycle {i:2d}: up {upw[i] * 1e12:7.1f} ps, dn {dnw[i] * 1e12:7.1f} ps")
        if high_at(t, up, v / 2, win[0][0]):
            print("# up is high before the first t0 edge: counted whole")
        first = PHASES[0]
        net = np.mean([upw[i] - dnw[i] for i in range(first[0] + 1, first[1])])
        s_a = high_at(t, slip, v / 2, T0 + PHASES[1][0] * T + 0.25e-9)
        s_b = high_at(t, slip, v / 2, T0 + PHASES[2][0] * T - 0.05e-9)
        s_c = high_at(t, slip, v / 2, t_stop - 0.01e-9)
        print(f"first_up_ps = {upw[0] * 1e12:.1f}")
        print(f"start_net_ps = {net * 1e12:.1f}")
        print(f"slip_early = {int(s_a)}")
        print(f"slip_quiet = {int(s_b)}")
        print(f"slip_late = {int(s_c)}")
        print(f"sim_time_ns = {t_stop * 1e9:.1f}")
        print(f"steps = {int(float(m.group(1)))}")
    except BenchError as e:
        sys.exit(f"# pfd: {e}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
