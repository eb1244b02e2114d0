#!/usr/bin/env python3
"""Bench bands: line delay of every band at the control window's quarter points"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib.cpu import cpu_seconds  # noqa: E402
from lib.waves import as_file  # noqa: E402

ROOT = os.getcwd()
Q_FAST, Q_SLOW = 0.425, 0.275    # V, the quarter points, fast first
BANDS = 16
RSRC = 200                       # ohm, every bench drive
EDGE = 15e-12                    # s, every bench drive
T_START = 0.6e-9                 # s, from rest (uic) to the first edge
S_BIAS = 0.5e-9                  # s, vbn and vbp within 0.05 % of the line delay after a vctrl step
S_CODE = 0.1e-9                  # s, after a band step
LEAD = 0.45                      # the falling edge runs this share of D ahead of a measured rise
MARGIN, PAD = 1.04, 30e-12       # window: MARGIN x the expected delay + PAD
T_GUARD = 20e-12                 # s, least time from t8's edge to the window's end
TMAX = ("10p", "5p")             # largest steps, the second for a run that failed
RETRIES = 2                      # re-runs of a run with a missed edge
FIRST_GUESS = {Q_FAST: 0.9e-9, Q_SLOW: 1.4e-9}    # s, band 0, slower than any corner
D15_OVER_D0 = 4.6                # band 15 against band 0, above any corner
REFS = (0.7e9, 1.0e9, 1.2e9)     # Hz, references for the band-search note


def die(msg):
    print(f"# bands: {msg}")
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if v is None:
        die(f"${name} is not set (run under signoff)")
    return v


# figure arithmetic

def overlaps(span):
    """Overlap of adjacent bands' delay spans {k: (d_fast, d_slow)} as % of the narrower
    span, for k, k+1 in code order; a gap is negative, a span that does not fall as vctrl
    rises counts -100."""
    out = []
    ks = sorted(span)
    for a, b in zip(ks, ks[1:]):
        (a0, a1), (b0, b1) = span[a], span[b]
        width = min(a1 - a0, b1 - b0)
        out.append(100.0 * (min(a1, b1) - max(a0, b0)) / width if width > 0 else -100.0)
    return out


def coverage(span):
    """Fastest and slowest line delay reached at the quarter points."""
    return min(s[0] for s in span.values()), max(s[1] for s in span.values())


def fout_ghz(d):
    """x4 output frequency of a line locked with delay d (s)."""
    return 4 / d / 1e9


def lock_point(span, period):
    """The band search: the slowest band still early (D < T) at the fast quarter point,
    whether it is late at the slow one, and the vctrl where D = T (log D linear in vctrl)."""
    early = [k for k in span if span[k][0] < period]
    if not early:
        return None, False, None
    k = max(early)
    d0, d1 = span[k]
    late = d1 > period
    if not late:
        return k, False, None
    v = Q_FAST + (Q_SLOW - Q_FAST) * math.log(period / d0) / math.log(d1 / d0)
    return k, True, v


def parse_measures(log):
    """The bench's `name_N = value` measure lines of an ngspice log; a garbled value fails."""
    res = {}
    for m in re.finditer(r"(?m)^((?:d|icn|icp|vbn|vbp)_\d+)\s*=\s*(\S+)(?:\s+targ=\s*(\S+))?", log):
        name = m.group(1).lower()
        try:
            res[name] = float(m.group(2))
            if m.group(3):
                res[name + "_targ"] = float(m.group(3))
        except ValueError:
            raise ValueError(f"unparsed measure line: {m.group(0)!r}")
    return res


def run_failed(log):
    """Lines that show a failed ngspice run (a measure whose edge did not come is handled
    by the caller)."""
    return [l for l in log.splitlines()
            if re.search(r"(?i)\berror\b|aborted|timestep too small|singular matrix", l)
            and not re.search(r"(?i)error:\s*measure\s|gmin|source stepping", l)]


