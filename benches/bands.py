#!/usr/bin/env python3
"""Band bench: the delay line's tuning curve for every band code.

For each band code k = 0..15 (b0 + 2 b1 + 4 b2 + 8 b3) one ngspice transient holds the
8-stage line (spice/delay_line.sp, with its dummy ninth stage) and the bias block. vctrl
is a PWL source into bias that steps through the control voltages, one step each; SETTLE
after each step one rising edge enters t0 (200 ohm source, 15 ps edges) and its delay to
t8, D, is measured; the edge must leave t8 before the step ends. Each tap t1..t8 drives
one inverter (nfin=2 n / nfin=2 p, l=21n) standing for a phase-interpolator input. One
operating point per band (each costs as much as ~4 ns of transient with this model).

Control voltages: the quarter points 0.425 and 0.275 V (the figures) and the middle
0.35 V in every band; the rails 0.50 and 0.20 V, for information, in bands 0, 5, 10, 15
(run time: the bench has 3 minutes a corner and temperature).

fout = 4 / D (the x4 output when the line locks to one reference period). Figures:
  fout_low_ghz     4 / D of the slowest band at the slow quarter point 0.275 V
  fout_high_ghz    4 / D of the fastest band at the fast quarter point 0.425 V
  overlap_min_pct  least overlap of adjacent bands' [D(0.425), D(0.275)] spans, as a
                   percentage of the narrower span (negative for a gap)
  bands            band codes measured
  sim_time_ns, steps  simulated time and accepted time points summed over all runs
The other voltages, the charge-pump current Icp that bias gives each band (cp's unit
devices nmos_rvt / pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n on icp_n / icp_p, drains held at 0.35 V) and
vbn/vbp are printed as `# ` comments; $SIGNOFF_DIR/tuning.png plots fout against vctrl.
Exits non-zero on any failed simulation or missing edge.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
Q_FAST, Q_SLOW, MID = 0.425, 0.275, 0.35   # the quarter points and the middle
RAILS = (0.50, 0.20)                       # the window's rails, for information
RAIL_BANDS = (0, 5, 10, 15)                # bands that also get the rails
SETTLE = 0.25e-9                           # bias settling after each vctrl step
T_RAMP = 20e-12                            # vctrl step ramp
W_MIN = 0.25e-9                            # least width of each input pulse
T_GUARD = 20e-12                           # an edge must leave t8 this long before its step ends
RETRIES = 3                                # bounded re-runs with longer steps
FIRST_GUESS = {0.50: 0.7e-9, 0.425: 0.8e-9, 0.35: 0.95e-9, 0.275: 1.15e-9, 0.20: 1.4e-9}
# Convergence routes (largest step, noopiter, nodeset, rshunt), tried in turn when a run
# does not converge: with this BSIM-CMG model an operating point sometimes fails at one
# bias point and not the next, and steps of 10 ps or more sometimes lose Newton at the
# bias node pa (doc/notes/line-op-convergence.md). rshunt puts 1 Tohm on every node
# (1 pA per volt, far below any current here).
ROUTE_SET = [("5p", False, True, "1e12"), ("5p", True, True, "1e12"),
             ("5p", False, True, None), ("2p", True, False, "1e9"),
             ("2p", False, False, None)]


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"bands: ${name} is not set (run under signoff)")
    return v


def as_file(value, out, name):
    """$SIGNOFF_HEADER / $SIGNOFF_NETLIST: a path, or else the text itself."""
    if os.path.isfile(value):
        return os.path.abspath(value)
    path = os.path.join(out, name)
    with open(path, "w") as f:
        f.write(value)
    return path


def vlist(k):
    """Control voltages of band k, fast to slow."""
    vs = [Q_FAST, MID, Q_SLOW]
    if k in RAIL_BANDS:
        vs = [RAILS[0]] + vs + [RAILS[1]]
    return vs


def deck(k, vs, lens, header, netlist, vdd, route):
    """One transient for band k: vctrl steps through vs, lens[j] long each."""
    bits = [(k >> i) & 1 for i in range(4)]
    vmid = vdd / 2
    starts = [sum(lens[:j]) for j in range(len(lens))]
    pwl_c = [f"0 {vs[0]}"]
    pwl_in = ["0 0"]
    for j, t in enumerate(starts):
        if j:
            pwl_c += [f"{t:.5g} {vs[j-1]}", f"{t + T_RAMP:.5g} {vs[j]}"]
        r = t + SETTLE
        # each pulse ~0.45 of its expected delay wide, so that a slow band keeps it
        w = max(W_MIN, 0.45 * (lens[j] - SETTLE - 0.05e-9) / 1.08)
        pwl_in += [f"{r:.5g} 0", f"{r + 15e-12:.5g} {vdd}",
                   f"{r + w:.5g} {vdd}", f"{r + w + 15e-12:.5g} 0"]
    tstop = sum(lens)
    lines = [
        f"bands: delay line band {k}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice/delay_line.sp')}",
        "Vdd vdd 0 {vdd}",
        "Vc vctrl 0 PWL(" + " ".join(pwl_c) + ")",
    ]
    for i, b in enumerate(bits):
        lines.append(f"Vb{i} b{i} 0 {vdd if b else 0}")
    lines += [
        # presets off (vc_en low): vctrl comes from the bench source alone
        "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
        # the charge pump's current-source units, drains held at mid-rail
        "Vmn dn 0 0.35",
        "Ncpn dn icp_n 0 0 nmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n",
        "Vmp dp 0 0.35",
        "Ncpp dp icp_p vdd vdd pmos_rvt nfin=2 l=42n asej=1836a adej=1836a psej=190n pdej=190n",
        # reference edges through 200 ohm, 15 ps edges
        "Vin src 0 PWL(" + " ".join(pwl_in) + ")",
        "Rin src t0 {200*res_scale}",
        "Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line",
    ]
    for i in range(1, 9):  # one PI input inverter on each tap
        lines += [f"Npi{i} q{i} t{i} vdd vdd pmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n",
                  f"Nni{i} q{i} t{i} 0 0 nmos_rvt nfin=2 l=21n asej=1836a adej=1836a psej=190n pdej=190n",
                  f"Cq{i} q{i} 0 {{0.15f*wire_scale*cap_scale}}"]
    tmax, noop, nodeset, rshunt = ROUTE_SET[route]
    lines.append(".options method=trap" + (f" rshunt={rshunt}" if rshunt else "")
                 + (" noopiter" if noop else ""))
    if nodeset:
        lines.append(".nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.32")
    lines += [".control", f"tran 1p {tstop:.5g} 0 {tmax}"]
    for j, t in enumerate(starts):
        tq = t + SETTLE - 5e-12          # bias read just before the edge enters
        lines += [
            f"meas tran d_{j} trig v(t0) val={vmid} rise={j+1} targ v(t8) val={vmid} rise={j+1}",
            f"meas tran icn_{j} find i(Vmn) at={tq:.5g}",
            f"meas tran icp_{j} find i(Vmp) at={tq:.5g}",
            f"meas tran vbn_{j} find v(vbn) at={tq:.5g}",
            f"meas tran vbp_{j} find v(vbp) at={tq:.5g}",
        ]
    lines += ["rusage tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, tstop


def run_band(k, vs, lens, tag, out, header, netlist, vdd):
    """Run band k, by the next route when a run does not converge. Returns the
    measures, the step starts, the time points and the simulated time (every route's
    run counts in both)."""
    steps, sim = 0, 0.0
    for route in range(len(ROUTE_SET)):
        path = os.path.join(out, f"band{k:02d}{tag}{'_r%d' % route if route else ''}.sp")
        text, starts, tstop = deck(k, vs, lens, header, netlist, vdd, route)
        with open(path, "w") as f:
            f.write(text)
        p = subprocess.run(["ngspice", "-b", path], cwd=out, capture_output=True, text=True)
        log = p.stdout + p.stderr
        with open(path[:-3] + ".log", "w") as f:
            f.write(log)
        # a measure whose edge has not arrived is handled by the caller (longer steps);
        # "singular matrix" during gmin stepping is a warning that ngspice recovers from
        bad = [l for l in log.splitlines()
               if re.search(r"(?i)\berror\b|aborted|timestep too small", l)
               and not re.search(r"(?i)error:\s*measure\s", l)]
        pts = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
        steps += int(pts[-1]) if pts else 0
        sim += tstop
        if p.returncode == 0 and not bad and pts:
            break
        print(f"# band {k}: route {route} did not converge, next route ({os.path.basename(path)})")
    else:
        print(f"# band {k}: ngspice failed by every route")
        sys.exit(1)
    res = {}
    for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+targ=\s*([-+0-9.eE]+))?", log):
        res[m.group(1).lower()] = float(m.group(2))
        if m.group(3):
            res[m.group(1).lower() + "_targ"] = float(m.group(3))
    return res, starts, steps, sim


def main():
    out = env("SIGNOFF_DIR")
    os.makedirs(out, exist_ok=True)
    header = as_file(env("SIGNOFF_HEADER"), out, "header.spice")
    netlist = as_file(env("SIGNOFF_NETLIST"), out, "netlist.spice")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")

    D, ICN, ICP, VBN, VBP = {}, {}, {}, {}, {}
    sim_s, steps_total = 0.0, 0
    last = {}                          # last two measured delays at each voltage
    for k in range(16):
        vs = vlist(k)
        guess = []
        for v in vs:                   # extrapolate from the bands before
            h = last.get(v, [])
            near = {RAILS[0]: Q_FAST, RAILS[1]: Q_SLOW}.get(v)
            if near is not None and h and k - 1 in D:
                # a rail: its last band, scaled as the nearest quarter point grew since
                kr = max(j for j in RAIL_BANDS if j < k)
                grow = D[k - 1][near] / D[k - 2][near] if k - 2 in D else 1.2
                guess.append(h[-1] * D[k - 1][near] / D[kr][near] * grow)
            elif len(h) >= 2:
                guess.append(h[-1] * h[-1] / h[-2])
            elif h:
                guess.append(h[-1] * 1.25)
            else:
                guess.append(FIRST_GUESS[v] * (1.0 + 0.2 * k))
        lens = [SETTLE + 1.08 * g + 0.05e-9 for g in guess]
        for attempt in range(RETRIES + 1):
            res, starts, steps, sim = run_band(k, vs, lens, f"_{attempt}" if attempt else "",
                                               out, header, netlist, vdd)
            sim_s += sim
            steps_total += steps
            # an edge counts only if it left t8 inside its own step (constant vctrl)
            miss = [j for j in range(len(vs))
                    if not res.get(f"d_{j}", 0) > 0
                    or res.get(f"d_{j}_targ", 1.0) > starts[j] + lens[j] - T_GUARD]
            if not miss:
                break
            lens = [l * (1.6 if j in miss else 1.0) for j, l in enumerate(lens)]
        else:
            print(f"# band {k}: edge missing at vctrl = " + ", ".join(str(vs[j]) for j in miss))
            sys.exit(1)
        D[k] = {v: res[f"d_{j}"] for j, v in enumerate(vs)}
        ICN[k] = {v: -res.get(f"icn_{j}", float("nan")) for j, v in enumerate(vs)}
        ICP[k] = {v: res.get(f"icp_{j}", float("nan")) for j, v in enumerate(vs)}
        VBN[k] = {v: res.get(f"vbn_{j}", float("nan")) for j, v in enumerate(vs)}
        VBP[k] = {v: res.get(f"vbp_{j}", float("nan")) for j, v in enumerate(vs)}
        for v in vs:
            last.setdefault(v, []).append(D[k][v])
        print(f"# band {k:2d} D_ns " + " ".join(f"{v}:{D[k][v]*1e9:.4f}" for v in vs)
              + "  fout_ghz " + " ".join(f"{v}:{4/D[k][v]/1e9:.3f}" for v in vs))
        print(f"# band {k:2d} Icp_uA n/p " + " ".join(
            f"{v}:{ICN[k][v]*1e6:.2f}/{ICP[k][v]*1e6:.2f}" for v in vs)
            + " ; vbn/vbp " + " ".join(f"{v}:{VBN[k][v]:.3f}/{VBP[k][v]:.3f}" for v in vs))

    span = {k: (D[k][Q_FAST], D[k][Q_SLOW]) for k in D}
    for k in D:
        if span[k][1] <= span[k][0]:
            print(f"# band {k}: delay does not fall as vctrl rises")
    ov = []
    for k in range(15):
        (a0, a1), (b0, b1) = span[k], span[k + 1]
        width = min(abs(a1 - a0), abs(b1 - b0))
        ov.append(100.0 * (min(a1, b1) - max(a0, b0)) / width if width > 0 else -100.0)
    print("# overlap_pct per adjacent pair (k, k+1): "
          + " ".join(f"{k}:{o:.0f}" for k, o in enumerate(ov)))
    d_slow = max(span[k][1] for k in D)
    d_fast = min(span[k][0] for k in D)
    print(f"# corner {corner}, temp {temp}: line delay covered at the quarter points "
          f"{d_fast*1e9:.3f} .. {d_slow*1e9:.3f} ns (target 0.833 .. 1.429 ns)")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
        for k in D:
            vs = sorted(D[k])
            ax.plot(vs, [4 / D[k][v] / 1e9 for v in vs], marker=".", lw=1, label=str(k))
        ax.axvspan(Q_SLOW, Q_FAST, color="0.9")
        ax.axhline(2.8, color="k", lw=0.5, ls="--")
        ax.axhline(4.8, color="k", lw=0.5, ls="--")
        ax.set_xlabel("vctrl (V)")
        ax.set_ylabel("fout = 4 / D (GHz)")
        ax.set_title(f"Delay line bands, {corner} {temp} C (schematic)", fontsize=9)
        ax.legend(fontsize=5, ncol=2, title="band", title_fontsize=6)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "tuning.png"))
        plt.close(fig)
    except Exception as e:  # the plot is not a figure; say so and go on
        print(f"# plot not written: {e}")

    print(f"fout_low_ghz = {4 / d_slow / 1e9:.4f}")
    print(f"fout_high_ghz = {4 / d_fast / 1e9:.4f}")
    print(f"overlap_min_pct = {min(ov):.2f}")
    print(f"bands = {len(D)}")
    print(f"sim_time_ns = {sim_s * 1e9:.2f}")
    print(f"steps = {steps_total}")


if __name__ == "__main__":
    main()
