#!/usr/bin/env python3
"""Limited BSIM-CMG against the kit's: DC I-V and one transient

    python3 devices/compare.py [--osdi build/osdi/bsimcmg.osdi] [--out build/devices]

Both compiled models run the same decks: DC sweeps of the six device types (nmos and
pmos, rvt, lvt and slvt) at tt, ss and ff, gate -0.3 to 1.0 V, drain -0.2 to 1.0 V and
bulk -0.1, 0 and 0.1 V in the device's own polarity (source at 0), with drain, gate and
bulk current of each; and at tt an inverter pair's transient. Prints the worst relative
deviation of each and exits 1 past the tolerance. The terminals are driven by ideal
sources: these are I-V curves of one device, not a bench of a block.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib.cpu import cpu_seconds  # noqa: E402

CORNERS = {"tt": ("7nm_TT.pm", 25, 0.70), "ss": ("7nm_SS.pm", 125, 0.665),
           "ff": ("7nm_FF.pm", -40, 0.735)}
FLAVOURS = ["rvt", "lvt", "slvt"]
GATE = (-0.3, 1.0, 0.05)
DRAIN = (-0.2, 1.0, 0.05)
BULK = (-0.1, 0.0, 0.1)
DC_TOL = 1e-6          # relative, on every converged point
# Below 2 uA the bound is 2 pA absolute: Newton's fixed point moves with the rounding of
# the device's large internal conductances, so the kit's model differs from itself by up
# to 1.0 pA when its drain sweep runs downwards instead of upwards (doc/notes/device-limiting.md)
DC_FLOOR = 2e-6        # A
TRAN_TOL = 1e-6        # V, on the outputs at common times (vntol is 1e-9 V)
# tighter than the benches; the kit's model gives the same currents to the last digit at
# reltol 1e-9 and vntol 1e-12
OPTIONS = ".options reltol=1e-6 vntol=1e-9"
# one fin's junctions (spice/README.md): 918 nm2 and 95 nm a fin
JUNCTIONS = "asej={a}a adej={a}a psej={p}n pdej={p}n"


class CompareError(RuntimeError):
    pass


# --- figure arithmetic -----------------------------------------------------------------

def worst_relative(a, b, floor):
    """Largest |a-b| / max(|a|, |b|, floor) over matching points, and its index."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    if a.shape != b.shape or a.size == 0:
        raise CompareError(f"tables differ in shape: {a.shape} against {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise CompareError("a non-finite value in a table")
    rel = np.abs(a - b) / np.maximum(np.maximum(np.abs(a), np.abs(b)), floor)
    i = int(np.argmax(rel))
    return float(rel.flat[i]), i


def worst_on_grid(ta, va, tb, vb, t0, t1, n=2001):
    """Largest |va - vb| with both waveforms interpolated on n common times in [t0, t1]."""
    ta, va, tb, vb = (np.asarray(x, float) for x in (ta, va, tb, vb))
    if len(ta) < 2 or len(tb) < 2:
        raise CompareError("a waveform with fewer than two points")
    lo, hi = max(t0, ta[0], tb[0]), min(t1, ta[-1], tb[-1])
    if hi - lo < 0.99 * (t1 - t0):
        raise CompareError(f"the waveforms do not both span {t0:g} to {t1:g} s")
    t = np.linspace(lo, hi, n)
    d = np.abs(np.interp(t, ta, va) - np.interp(t, tb, vb))
    i = int(np.argmax(d))
    return float(d[i]), float(t[i])


def read_table(path, ncol):
    """A wrdata file: rows of ncol numbers (each vector's scale column included)."""
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise CompareError(f"no data in {path}")
    rows = []
    for k, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise CompareError(f"{path}:{k}: not numbers: {line.strip()[:60]}")
        if len(vals) != ncol:
            raise CompareError(f"{path}:{k}: {len(vals)} columns, {ncol} expected")
        rows.append(vals)
    return np.array(rows)


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    pat = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular|"
                     r"can't find|unknown model|could not|failed")
    return [l.strip() for l in text.splitlines() if pat.search(l)]


# --- decks -----------------------------------------------------------------------------

def sweep(lo, hi, step):
    return f"{lo} {hi} {step}"


