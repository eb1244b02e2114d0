#!/usr/bin/env python3
"""Bench model: block figures at the corner, edge-level start-up and calibration"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from lib import blockfig  # noqa: E402
from lib.blockfig import BlockError, say  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import as_file  # noqa: E402
from model import dll, edges, lms  # noqa: E402

KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
             "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
             "BUFx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R", "AND2x2_ASAP7_75t_R"]
FREF = 1e9
SWEEP = np.round(np.arange(0.70, 1.2001, 0.01), 2) * 1e9
NOISE = 0.3e-12          # decision noise, rms (the calibration budget)
LATENCY = 2              # logic cycles from a decision to its code
FATAL = re.compile(r"(?i)timestep too small|aborted|fatal|op failed|can't find|"
                   r"unknown subckt|no such|^\s*error(?!:\s*measure)")


class Runner:
    """Runs an ngspice deck body with the corner's header and the leaf netlist."""

    def __init__(self, folder, header, netlist):
        self.dir = folder
        self.header = header
        self.netlist = netlist

    def __call__(self, name, body):
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(f"model bench: {name}\n.include {self.header}\n.include {self.netlist}\n"
                    f"{body}\n.end\n")
        start = cpu_seconds()
        p = subprocess.run(["ngspice", "-b", path], cwd=self.dir, capture_output=True, text=True)
        log = p.stdout + p.stderr
        say(f"{name}: {cpu_seconds() - start:.1f} CPU s")
        with open(path[:-3] + ".log", "w") as f:
            f.write(log)
        bad = [line for line in log.splitlines() if FATAL.search(line)]
        if p.returncode != 0 or bad:
            raise BlockError(f"ngspice failed in {name}: " + "; ".join(bad[:3]))
        return log


