#!/usr/bin/env python3
"""Tap mismatch of the locked delay line"""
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
from pi import crossings  # noqa: E402

AVT = 1.2e-9          # V m, Pelgrom coefficient of the threshold offsets (1.2 mV um)
FIN_WIDTH = 70.5e-9   # m, effective width of one fin
SEEDS = range(1, 11)
T = 1e-9              # s, reference period
T0 = 0.2e-9           # s, first rising reference edge
CYCLES = 3            # the last rising edge is measured
EDGE = 15e-12
RSRC = 200
LOCK_TOL = 2e-12      # s, |t8 - t0 - T| at the chosen vctrl
LOCK_TRIES = 6
V_LOW, V_HIGH = 0.275, 0.425   # the middle half of the control window
LOCK_ERROR = 5e-12    # s, static lock error the trim must absorb
N_SIGMA = 4
# Convergence routes tried in turn: this BSIM-CMG model's operating point fails at some
# bias points and not at the next (doc/notes/line-op-convergence.md).
# The first route skips the operating point: supplies ramp from zero in 50 ps and the
# bias has settled well before the measured edge, two periods later (the bridge errors
# agree with an operating-point start within 0.02 ps).
ROUTES = [("", "rshunt=1e9", "uic"),
          (".nodeset v(xbias.pa)=0.38 v(vbn)=0.46 v(vbp)=0.30", "rshunt=1e12", "")]


def sigma_vt(nfin, length):
    """Threshold sigma of one device, V."""
    return AVT / np.sqrt(nfin * FIN_WIDTH * length)


def spice_number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def with_mismatch(subckt, name, rng):
    """The subcircuit renamed to `name`, each device with its own delvtrand draw."""
    out = []
    for line in subckt.splitlines():
        if re.match(r"(?i)^\s*\.subckt\s", line):
            words = line.split()
            words[1] = name
            line = " ".join(words)
        elif re.match(r"(?i)^\s*\.ends", line):
            line = f".ends {name}"
        elif re.match(r"(?i)^\s*N\w*\s", line):
            body, _, comment = line.partition("$")
            nfin = int(re.search(r"(?i)\bnfin=(\d+)", body).group(1))
            length = spice_number(re.search(r"(?i)\bl=(\S+)", body).group(1))
            dv = rng.normal(0.0, sigma_vt(nfin, length))
            line = f"{body.rstrip()} delvtrand={dv:.6e}"
        out.append(line)
    return "\n".join(out) + "\n"


def bridge_errors(taps):
    """Tap errors against a straight line from t0 to t8 (the locked line's ramp removed)."""
    taps = np.asarray(taps, float)
    d = taps - taps[..., :1]
    k = np.arange(taps.shape[-1])
    return d - k * d[..., -1:] / (taps.shape[-1] - 1)


def stage_sigma(taps):
    """Pooled sigma of the stage delays about each line's own mean stage delay."""
    s = np.diff(np.asarray(taps, float), axis=-1)
    if s.ndim != 2 or s.shape[0] < 2:
        raise ValueError("need at least two lines of taps")
    dev = s - s.mean(axis=1, keepdims=True)
    return float(np.sqrt(np.sum(dev ** 2) / (s.shape[0] * (s.shape[1] - 1))))


def worst_tap_sigma(errors):
    """The largest rms over lines of any tap's error, and that tap."""
    rms = np.sqrt(np.mean(np.asarray(errors, float) ** 2, axis=0))
    k = int(np.argmax(rms))
    return float(rms[k]), k


def centred(errors, n_taps=8):
    """Errors of the taps that feed PIs (t0..t7) about their own mean: what the codes
    must take out when their mean is held at mid."""
    e = np.asarray(errors, float)[..., :n_taps]
    return e - e.mean(axis=-1, keepdims=True)


def pooled_sigma(errors):
    """Rms over every line and tap: one sigma for taps that share one distribution."""
    e = np.asarray(errors, float)
    if e.ndim != 2 or e.shape[0] < 2:
        raise ValueError("need at least two lines of tap errors")
    return float(np.sqrt(np.mean(e ** 2)))


def centred_factor(n_taps=8):
    """Sigma of the worst centred tap error per unit stage sigma, for independent stages."""
    k = np.arange(n_taps + 1)
    walk = np.tril(np.ones((n_taps + 1, n_taps)), -1)        # t_k: the stages before k
    bridge = walk - np.outer(k / n_taps, np.ones(n_taps))    # less the line from t0 to t8
    m = bridge[:n_taps] - bridge[:n_taps].mean(axis=0)
    return float(np.sqrt(np.max(np.sum(m ** 2, axis=1))))


def ramp_centred(n_taps=8):
    """Largest centred tap error of a lock error spread along the line."""
    return LOCK_ERROR * max(abs(k - (n_taps - 1) / 2) for k in range(n_taps)) / n_taps