def dc_deck(corner, polarity, out):
    pm, temp, _ = CORNERS[corner]
    s = 1 if polarity == "n" else -1
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CompareError("PDK_ROOT is not set")
    lines = [f"dc I-V, {polarity}mos, {corner}", f".include {kit}/asap7/models/ngspice/{pm}",
             f".temp {temp}", OPTIONS, "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    cols = []
    for k, fl in enumerate(FLAVOURS):
        lines += [f"vmd{k} d d{k} 0", f"vmg{k} g g{k} 0", f"vmb{k} b b{k} 0",
                  f"N{k} d{k} g{k} 0 b{k} {polarity}mos_{fl} nfin=2 l=21n "
                  + JUNCTIONS.format(a=2 * 918, p=2 * 95)]
        cols += [f"i(vmd{k})", f"i(vmg{k})", f"i(vmb{k})"]
    g = sweep(s * GATE[0], s * GATE[1], s * GATE[2])
    d = sweep(s * DRAIN[0], s * DRAIN[1], s * DRAIN[2])
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    for vb in BULK:
        lines += [f"alter vb dc = {s * vb}", f"dc vg {g} vd {d}",
                  f"wrdata {out} v(g) v(d) " + " ".join(cols)]
    lines += [".endc", ".end"]
    # wrdata with one scale column: the sweep, v(g), v(d), then the currents
    return "\n".join(lines) + "\n", 1 + 2 + len(cols)


def tran_deck(out):
    pm, temp, vdd = CORNERS["tt"]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CompareError("PDK_ROOT is not set")
    j = JUNCTIONS.format(a=2 * 918, p=2 * 95)
    return f"""inverter pair, tt
.include {kit}/asap7/models/ngspice/{pm}
.temp {temp}
{OPTIONS}
vdd vdd 0 pwl(0 0 50p {vdd})
vin in_s 0 pwl(0 0 100p 0 115p {vdd} 300p {vdd} 315p 0)
rin in_s in 200
nn1 out in 0 0 nmos_rvt nfin=2 l=21n {j}
np1 out in vdd vdd pmos_rvt nfin=2 l=21n {j}
nn2 out2 out 0 0 nmos_lvt nfin=2 l=21n {j}
np2 out2 out vdd vdd pmos_slvt nfin=2 l=21n {j}
c1 out2 0 1f
.options method=trap
.tran 0.1p 500p 0 0.5p uic
.control
set wr_singlescale
run
wrdata {out} v(out) v(out2)
.endc
.end
""", 3


def run_deck(text, folder, name, osdi):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nset ng_nomodcheck\nosdi '{osdi}'\n")
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    open(os.path.join(folder, name + ".log"), "w").write(log)
    bad = log_errors(log)
    if p.returncode != 0 or bad:
        raise CompareError(f"{folder}/{name}.log: " + "; ".join(bad[:3] or ["exit code"]))


def table(folder, name, text_ncol, osdi):
    text, ncol = text_ncol
    path = os.path.join(folder, name + ".dat")
    if os.path.exists(path):
        os.remove(path)
    run_deck(text, folder, name, osdi)
    return read_table(path, ncol)


def compare(osdi_kit, osdi_lim, out, say=print):
    """Every comparison; returns a list of (what, worst, tolerance, where)."""
    found = []
    for corner in CORNERS:
        for pol in "np":
            name = f"dc_{pol}_{corner}"
            tabs = []
            for tag, osdi in (("kit", osdi_kit), ("lim", osdi_lim)):
                folder = os.path.join(out, tag)
                tabs.append(table(folder, name,
                                  dc_deck(corner, pol, name + ".dat"), osdi))
            a, b = tabs
            if not np.array_equal(a[:, 1:3], b[:, 1:3]):
                raise CompareError(f"{name}: the two runs swept different points")
            if len(a) != points(GATE) * points(DRAIN) * len(BULK):
                raise CompareError(f"{name}: {len(a)} points, not the whole sweep")
            for k, fl in enumerate(FLAVOURS):
                for m, term in enumerate("dgb"):
                    c = 3 + 3 * k + m
                    w, i = worst_relative(a[:, c], b[:, c], DC_FLOOR)
                    where = f"vg={a[i, 1]:.2f} vd={a[i, 2]:.2f}"
                    found.append((f"{pol}mos_{fl} {corner} i{term}", w, DC_TOL, where))
                    say(f"# {pol}mos_{fl} {corner} i{term}: worst relative {w:.2e} at {where}")
    tabs = []
    for tag, osdi in (("kit", osdi_kit), ("lim", osdi_lim)):
        tabs.append(table(os.path.join(out, tag), "tran_tt", tran_deck("tran_tt.dat"), osdi))
    a, b = tabs
    for m, node in ((1, "out"), (2, "out2")):
        w, t = worst_on_grid(a[:, 0], a[:, m], b[:, 0], b[:, m], 0.0, 500e-12)
        found.append((f"tran tt v({node})", w, TRAN_TOL, f"t={t * 1e12:.1f} ps"))
        say(f"# tran tt v({node}): worst {w:.2e} V at {t * 1e12:.1f} ps")
    return found


def points(span):
    """Points of a sweep (start, stop, step), both ends included."""
    lo, hi, step = span
    return round((hi - lo) / step) + 1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--osdi", default=os.path.join(ROOT, "build/osdi/bsimcmg.osdi"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build/devices"))
    args = ap.parse_args()
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("compare: PDK_ROOT is not set")
    osdi_kit = os.path.join(kit, "asap7/models/osdi/bsimcmg.osdi")
    for p in (osdi_kit, args.osdi):
        if not os.path.isfile(p):
            sys.exit(f"compare: no {p}")
    try:
        found = compare(osdi_kit, os.path.abspath(args.osdi), args.out)
    except CompareError as e:
        sys.exit(f"compare: {e}")
    dc = [f for f in found if not f[0].startswith("tran")]
    tr = [f for f in found if f[0].startswith("tran")]
    print(f"dc_worst_rel = {max(f[1] for f in dc):.3e}")
    print(f"tran_worst_v = {max(f[1] for f in tr):.3e}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    bad = [f for f in found if f[1] > f[2]]
    for what, w, tol, where in bad:
        print(f"# past tolerance: {what} {w:.2e} > {tol:.0e} at {where}", file=sys.stderr)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