def misses(res, plan):
    """Measurements whose t8 edge did not leave inside its window."""
    bad = []
    for m, p in enumerate(plan):
        d, targ = res.get(f"d_{m}"), res.get(f"d_{m}_targ")
        if d is None or targ is None or not d > 0 or targ + T_GUARD > p["end"]:
            bad.append(m)
    return bad


# schedule and deck

def schedule(items):
    """Input and control waveforms for items [(band, vctrl, expected delay)], in order.
    A measured rising edge enters t0 S_BIAS after a vctrl step; t0 falls LEAD x D before
    it, so that the falling edge runs ahead. A band steps only while the whole line is
    high (its inner nodes low), so that a switched-in capacitor takes no charge."""
    plan = []
    for m, (k, v, g) in enumerate(items):
        if not m:
            plan.append(dict(band=k, v=v, g=g, fall=None, rise=T_START, step=0.0,
                             end=T_START + MARGIN * g + PAD))
            continue
        a = plan[-1]
        step = a["end"]
        if k != a["band"]:
            fall = step + S_CODE
            rise = fall + LEAD * g
        else:
            rise = step
            fall = a["rise"] + LEAD * a["g"]
        if v != a["v"]:
            rise = max(rise, step + S_BIAS)
        rise = max(rise, fall + LEAD * g)
        plan.append(dict(band=k, v=v, g=g, fall=fall, rise=rise, step=step,
                         end=rise + MARGIN * g + PAD))
    return plan


def pwl(points):
    return "PWL(" + " ".join(f"{a:.6e} {b:.6g}" for a, b in points) + ")"