def span_pct_needed(sigma_worst, t_lock, t_ref, ramp):
    """Least PI span, % of T, at reference period t_ref: twice N_SIGMA sigma of the worst
    tap (a share of T, measured at t_lock) plus the ramp."""
    return 200.0 * (N_SIGMA * sigma_worst / t_lock + ramp / t_ref)


def die(msg):
    print(f"# line_mismatch: {msg}", file=sys.stderr)
    sys.exit(1)


class Runner:
    def __init__(self, corner, out):
        self.corner, self.dir = corner, out
        os.makedirs(out, exist_ok=True)
        self.vdd = kit.CORNERS[corner]["vdd"]
        with open(os.path.join(out, ".spiceinit"), "w") as f:
            f.write(kit.spiceinit())
        with open(os.path.join(out, "header.spice"), "w") as f:
            f.write(kit.header(corner))
        cells = kit.leaf_netlist(ROOT)
        with open(os.path.join(out, "cells.spice"), "w") as f:
            f.write(cells)
        m = re.search(r"(?ims)^\.subckt\s+dl_stage\s.*?^\.ends\b[^\n]*", cells)
        if not m:
            die("no dl_stage in spice/")
        self.stage = m.group(0)
        self.steps = 0

    def deck(self, band, vctrl, seed, route):
        vdd = self.vdd
        pts = ["0 0"]
        for i in range(CYCLES + 1):
            t = T0 + i * T
            pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + T / 2:.6e} {vdd}",
                    f"{t + T / 2 + EDGE:.6e} 0"]
        on = "pwl(0 0 50p {vdd})" if route[2] else "{vdd}"
        bits = [on if (band >> i) & 1 else "0" for i in range(4)]
        s = ["line mismatch", ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {on}", "vss vss 0 0",
             f"vref ref_s 0 pwl({' '.join(pts)})", f"rref ref_s ref_in {{{RSRC}*res_scale}}",
             f"vvc vc_s 0 {vctrl:.5f}", f"rvc vc_s vctrl {{{RSRC}*res_scale}}",
             "cvc vctrl vss {1.0f*wire_scale*cap_scale}"]
        for i, b in enumerate(bits):
            s.append(f"vb{i} b{i} 0 {b}")
        s.append("Xrb ref_in vss ref t0 vdd vss refbuf")
        s.append("Xbias vctrl vss vss vss b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss bias")
        rng = np.random.default_rng(seed) if seed else None
        for k in range(1, 10):
            name = "dl_stage"
            if rng is not None:
                name = f"dl_stage_m{k}"
                s.append(with_mismatch(self.stage, name, rng))
            out = f"t{k}" if k < 9 else "tdum"
            s.append(f"Xs{k} t{k - 1} {out} vbn vbp b0 b1 b2 b3 vdd vss {name}")
        # PI input inverter on every tap
        for k in range(1, 9):
            s.append(f"Nqn{k} q{k} t{k} vss vss nmos_rvt nfin=2 l=21n asej=1836a adej=1836a "
                     f"psej=190n pdej=190n")
            s.append(f"Nqp{k} q{k} t{k} vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a "
                     f"psej=190n pdej=190n")
            s.append(f"Cwq{k} q{k} vss {{0.15f*wire_scale*cap_scale}}")
        t_stop = T0 + CYCLES * T + 1.5 * T
        s += [f".options method=trap {route[1]}", route[0],
              f".tran 1p {t_stop:.6e} {route[2]}",
              ".control", "run",
              "wrdata taps.dat " + " ".join(f"v(t{k})" for k in range(9)),
              "let npts = length(time)", "print npts", "quit", ".endc", ".end"]
        return "\n".join(s) + "\n"

    def taps(self, band, vctrl, seed=0, routes=ROUTES):
        """Rising edge times of t0..t8 for the last measured reference edge."""
        for route in routes:
            with open(os.path.join(self.dir, "line.sp"), "w") as f:
                f.write(self.deck(band, vctrl, seed, route))
            p = subprocess.run(["ngspice", "-b", "line.sp"], cwd=self.dir,
                               capture_output=True, text=True)
            log = p.stdout + p.stderr
            open(os.path.join(self.dir, f"line_{seed}.log"), "w").write(log)
            bad = [l for l in log.splitlines()
                   if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small", l)]
            m = re.search(r"^npts\s*=\s*([0-9.eE+]+)", log, re.M)
            if not (p.returncode or bad or not m):
                break
            print(f"# line_mismatch: seed {seed}: no convergence with {route[1]}"
                  f"{' and a nodeset' if route[0] else ''}; next route", flush=True)
        else:
            die(f"ngspice failed (band {band}, vctrl {vctrl:.4f}, seed {seed}): "
                + "; ".join(bad[:3]))
        self.steps += int(float(m.group(1)))
        raw = np.loadtxt(os.path.join(self.dir, "taps.dat"))
        t = raw[:, 0]
        tr = crossings(t, raw[:, 1], self.vdd / 2, True)
        t_ref = [x for x in tr if x > T0 + (CYCLES - 1) * T]
        if not t_ref:
            die(f"no t0 edge in cycle {CYCLES} (seed {seed})")
        out = [t_ref[0]]
        for k in range(1, 9):
            c = crossings(t, raw[:, 2 * k + 1], self.vdd / 2, True)
            c = c[c > out[-1]]
            if not len(c):
                die(f"no rising edge on t{k} (seed {seed})")
            out.append(c[0])
        return np.array(out)


def lock(run, band, v0=0.35):
    """vctrl that puts t8 one period after t0 in this band (None if it leaves the
    window), and whether the band is too slow at the middle of the window."""
    pts = []
    v = v0
    for _ in range(LOCK_TRIES):
        d = run.taps(band, v)
        d8 = d[8] - d[0]
        pts.append((v, d8))
        print(f"# line_mismatch: band {band}, vctrl {v:.4f} V: line {d8 * 1e12:.1f} ps",
              flush=True)
        if abs(d8 - T) < LOCK_TOL:
            return v, pts[0][1] > T
        if len(pts) == 1:
            v = v + (0.03 if d8 > T else -0.03)
        else:
            (v1, d1), (v2, d2) = pts[-2], pts[-1]
            v = v2 + (T - d2) * (v2 - v1) / (d2 - d1)
        if not 0.15 < v < 0.55:
            return None, pts[0][1] > T
    die(f"band {band}: no lock within {LOCK_TRIES} runs")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, default=4)
    ap.add_argument("--vctrl", type=float, default=0.35, help="first vctrl of the lock search")
    args = ap.parse_args()
    run = Runner(args.corner, os.path.join(ROOT, "build/line_mismatch", args.corner))

    # lock point: a band whose lock vctrl lies in the middle half of the window
    band = args.band
    for _ in range(16):
        vlock, slow = lock(run, band, args.vctrl)
        if vlock is not None and V_LOW <= vlock <= V_HIGH:
            break
        band += -1 if slow else 1
        if not 0 <= band <= 15:
            die("no band locks inside the middle half of the window")
    nominal = run.taps(band, vlock)
    print(f"# line_mismatch: lock at band {band}, vctrl {vlock:.4f} V, line "
          f"{(nominal[8] - nominal[0]) * 1e12:.2f} ps")

    # seeds
    taps = []
    for seed in SEEDS:
        d = run.taps(band, vlock, seed)
        taps.append(d)
        e = (bridge_errors(d) - bridge_errors(nominal)) * 1e12
        print(f"# line_mismatch: seed {seed}: line {(d[8] - d[0]) * 1e12:.2f} ps, tap errors "
              + " ".join(f"{x:+.2f}" for x in e[1:8]) + " ps", flush=True)
    taps = np.array(taps)
    errors = bridge_errors(taps) - bridge_errors(nominal)
    s_stage = stage_sigma(taps)
    s_tap, k_tap = worst_tap_sigma(errors)
    s_one, k_one = worst_tap_sigma(centred(errors))
    s_cen = pooled_sigma(centred(errors))
    s_model = centred_factor() * s_stage
    periods = (1 / 0.7e9, 1 / 1.2e9)
    need = max(span_pct_needed(max(s_cen, s_model), T, t, ramp_centred()) for t in periods)
    need_bridge = max(span_pct_needed(max(s_tap, np.sqrt(2) * s_stage), T, t,
                                      LOCK_ERROR * 7 / 8) for t in periods)
    print("# line_mismatch: tap rms " + " ".join(
        f"t{k} {np.sqrt(np.mean(errors[:, k] ** 2)) * 1e12:.2f}" for k in range(1, 8)) + " ps")
    print("# line_mismatch: centred rms " + " ".join(
        f"t{k} {v * 1e12:.2f}" for k, v in
        enumerate(np.sqrt(np.mean(centred(errors) ** 2, axis=0)))) + " ps")
    print(f"band = {band}")
    print(f"vctrl_v = {vlock:.4f}")
    print(f"seeds = {len(taps)}")
    print(f"stage_sigma_ps = {s_stage * 1e12:.3f}")
    print(f"bridge_sigma_ps = {np.sqrt(2) * s_stage * 1e12:.3f}")
    print(f"worst_tap_sigma_ps = {s_tap * 1e12:.3f}")
    print(f"worst_tap = {k_tap}")
    print(f"centred_sigma_ps = {s_cen * 1e12:.3f}")
    print(f"centred_largest_tap_ps = {s_one * 1e12:.3f}")
    print(f"centred_largest_tap = {k_one}")
    print(f"centred_model_sigma_ps = {s_model * 1e12:.3f}")
    print(f"span_t_pct_needed = {need:.2f}")
    print(f"span_t_pct_bridge_rule = {need_bridge:.2f}")
    print(f"steps = {run.steps}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