def setup(args):
    """The run folder, header and netlist: signoff's, or built for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = os.environ["SIGNOFF_DIR"]
        os.makedirs(folder, exist_ok=True)
        header = as_file(os.environ["SIGNOFF_HEADER"], folder, "header.spice")
        netlist = as_file(os.environ["SIGNOFF_NETLIST"], folder, "netlist.spice")
        if "SIGNOFF_VDD" not in os.environ:
            sys.exit("model: $SIGNOFF_VDD is not set")
        return (folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "?"),
                float(os.environ["SIGNOFF_VDD"]))
    if "PDK_ROOT" not in os.environ:
        sys.exit("model: neither $SIGNOFF_HEADER nor $PDK_ROOT is set")
    from lib import kit
    folder = os.path.join(ROOT, "build/model", args.corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(kit.spiceinit())
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write(kit.header(args.corner))
    netlist = os.path.join(folder, "netlist.spice")
    with open(netlist, "w") as f:
        f.write(kit.leaf_netlist(ROOT, KIT_CELLS))
    return folder, header, netlist, args.corner, kit.CORNERS[args.corner]["vdd"]


# --- figures ------------------------------------------------------------------------------

def search_band(curves, tref, fast_quarter):
    """The band search's answer from the curves: the slowest band still early at the fast
    quarter point (0 when none is)."""
    early = [k for k in range(edges.BANDS) if curves.delay(k, fast_quarter) < tref]
    return max(early) if early else 0


def false_locks(starts):
    """Starts whose line ends anywhere but D = T (harmonic, stuck, a rail)."""
    return sum(1 for s in starts if s.outcome != "true")


def first_verdict(start):
    """How a sweep start's first attempt (its own band, from its rail) ended: 'locked',
    'code harmonic' or 'code stuck' (the detector's reading at the lock test), 'up held',
    'dn held' or 'timeout'."""
    log = start.log
    i = next((k for k, e in enumerate(log) if e[0] == "direct start"), None)
    if i is None or i + 1 >= len(log):
        raise BlockError(f"start from band {start.band} has no first attempt in its log")
    e = log[i + 1]
    if e[0] == "lock test":
        return "locked" if e[2] == "true" else f"code {e[2]}"
    if e[0] in ("up held", "dn held", "timeout"):
        return e[0]
    raise BlockError(f"start from band {start.band}: unknown first step {e!r}")


def cold_start_time(starts, cal_time):
    """Worst start's time to a declared lock, plus calibration; nan when a start
    declared none or ended off D = T."""
    if not starts or any(s.outcome != "true" or not s.locked for s in starts):
        return math.nan
    return max(s.t_lock for s in starts) + cal_time


def calibration_case(tref):
    """A tap pattern at the edge of the trim range: one period of a sine, 100 LSB peak."""
    lsb = tref / 4096
    tap = 100 * lsb * np.sin(2 * np.pi * np.arange(lms.TAPS) / lms.TAPS)
    return tap, lsb


def measure(run, vdd):
    """Band curves, the loop gain and the PFD at the 1 GHz lock point, from the blocks."""
    tref = 1 / FREF
    vs, d8, sim = blockfig.band_curves(run)
    raw = edges.BandCurves(vs, d8)
    pre = blockfig.measure_presets(run)
    band = search_band(raw, tref, pre["presets"]["fast_quarter"])
    v_lock = raw.lock_point(band, tref)
    if v_lock is None:
        # measure at the rail nearest to lock; the start-up sweep then shows the rest
        v_lock = min(edges.WINDOW, key=lambda v: abs(raw.delay(band, v) - tref))
        say(f"band {band} does not reach D = T at 1 GHz: loop gain taken at {v_lock:.2f} V")
    else:
        say(f"lock point at 1 GHz: band {band}, vctrl {v_lock:.4f} V (stage curves)")
    fig = blockfig.measure_beta(run, band, v_lock, tref, vdd)
    ratio = fig["line_delay_s"] / raw.delay(band, v_lock)
    say(f"line {fig['line_delay_s'] * 1e12:.1f} ps against 8 stages {raw.delay(band, v_lock) * 1e12:.1f} ps: "
        f"curves scaled by {ratio:.4f}")
    curves = edges.BandCurves(vs, d8 * ratio)
    pfd = fig["pfd"]
    presets = dict(fig["presets"])
    presets["fast_rail"], presets["slow_rail"] = edges.WINDOW[1], edges.WINDOW[0]
    # a pulse pair's charge beyond what the DC currents give over the overlap
    extra = pfd["charge_c"] - (fig["icp_up_a"] - fig["icp_dn_a"]) * pfd["overlap_s"]
    blocks = edges.Blocks(curves=curves, icp_up=fig["icp_up_a"], icp_dn=fig["icp_dn_a"],
                          v_icp=v_lock, band_icp=band, cloop=fig["cloop_f"], presets=presets,
                          preset_tau=fig["preset_tau_s"], overlap=pfd["overlap_s"],
                          slip=pfd["slip_s"], charge_offset=extra, pfd_sense=pfd["sense"])
    offset = -pfd["charge_c"] / fig["icp_up_a"] if fig["icp_up_a"] else math.nan
    fig.update(pfd=pfd, line_ratio=ratio, offset_s=offset)
    fig["sim_time_s"] += sim + pre["sim_time_s"]
    return blocks, fig


def report_blocks(blocks, fig):
    c = blocks.curves
    for k in range(edges.BANDS):
        say(f"band {k:2d} line delay ns " + " ".join(
            f"{v:.3f}:{c.delay(k, v) * 1e9:.3f}" for v in c.v))
    say(f"K_DL {fig['kdl_s_per_v'] * 1e9:.3f} ns/V, Icp up {fig['icp_up_a'] * 1e6:.2f} uA "
        f"dn {fig['icp_dn_a'] * 1e6:.2f} uA, C on vctrl {fig['cloop_f'] * 1e15:.1f} fF")
    say(f"dQ/de of pfd and cp in lock {fig['dqde_a'] * 1e6:.2f} uA, "
        f"{fig['dqde_a'] / fig['icp_a']:.3f} of the mean DC Icp")
    say("presets " + ", ".join(f"{k} {v:.4f} V ({fig['preset_r_ohm'][k] / 1e3:.1f} kohm)"
                               for k, v in fig["presets"].items())
        + f"; tau {fig['preset_tau_s'] * 1e9:.1f} ns")
    p = fig["pfd"]
    if p["up_s"] == 0 or p["dn_s"] == 0:
        say("pfd: no up or no dn pulse at zero phase error: the PFD has a dead zone there")
    say(f"pfd: up {p['up_s'] * 1e12:.1f} ps, dn {p['dn_s'] * 1e12:.1f} ps at zero error, "
        f"{p['charge_c'] * 1e15:.3f} fC a pair (static offset {fig['offset_s'] * 1e12:.1f} ps), "
        f"slip past {p['slip_s'] * 1e12:.1f} ps"
        + ("" if p["sense"] > 0 else "; a late line edge gives the long dn pulse"))


def describe(s):
    state = f"lock at {s.t_lock * 1e6:.3f} us" if s.locked else "no lock declared"
    return (f"band {s.band:2d} from {s.vctrl:.2f} V: {s.outcome} in band {s.final_band}, "
            f"D/T {s.ratio:.3f}, {state}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", help="hand runs only; signoff sets the corner")
    ap.add_argument("--sweep", action="store_true",
                    help="every reference from 0.70 to 1.20 GHz in 10 MHz steps")
    args = ap.parse_args()
    folder, header, netlist, corner, vdd = setup(args)
    run = Runner(folder, header, netlist)

    say(f"corner {corner}: block simulations")
    try:
        blocks, fig = measure(run, vdd)
    except BlockError as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
    report_blocks(blocks, fig)
    tref = 1 / FREF
    beta = fig["beta"]
    bw = dll.bandwidth(beta, FREF) if 0 < beta < 1 else math.nan
    say(f"beta {beta:.4f} per cycle at 1 GHz: {bw / 1e6:.2f} MHz (sampled DLL)"
        + ("" if beta > 0 else "; the loop's feedback is positive"))

    say("start-up sweep at 1 GHz: every band code from each rail")
    starts = edges.sweep(blocks, FREF)
    for s in starts:
        say(describe(s))
    bands = sorted({s.final_band for s in starts})
    if bands != [blocks.band_icp]:
        say(f"the starts end in bands {bands}; the loop gain was measured in band {blocks.band_icp}")

    tap, lsb = calibration_case(tref)
    cal = lms.calibrate(tap, lsb, tref, NOISE, LATENCY, replica_offset=5e-12)
    cal_time = lms.calibration_time(tref, latency=LATENCY)
    say(f"calibration: {lms.schedule_rotations()} rotations, {cal_time * 1e6:.2f} us; "
        f"period error {cal.frozen_error * 1e12:.3f} ps after freezing"
        + (", trim_range raised" if cal.trim_range else ""))
    if cal.frozen_error > 1e-12 or cal.trim_range:
        cal_time = math.nan

    failures, unlocked_total, first = [], 0, {}
    if args.sweep:
        say(f"R3 sweep: {len(SWEEP)} references, every band code, both rails")
        for f in SWEEP:
            res = edges.sweep(blocks, f)
            bad = [s for s in res if s.outcome != "true"]
            unlocked = sum(1 for s in res if not s.locked)
            worst = max(s.t_lock for s in res if s.locked) if unlocked < len(res) else math.nan
            ends = sorted({s.final_band for s in res})
            say(f"{f / 1e9:.2f} GHz: {len(res) - len(bad)} of {len(res)} end at D = T "
                f"(bands {ends}), {unlocked} without a declared lock, latest lock "
                f"{worst * 1e6:.3f} us")
            failures += [(f, s) for s in bad]
            unlocked_total += unlocked
            for s in res:
                v = first_verdict(s)
                first[v] = first.get(v, 0) + 1
        say("first attempt, in the start's own band from its rail: " +
            ", ".join(f"{k} {n}" for k, n in sorted(first.items())))
        for f, s in failures:
            say(f"{f / 1e9:.2f} GHz " + describe(s) + " " + str(s.log[-4:]))

    cold = cold_start_time(starts, cal_time)
    print(f"false_locks = {false_locks(starts)}")
    print(f"sweep_starts = {len(starts)}")
    if math.isfinite(cold):
        print(f"cold_start_us = {cold * 1e6:.3f}")
    else:
        say("no cold start time: a start declared no lock, or calibration did not trim")
    print(f"unlocked_starts = {sum(1 for s in starts if not s.locked)}")
    print(f"beta = {beta:.4f}")
    if math.isfinite(bw):
        print(f"bw_mhz = {bw / 1e6:.2f}")
    print(f"line_ratio = {fig['line_ratio']:.4f}")
    if math.isfinite(fig["offset_s"]):
        print(f"lock_offset_ps = {fig['offset_s'] * 1e12:.2f}")
    print(f"overlap_ps = {fig['pfd']['overlap_s'] * 1e12:.1f}")
    print(f"cal_err_ps = {cal.frozen_error * 1e12:.3f}")
    if args.sweep:
        print(f"sweep_false_locks = {len(failures)}")
        print(f"sweep_unlocked = {unlocked_total}")
        print(f"sweep_cases = {len(SWEEP) * 2 * edges.BANDS}")
    print(f"sim_time_ns = {fig['sim_time_s'] * 1e9:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
