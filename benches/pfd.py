#!/usr/bin/env python3
"""Bench `pfd` (the project's own): the PFD's start control and its slip flag, on
transistors, from cases of the second review of the plan.

t0 is a 1 GHz clock and fb stands for the line end: a second clock whose edge n comes a
set delay D after t0 edge n (both from sources through 200 ohm with 15 ps edges; the
line is empty before t0 edge 0). `en` rises with the line empty, before t0 edge 0.

  phase A, cycles 0-7:   D = 0.8 T (line early by 200 ps). The first t0 edge must set no
                         up (it enters the empty line), and t0 edge n+1 must pair with
                         fb edge n, so every cycle gives dn ~ 200 ps. Without the start
                         control up runs 800 ps a cycle and the loop speeds up an early
                         line (case 3).
  phase B, cycles 8-15:  clr pulses, then D = T (in lock): slip must stay low.
  phase C, cycles 16-23: D = 1.15 T (line late by 150 ps): up ~ 150 ps; slip must set
                         (case 5 asks for a latched long-pulse flag of its own).

Figures (schematic):
  first_up_ps      up pulse width after t0 edge 0 (masked: no pulse)
  start_net_ps     mean (up - dn) width over cycles 1-6 (negative: the early line is
                   slowed down)
  slip_early       slip at the end of phase A (1 set, 0 not)
  slip_quiet       slip at the end of phase B, after the clear
  slip_late        slip at the end of phase C
  sim_time_ns, steps
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib import kit  # noqa: E402
from loop import EDGE, RSRC, crossings, read_data  # noqa: E402

T = 1e-9
T0 = 0.5e-9  # t0 edge 0
PHASES = [(0, 8, 0.8), (8, 16, 1.0), (16, 24, 1.15)]


def edges_pwl(name, node, vdd, rises, width):
    pts = ["0 0"]
    for t in rises:
        pts += [f"{t:.7e} 0", f"{t + EDGE:.7e} {vdd}", f"{t + width:.7e} {vdd}",
                f"{t + width + EDGE:.7e} 0"]
    return f"V{name} {name}_s 0 pwl({' '.join(pts)})\nR{name} {name}_s {node} {RSRC}\n"


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/pfd")
    os.makedirs(d, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = kit.header("tt")
        cells = kit.leaf_netlist(ROOT, ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R",
                                        "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R",
                                        "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
                                        "BUFx2_ASAP7_75t_R", "AND2x2_ASAP7_75t_R"])
        vdd = 0.7
        open(os.path.join(d, ".spiceinit"), "w").write(kit.spiceinit())
    open(os.path.join(d, "cells.spice"), "w").write(cells)
    n = PHASES[-1][1]
    t0 = [T0 + i * T for i in range(n + 1)]
    fb = []
    for a, b, f in PHASES:
        fb += [T0 + i * T + f * T for i in range(a, b)]
    t_stop = T0 + n * T + 0.5 * T
    clr_at = T0 + 8 * T + 0.3e-9  # after phase A's last pulse, before phase B's first pair
    # power-up from zero (uic), as in the loop bench: the flops' operating point is slow
    # to find (doc/notes/loop-operating-point.md)
    src = [f"vdd vdd 0 pwl(0 0 50p {vdd})", "vss vss 0 0"]
    src.append(edges_pwl("t0", "t0", vdd, t0, T / 2))
    src.append(edges_pwl("fb", "fb", vdd, fb, T / 2))
    src.append(f"Ven en_s 0 pwl(0 0 {T0 - 0.3e-9:.7e} 0 {T0 - 0.3e-9 + EDGE:.7e} {vdd})\n"
               f"Ren en_s en {RSRC}")
    src.append(f"Vclr clr_s 0 pwl(0 0 50p {vdd} {T0 - 0.3e-9:.7e} {vdd} {T0 - 0.3e-9 + EDGE:.7e} 0 "
               f"{clr_at:.7e} 0 {clr_at + EDGE:.7e} {vdd} {clr_at + 0.3e-9:.7e} {vdd} "
               f"{clr_at + 0.3e-9 + EDGE:.7e} 0)\nRclr clr_s clr {RSRC}")
    # the charge pump's switch gates stand for the PFD's load
    body = "\n".join(src) + "\nXpfd t0 fb en clr up upb dn dnb slip vdd vss pfd\n"
    for net in ("up", "upb", "dn", "dnb"):
        body += f"Nl{net} vss {net} vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n\n"
    body += ".options method=trap klu\n"
    body += f".tran 5p {t_stop:.7e} 0 3p uic\n"
    body += (".control\nrun\nwrdata pfd.dat v(up) v(dn) v(slip)\n"
             "let npts = length(time)\nprint npts\nquit\n.endc\n")
    with open(os.path.join(d, "pfd.sp"), "w") as f:
        f.write(f"pfd bench\n{header}\n.include cells.spice\n{body}.end\n")
    p = subprocess.run(["ngspice", "-b", "pfd.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    open(os.path.join(d, "pfd.log"), "w").write(log)
    if p.returncode or re.search(r"(?im)^\s*error|aborted|timestep too small", log):
        sys.exit("# pfd: ngspice failed, see pfd.log")
    m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
    if not m:
        sys.exit("# pfd: no step count")
    t, (up, dn, slip) = read_data(os.path.join(d, "pfd.dat"), 3)
    if t[-1] < t_stop * 0.999:
        sys.exit("# pfd: the run stopped early")

    def width(v, a, b):
        """Total time v is above vdd/2 within [a, b)."""
        r = crossings(t, v, vdd / 2)
        f = crossings(t, v, vdd / 2, rising=False)
        tot = 0.0
        for x in r[(r >= a) & (r < b)]:
            later = f[f > x]
            tot += (later[0] if len(later) else b) - x
        return tot

    def at(v, tt):
        return float(np.interp(tt, t, v))

    win = [(T0 + i * T - 0.05e-9, T0 + (i + 1) * T - 0.05e-9) for i in range(n)]
    upw = [width(up, a, b) for a, b in win]
    dnw = [width(dn, a, b) for a, b in win]
    for i in range(n):
        print(f"# cycle {i:2d}: up {upw[i] * 1e12:7.1f} ps, dn {dnw[i] * 1e12:7.1f} ps")
    first_up = upw[0]
    net = np.mean([upw[i] - dnw[i] for i in range(1, 7)])
    s_a = at(slip, T0 + 8 * T + 0.25e-9)
    s_b = at(slip, T0 + 16 * T - 0.05e-9)
    s_c = at(slip, t_stop - 0.01e-9)
    print(f"first_up_ps = {first_up * 1e12:.1f}")
    print(f"start_net_ps = {net * 1e12:.1f}")
    print(f"slip_early = {int(s_a > vdd / 2)}")
    print(f"slip_quiet = {int(s_b > vdd / 2)}")
    print(f"slip_late = {int(s_c > vdd / 2)}")
    print(f"sim_time_ns = {t_stop * 1e9:.1f}")
    print(f"steps = {int(float(m.group(1)))}")


if __name__ == "__main__":
    main()