def deck(plan, header, netlist, vdd, tmax):
    vmid = vdd / 2
    stop = plan[-1]["end"]
    vin = [(0, 0)]
    for p in plan:
        if p["fall"] is not None:
            vin += [(p["fall"], vdd), (p["fall"] + EDGE, 0)]
        vin += [(p["rise"], 0), (p["rise"] + EDGE, vdd)]
    vc = [(0, plan[0]["v"])]
    bits = [[(0, vdd * ((plan[0]["band"] >> i) & 1))] for i in range(4)]
    for a, b in zip(plan, plan[1:]):
        t = b["step"]
        if b["v"] != a["v"]:
            vc += [(t, a["v"]), (t + EDGE, b["v"])]
        for i in range(4):
            x, y = (a["band"] >> i) & 1, (b["band"] >> i) & 1
            if x != y:
                bits[i] += [(t, vdd * x), (t + EDGE, vdd * y)]
    k0 = plan[0]["band"]
    lines = [
        f"bands: delay line, bands {sorted({p['band'] for p in plan})}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice/delay_line.sp')}",
        "Vdd vdd 0 {vdd}",
        f"Vc vcs 0 {pwl(vc)}",
        f"Rvc vcs vctrl {{{RSRC}*res_scale}}",
        "Cvc vctrl 0 {1.0f*wire_scale*cap_scale}",
    ]
    for i in range(4):
        lines += [f"Vb{i} bs{i} 0 {pwl(bits[i])}", f"Rb{i} bs{i} b{i} {{{RSRC}*res_scale}}"]
    lines += [
        # presets off (vc_en low)
        "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
        # cp's current-source units, drains held at mid-rail
        "Vmn dn 0 0.35",
        "Ncpn dn icp_n 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n",
        "Vmp dp 0 0.35",
        "Ncpp dp icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n",
        f"Vin src 0 {pwl(vin)}",
        f"Rin src t0 {{{RSRC}*res_scale}}",
        "Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line",
    ]
    # PI input inverter on each tap
    for i in range(1, 9):
        lines += [f"Npi{i} q{i} t{i} vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n",
                  f"Nni{i} q{i} t{i} 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n",
                  f"Cq{i} q{i} 0 {{0.15f*wire_scale*cap_scale}}"]
    # start at rest: line low, inner nodes high, bias near its point
    ic = [f"v(vdd)={vdd}", f"v(vctrl)={plan[0]['v']}", f"v(vcs)={plan[0]['v']}", "v(xbias.pa)=0.38",
          "v(vbn)=0.45", "v(vbp)=0.30", "v(t0)=0", "v(src)=0"]
    ic += [f"v(t{i})=0" for i in range(1, 9)] + ["v(xline.tdum)=0"] + [f"v(q{i})={vdd}" for i in range(1, 9)]
    for i in range(4):
        on = (k0 >> i) & 1
        ic += [f"v(b{i})={vdd * on}", f"v(bs{i})={vdd * on}"]
    for s in [f"xs{i}" for i in range(1, 9)] + ["xdum"]:
        st = f"xline.{s}"
        ic += [f"v({st}.mid)={vdd}", f"v({st}.sp1)={vdd}", f"v({st}.sp2)={vdd}"]
        for i in range(4):
            on = (k0 >> i) & 1
            ic += [f"v({st}.km{i})={vdd * on}", f"v({st}.bb{i})={vdd * (1 - on)}"]
    lines.append(".ic " + " ".join(ic))
    lines += [".options method=trap", ".control", f"tran 1p {stop:.6e} 0 {tmax} uic"]
    for m, p in enumerate(plan):
        td = p["rise"] - 5e-12
        lines += [
            f"meas tran d_{m} trig v(t0) val={vmid} td={td:.6e} rise=1 "
            f"targ v(t8) val={vmid} td={td:.6e} rise=1",
            f"meas tran icn_{m} find i(Vmn) at={td:.6e}",
            f"meas tran icp_{m} find i(Vmp) at={td:.6e}",
            f"meas tran vbn_{m} find v(vbn) at={td:.6e}",
            f"meas tran vbp_{m} find v(vbp) at={td:.6e}",
        ]
    lines += ["rusage tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, items, out, header, netlist, vdd, tally):
    """Run items; a missed edge lengthens its window, a failed run takes the shorter step.
    Returns {(band, vctrl): measures}."""
    for attempt in range(RETRIES + 1):
        plan = schedule(items)
        for n, tmax in enumerate(TMAX):
            path = os.path.join(out, f"{name}_{attempt}{'s' * n}.sp")
            with open(path, "w") as f:
                f.write(deck(plan, header, netlist, vdd, tmax))
            p = subprocess.run(["ngspice", "-b", path], cwd=out, capture_output=True, text=True)
            log = p.stdout + p.stderr
            with open(path[:-3] + ".log", "w") as f:
                f.write(log)
            pts = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
            tally["steps"] += int(pts[-1]) if pts else 0
            tally["sim"] += plan[-1]["end"]
            bad = run_failed(log)
            if p.returncode == 0 and pts and not bad:
                break
            print(f"# {name}: run failed at {tmax} ({(bad or ['no time points'])[0].strip()})")
        else:
            die(f"{name}: ngspice failed at every step ({os.path.basename(path)})")
        res = parse_measures(log)
        miss = misses(res, plan)
        if not miss:
            lost = [f"{x}_{m}" for m in range(len(plan)) for x in ("icn", "icp", "vbn", "vbp")
                    if f"{x}_{m}" not in res]
            if lost:
                die(f"{name}: measures missing: {' '.join(lost[:8])}")
            return {(q["band"], q["v"]): {x: res[f"{x}_{m}"] for x in ("d", "icn", "icp", "vbn", "vbp")}
                    for m, q in enumerate(plan)}
        print(f"# {name}: edge late at " + ", ".join(
            f"band {plan[m]['band']} {plan[m]['v']} V" for m in miss) + ", longer windows")
        items = [(k, v, g * (1.6 if m in miss else 1.0)) for m, (k, v, g) in enumerate(items)]
    die(f"{name}: edges still late after {RETRIES} re-runs")


def band_items(bands, guess):
    """Both quarter points of each band, fast first in every other band, so that half
    the steps change the band alone and need no bias settling."""
    items = []
    for n, k in enumerate(bands):
        vs = (Q_FAST, Q_SLOW) if n % 2 == 0 else (Q_SLOW, Q_FAST)
        items += [(k, v, guess[k][v]) for v in vs]
    return items


def main():
    out = os.path.abspath(env("SIGNOFF_DIR"))
    os.makedirs(out, exist_ok=True)
    header = as_file(env("SIGNOFF_HEADER"), out, "header.spice")
    netlist = as_file(env("SIGNOFF_NETLIST"), out, "netlist.spice")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    tally = dict(steps=0, sim=0.0)
    meas = {}

    # band 0, then band 15 from it, then the rest between them
    print(f"# corner {corner}, temp {temp}: band 0")
    meas.update(simulate("band0", band_items([0], {0: FIRST_GUESS}), out, header, netlist, vdd, tally))
    g15 = {v: meas[(0, v)]["d"] * D15_OVER_D0 for v in (Q_FAST, Q_SLOW)}
    print(f"# corner {corner}, temp {temp}: band 15")
    meas.update(simulate("band15", band_items([15], {15: g15}), out, header, netlist, vdd, tally))
    guess = {k: {v: meas[(0, v)]["d"] + k / 15 * (meas[(15, v)]["d"] - meas[(0, v)]["d"])
                 for v in (Q_FAST, Q_SLOW)} for k in range(1, 15)}
    print(f"# corner {corner}, temp {temp}: bands 1-14")
    meas.update(simulate("bands", band_items(range(1, 15), guess), out, header, netlist, vdd, tally))

    span = {k: (meas[(k, Q_FAST)]["d"], meas[(k, Q_SLOW)]["d"]) for k in range(BANDS)}
    for k in range(BANDS):
        a, b = meas[(k, Q_FAST)], meas[(k, Q_SLOW)]
        print(f"# band {k:2d} D_ns {span[k][0]*1e9:.4f} {span[k][1]*1e9:.4f}"
              f"  fout_ghz {fout_ghz(span[k][0]):.3f} {fout_ghz(span[k][1]):.3f}"
              f"  Icp_uA n/p {-a['icn']*1e6:.2f}/{a['icp']*1e6:.2f} {-b['icn']*1e6:.2f}/{b['icp']*1e6:.2f}"
              f"  vbn/vbp {a['vbn']:.3f}/{a['vbp']:.3f} {b['vbn']:.3f}/{b['vbp']:.3f}")
    ov = overlaps(span)
    print("# overlap_pct per adjacent pair (k, k+1): "
          + " ".join(f"{k}:{o:.0f}" for k, o in enumerate(ov)))
    for f in REFS:
        k, late, v = lock_point(span, 1 / f)
        print(f"# band search at {f/1e9:.1f} GHz: " + (
            "no band early at the fast quarter point" if k is None else
            f"band {k}" + (f", locks near vctrl {v:.3f} V" if late
                           else ", not late at the slow quarter point")))
    d_fast, d_slow = coverage(span)
    print(f"# corner {corner}, temp {temp}: line delay at the quarter points "
          f"{d_fast*1e9:.3f} .. {d_slow*1e9:.3f} ns (target 0.833 .. 1.429 ns)")
    plot(span, corner, temp, os.path.join(out, "tuning.png"))

    print(f"fout_low_ghz = {fout_ghz(d_slow):.4f}")
    print(f"fout_high_ghz = {fout_ghz(d_fast):.4f}")
    print(f"overlap_min_pct = {min(ov):.2f}")
    print(f"bands = {len(span)}")
    print(f"sim_time_ns = {tally['sim'] * 1e9:.2f}")
    print(f"steps = {tally['steps']}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def plot(span, corner, temp, path):
    """Each band's output frequency over the middle half of the window."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        print(f"# plot not written: {e}")
        return
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    cmap = plt.get_cmap("viridis")
    for k in sorted(span):
        ax.plot([Q_SLOW, Q_FAST], [fout_ghz(span[k][1]), fout_ghz(span[k][0])],
                marker=".", lw=1, color=cmap(k / 15), label=str(k))
    for f in (2.8, 4.8):
        ax.axhline(f, color="k", lw=0.5, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("fout = 4 / D (GHz)")
    ax.set_title(f"Delay line bands, {corner} {temp} C (schematic)", fontsize=9)
    ax.legend(fontsize=5, ncol=2, title="band", title_fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    main()
