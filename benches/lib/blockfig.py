"""Block figures for the phase-domain model"""
import math
import os
import re

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DELAY_LINE = os.path.join(ROOT, "spice/delay_line.sp")

BANDS = 16
STAGES = 8
CURVE_POINTS = (0.50, 0.425, 0.275, 0.20)         # fast rail to slow rail
EDGE = 15e-12
SOURCE = "{200*res_scale}"
DV = 0.010                                        # half the K_DL step
FIRST_GUESS = 0.10e-9                             # stage delay of band 0 at the fast rail
GROWTH = 0.15                                     # per band code, for the first guess
RETRIES = 3
GAIN_E = 10e-12                                   # phase error either side of zero for dQ/de

# Convergence routes tried in turn (doc/notes/line-op-convergence.md): options and nodesets
ROUTES = (".options method=trap rshunt=1e12\n.nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31",
          ".options method=trap rshunt=1e12 noopiter\n.nodeset v(xbias.pa)=0.38 v(vbn)=0.44 v(vbp)=0.31",
          ".options method=trap")


class BlockError(RuntimeError):
    pass


def say(msg):
    print(f"# {msg}", flush=True)


# --- log reading ------------------------------------------------------------------------

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
MEAS = re.compile(r"(?m)^(\w+)\s*=\s*" + NUMBER
                  + r"(?:\s+targ=\s*" + NUMBER + r"\s+trig=\s*" + NUMBER + ")?")


def measures(log):
    """name -> value, and name_targ, name_trig -> the target and trigger times where the
    log gives them."""
    if not isinstance(log, str) or not log.strip():
        raise BlockError("empty simulator log")
    out = {}
    for m in MEAS.finditer(log):
        out[m.group(1).lower()] = float(m.group(2))
        if m.group(3):
            out[m.group(1).lower() + "_targ"] = float(m.group(3))
            out[m.group(1).lower() + "_trig"] = float(m.group(4))
    return out


def need(values, names, what):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BlockError(f"{what}: no " + ", ".join(missing) + " in the log")
    return [values[n] for n in names]


def attempt(run, name, body, routes=ROUTES):
    """Run by the first convergence route that gives a log; BlockError when none does."""
    last = None
    for i, options in enumerate(routes):
        try:
            return run(f"{name}_r{i}" if i else name, options + "\n" + body)
        except BlockError as e:
            last = e
            say(f"{name}: route {i} failed ({e}), next route")
    raise BlockError(f"{name}: every convergence route failed: {last}")


# --- deck pieces ------------------------------------------------------------------------

def pwl(name, node, points):
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"V{name} {name}_s 0 PWL({text})\nR{name} {name}_s {node} {SOURCE}\n"


def level(name, node, value):
    return f"V{name} {name}_s 0 {value}\nR{name} {name}_s {node} {SOURCE}\n"


def bits(band):
    return [(band >> i) & 1 for i in range(4)]


def pi_load(node, tag=""):
    """A PI's input inverter on a tap, as the bands bench loads it."""
    j = "asej=1836a adej=1836a psej=190n pdej=190n"
    return (f"Np{tag}_{node} q{tag}_{node} {node} vdd vdd pmos_rvt nfin=2 l=21n {j}\n"
            f"Nn{tag}_{node} q{tag}_{node} {node} 0 0 nmos_rvt nfin=2 l=21n {j}\n"
            f"Cq{tag}_{node} q{tag}_{node} 0 {{0.15f*wire_scale*cap_scale}}\n")


def tap_load(node):
    """The pfd's input load, which spice/tomtapline.sp puts on every tap (tap_load)."""
    return f"Xtl_{node} {node} vdd 0 tap_load\n"


def detector_load(node):
    """fl_detect's tap input, a copy of a PI's input inverter; spice/tomtapline.sp puts
    the same copy on t0 and the odd taps, so every tap carries one."""
    return pi_load(node, tag="fd")


def line_taps():
    """Every tap's load in the whole deck (spice/tomtapline.sp): a PI input (PI0 on t0,
    pi_load on t8), the pfd's input or its copy (tap_load), and fl_detect's tap input
    or its copy."""
    out = []
    for k in range(9):
        out += [pi_load(f"t{k}"), tap_load(f"t{k}"), detector_load(f"t{k}")]
    return out


def hi(b):
    return "{vdd}" if b else "0"


# --- stage delay of every band at one vctrl ---------------------------------------------

def stage_deck(vctrl, bands, guess):
    """A driver stage, the stage measured and a load stage, bias from a held vctrl; the
    band code steps through `bands` while the chain's input is high (every inner node
    low, so a band capacitor joins at its keeper's level), then one falling and one
    rising edge."""
    t = 0.1e-9
    src = [(0, "{vdd}")]
    code = [[(0, hi(b))] for b in bits(bands[0])]
    slots = []
    for j, k in enumerate(bands):
        low = 2.3 * guess[k] + 20e-12
        high = 2.1 * guess[k] + 20e-12
        if j:
            for i, b in enumerate(bits(k)):
                prev = code[i][-1][1]
                code[i] += [(t, prev), (t + 10e-12, hi(b))]
        t_fall = t + 20e-12
        t_rise = t_fall + low
        t_end = t_rise + high
        src += [(t_fall, "{vdd}"), (t_fall + EDGE, 0), (t_rise, 0), (t_rise + EDGE, "{vdd}")]
        slots.append((k, t_fall, t_rise, t_end))
        t = t_end
    body = ["Vdd vdd 0 {vdd}", level("c", "vctrl", vctrl),
            "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
            pwl("in", "in", src)]
    body += [pwl(f"b{i}", f"b{i}", code[i]) for i in range(4)]
    body += ["Xdrv in a vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
             "Xdut a b vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
             "Xload b c vbn vbp b0 b1 b2 b3 vdd 0 dl_stage"]
    # each tap as the whole deck loads it: a PI input, the pfd's fb copy and the
    # detector's tap input or its copy
    body += [pi_load(n) + tap_load(n) + detector_load(n) for n in "abc"]
    for k, t_fall, t_rise, t_end in slots:
        body.append(f".meas tran r{k} trig v(a) val={{vdd/2}} rise=1 td={t_rise:.6e} "
                    f"targ v(b) val={{vdd/2}} rise=1 td={t_rise:.6e}")
        body.append(f".meas tran f{k} trig v(a) val={{vdd/2}} fall=1 td={t_fall:.6e} "
                    f"targ v(b) val={{vdd/2}} fall=1 td={t_fall:.6e}")
    body.append(f".tran 1p {t:.6e} 0 5p")
    return "\n".join(body) + "\n", slots, t


def settled_delays(m, slots):
    """Rising delays of the slots whose edges passed the stage inside the slot, the
    falling edge with time to spare for the inner node to finish its swing; the others
    are left out."""
    d = {}
    for k, t_fall, t_rise, t_end in slots:
        r, f = m.get(f"r{k}"), m.get(f"f{k}")
        if (r is not None and f is not None and r > 0 and f > 0
                and m.get(f"f{k}_targ", math.inf) < t_rise - 0.4 * f
                and m.get(f"r{k}_targ", math.inf) < t_end - 0.15 * r):
            d[k] = r
    return d


def stage_delays(run, vctrl, guess):
    """Rising delay of the middle stage in every band at one vctrl: (delays, sim time).
    Bands whose edges did not settle in their slots run again, with longer slots."""
    guess = np.array(guess, dtype=float)
    todo = list(range(BANDS))
    d = np.full(BANDS, math.nan)
    sim = 0.0
    for k_try in range(RETRIES + 1):
        body, slots, tstop = stage_deck(vctrl, todo, guess)
        name = f"stage_{int(round(vctrl * 1000))}mv" + (f"_{k_try}" if k_try else "")
        got = settled_delays(measures(attempt(run, name, body)), slots)
        sim += tstop
        for k, r in got.items():
            d[k] = r
        todo = [k for k in todo if k not in got]
        if not todo:
            return d, sim
        say(f"vctrl {vctrl:.3f} V: bands {todo} did not settle in their slots, longer slots")
        guess[todo] *= 1.8
    raise BlockError(f"vctrl {vctrl:.3f} V: bands {todo} never settled")


def band_curves(run, points=CURVE_POINTS):
    """Eight stage delays of every band at each control point, fast rail first:
    (points ascending, delays [band, point] in s, sim time)."""
    guess = FIRST_GUESS * (1 + GROWTH * np.arange(BANDS))
    rows, sim = {}, 0.0
    order = list(points)
    for j, v in enumerate(order):
        if j == 1:
            guess = rows[order[0]] * 1.25
        elif j > 1:
            # extrapolate each band's rate 1/d, about its starving current, linearly in
            # vctrl, with 15 % to spare
            a, b = order[j - 2], order[j - 1]
            rate = 1 / rows[b] + (1 / rows[b] - 1 / rows[a]) * (v - b) / (b - a)
            guess = np.where(rate > 0, 1.15 / np.maximum(rate, 1e-30), 2 * rows[b])
        d, s = stage_delays(run, v, guess)
        sim += s
        rows[v] = d
        say(f"vctrl {v:.3f} V: stage delay {d[0] * 1e12:.1f} ps (band 0) .. "
            f"{d[-1] * 1e12:.1f} ps (band 15)")
    vs = np.array(sorted(points))
    delays = STAGES * np.array([[rows[v][k] for v in vs] for k in range(BANDS)])
    return vs, delays, sim


# --- loop gain at a lock point ------------------------------------------------------------

def line_deck(band, vctrl, tref):
    """The whole line on bias with the whole deck's tap loads, t0 from a line stage on a
    1 GHz reference train, as in spice/tomtapline.sp; vctrl held at vctrl - DV for edge
    1, stepped to vctrl + DV between edges and held for edge 3."""
    t0 = 0.2e-9
    rises = [t0 + n * tref for n in range(4)]
    t_step = t0 + 2.4 * tref
    tstop = rises[3] + 1.7 * tref
    clock = [(0, 0)]
    for r in rises:
        clock += [(r, 0), (r + EDGE, "{vdd}"), (r + tref / 2, "{vdd}"), (r + tref / 2 + EDGE, 0)]
    body = ["Vdd vdd 0 {vdd}",
            pwl("c", "vctrl", [(0, vctrl - DV), (t_step, vctrl - DV), (t_step + 20e-12, vctrl + DV)]),
            "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
            pwl("in", "rline", clock),
            "Xs0 rline t0 vbn vbp b0 b1 b2 b3 vdd 0 dl_stage",
            f".include {DELAY_LINE}",
            "Xline t0 vbn vbp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 delay_line"]
    body += [level(f"b{i}", f"b{i}", hi(b)) for i, b in enumerate(bits(band))]
    body += line_taps()
    body.append(".meas tran d_slow trig v(t0) val={vdd/2} rise=2 targ v(t8) val={vdd/2} rise=2")
    body.append(".meas tran d_fast trig v(t0) val={vdd/2} rise=4 targ v(t8) val={vdd/2} rise=4")
    body.append(f".tran 1p {tstop:.6e} 0 5p")
    return "\n".join(body) + "\n", t_step, tstop


def cp_deck(band, vctrl):
    """bias and cp with vctrl held: a 20 mV step of the held vctrl (its charge gives the
    capacitance on vctrl), up and then dn each on alone, then each preset against the
    held vctrl 40 mV either side of its nominal level (the currents give the preset's
    level and source resistance)."""
    n = 1e-9
    step = 0.020
    fq, sq = "{0.6071*vdd", "{0.3929*vdd"
    vc = [(0, vctrl), (0.2 * n, vctrl), (0.2 * n + 20e-12, vctrl + step), (1.2 * n, vctrl + step),
          (1.2 * n + 20e-12, vctrl), (5.0 * n, vctrl), (5.0 * n + 20e-12, fq + "-0.04}"),
          (6.0 * n, fq + "-0.04}"), (6.0 * n + 20e-12, fq + "+0.04}"), (7.0 * n, fq + "+0.04}"),
          (7.0 * n + 20e-12, sq + "+0.04}"), (8.0 * n, sq + "+0.04}"),
          (8.0 * n + 20e-12, sq + "-0.04}")]

    def pulse(on, off, high):
        a, b = (0, "{vdd}") if not high else ("{vdd}", 0)
        return [(0, a), (on, a), (on + EDGE, b), (off, b), (off + EDGE, a)]

    body = ["Vdd vdd 0 {vdd}", pwl("c", "vctrl", vc),
            "Xbias vctrl s0 s1 ven b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
            "Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp",
            pwl("up", "up", pulse(2.0 * n, 3.0 * n, False)),
            pwl("upb", "upb", pulse(2.0 * n, 3.0 * n, True)),
            pwl("dn", "dn", pulse(3.0 * n, 4.0 * n, False)),
            pwl("dnb", "dnb", pulse(3.0 * n, 4.0 * n, True)),
            pwl("ven", "ven", [(0, 0), (5.0 * n, 0), (5.0 * n + EDGE, "{vdd}")]),
            pwl("s0", "s0", [(0, 0), (5.0 * n, 0), (5.0 * n + EDGE, "{vdd}"), (7.0 * n, "{vdd}"),
                             (7.0 * n + EDGE, 0)]),
            pwl("s1", "s1", [(0, 0), (7.0 * n, 0), (7.0 * n + EDGE, "{vdd}")])]
    body += [level(f"b{i}", f"b{i}", hi(b)) for i, b in enumerate(bits(band))]
    meas = {"i_0": (0.05, 0.15), "i_up": (2.6, 3.0), "i_dn": (3.6, 4.0),
            "i_fq_lo": (5.9, 6.0), "i_fq_hi": (6.9, 7.0), "i_sq_hi": (7.9, 8.0),
            "i_sq_lo": (8.9, 9.0)}
    for name, (a, b) in meas.items():
        body.append(f".meas tran {name} avg i(Vc) from={a}n to={b}n")
        body.append(f".meas tran v{name[1:]} avg v(vctrl) from={a}n to={b}n")
    body.append(".meas tran q_step integ i(Vc) from=0.15n to=1.2n")
    body.append(".meas tran v_before find v(vctrl) at=0.15n")
    body.append(".meas tran v_after find v(vctrl) at=1.2n")
    body.append(".tran 1p 9.0n 0 5p")
    return "\n".join(body) + "\n", 9.0 * n


def charge_figures(m):
    """Icp up and dn, the capacitance on vctrl and the presets, from the cp deck's
    measures (the source current is positive when cp pushes into vctrl; Icp up is then
    positive, Icp dn positive when dn pulls out)."""
    i_up, i_dn, i_0, q, v0, v1 = need(m, ["i_up", "i_dn", "i_0", "q_step", "v_before", "v_after"], "cp deck")
    # signed: a pump wired the wrong way round gives a negative current, which the model
    # then runs with
    icp_up = i_up - i_0
    icp_dn = -(i_dn - i_0)
    if icp_up == 0 and icp_dn == 0:
        raise BlockError("cp: neither up nor dn moves any charge")
    dv = v1 - v0
    if dv <= 0:
        raise BlockError("cp: the held vctrl did not step")
    cloop = -(q - i_0 * 1.05e-9) / dv
    if cloop <= 0:
        raise BlockError(f"cp: capacitance on vctrl {cloop:.3e} F")
    presets, resist = {}, {}
    for p in ("fq", "sq"):
        ia, va, ib, vb = need(m, [f"i_{p}_lo", f"v_{p}_lo", f"i_{p}_hi", f"v_{p}_hi"], "cp deck")
        if not ia > ib:
            raise BlockError(f"preset {p}: current does not fall as vctrl rises")
        r = (vb - va) / (ia - ib)
        name = "fast_quarter" if p == "fq" else "slow_quarter"
        presets[name] = va + ia * r
        resist[name] = r
    return dict(icp_up_a=icp_up, icp_dn_a=icp_dn, cloop_f=cloop, presets=presets,
                preset_r_ohm=resist)


def line_figures(m, tref, t_step):
    d_slow, d_fast = need(m, ["d_slow", "d_fast"], "line deck")
    if m.get("d_slow_targ", math.inf) >= t_step:
        raise BlockError("line deck: edge 1 had not left the line before the vctrl step")
    if not d_slow > d_fast > 0:
        raise BlockError(f"line deck: {d_slow:.4e} s below, {d_fast:.4e} s above: "
                         "the line is not faster at the higher vctrl")
    return dict(kdl_s_per_v=(d_slow - d_fast) / (2 * DV), line_delay_s=(d_slow + d_fast) / 2)


def measure_presets(run):
    """The preset levels and source resistances (the cp deck in band 0 at 0.35 V)."""
    body, tstop = cp_deck(0, 0.35)
    cp = charge_figures(measures(attempt(run, "presets", body)))
    return dict(presets=cp["presets"], preset_r_ohm=cp["preset_r_ohm"], sim_time_s=tstop)


def loop_gain(kdl, dqde, cloop):
    """beta = K_DL (dQ/de) / Cloop, signed: a pfd wired the wrong way round gives a
    negative dQ/de and so a negative beta."""
    if not kdl > 0 or not cloop > 0 or not math.isfinite(dqde) or dqde == 0:
        raise BlockError(f"loop gain from K_DL {kdl}, dQ/de {dqde}, Cloop {cloop}")
    return kdl * dqde / cloop


def measure_beta(run, band, vctrl, tref, vdd, gain_e=GAIN_E):
    """beta = K_DL (dQ/de) / Cloop at a lock point, from block simulations.

    K_DL from the whole line on bias with the whole deck's tap loads, vctrl held at
    vctrl -+ 10 mV; dQ/de, the charge per cycle per second of phase error, from pfd into
    cp with vctrl held, gain_e either side of zero error (in lock the pulses overlap and
    the lagging one narrows as the error grows, so dQ/de is above the pump's DC current);
    Cloop from the charge that a 20 mV step of the held vctrl draws (Cloop, wire and
    devices). Icp up and dn are the pump's DC currents (the start-up model's)."""
    body, t_step, tstop = line_deck(band, vctrl, tref)
    line = line_figures(measures(attempt(run, f"kdl_b{band}", body)), tref, t_step)
    body, tstop2 = cp_deck(band, vctrl)
    cp = charge_figures(measures(attempt(run, f"icp_b{band}", body)))
    pfd = measure_pfd(run, band, vctrl, tref, vdd, gain_e)
    icp = 0.5 * (cp["icp_up_a"] + cp["icp_dn_a"])
    out = dict(band=band, vctrl=vctrl, tref=tref, icp_a=icp, pfd=pfd, dqde_a=pfd["dqde_a"],
               **line, **cp)
    out["beta"] = loop_gain(out["kdl_s_per_v"], pfd["dqde_a"], cp["cloop_f"])
    out["preset_tau_s"] = cp["preset_r_ohm"]["fast_quarter"] * cp["cloop_f"]
    out["sim_time_s"] = tstop + tstop2 + pfd["sim_time_s"]
    return out


# --- PFD into the charge pump at zero phase error ------------------------------------------

def pfd_deck(band, vctrl, tref, gain_e=GAIN_E):
    """pfd driving cp on bias, vctrl held; t0 and t8 from the bench. After en, edge 0 is
    masked, edges 1-3 meet their t8 edge exactly (zero phase error), edges 4-5 have it
    gain_e early and edges 6-7 gain_e late (the charge per cycle either side of zero,
    each read in the second of its two cycles: a single cycle after the other phase
    read 8 % less charge at ss), edge 8 has it 0.3 T late (an up pulse past the slip
    threshold). Powered up from zero, as the flops' operating point is slow
    to find (doc/notes/loop-operating-point.md)."""
    t_en = 0.6e-9
    rises = [0.8e-9 + n * tref for n in range(9)]
    fb = (rises[1:4] + [rises[4] - gain_e, rises[5] - gain_e, rises[6] + gain_e,
                        rises[7] + gain_e, rises[8] + 0.3 * tref])
    tstop = rises[8] + 0.6 * tref

    def train(times):
        pts = [(0, 0)]
        for t in times:
            pts += [(t, 0), (t + EDGE, "{vdd}"), (t + tref / 2, "{vdd}"), (t + tref / 2 + EDGE, 0)]
        return pts

    body = ["Vdd vdd 0 PWL(0 0 50p {vdd})", level("c", "vctrl", vctrl),
            "Xbias vctrl 0 0 0 b0 b1 b2 b3 vbn vbp icp_n icp_p vdd 0 bias",
            "Xcp up upb dn dnb icp_n icp_p vctrl vdd 0 cp",
            "Xpfd t0 t8 en clr up upb dn dnb slip vdd 0 pfd",
            pwl("t0", "t0", train(rises)), pwl("t8", "t8", train(fb)),
            pwl("en", "en", [(0, 0), (t_en, 0), (t_en + EDGE, "{vdd}")]),
            pwl("clr", "clr", [(0, 0), (50e-12, "{vdd}"), (t_en, "{vdd}"), (t_en + EDGE, 0)])]
    body += [pwl(f"b{i}", f"b{i}", [(0, 0), (50e-12, hi(b))]) for i, b in enumerate(bits(band))]
    a, b = rises[1] - 0.5 * tref, rises[1] - 0.1 * tref
    body.append(f".meas tran i_base avg i(Vc) from={a:.6e} to={b:.6e}")
    a, b = rises[2] - 0.3 * tref, rises[4] - 0.3 * tref
    body.append(f".meas tran q_pairs integ i(Vc) from={a:.6e} to={b:.6e}")
    td = rises[3] - 0.2 * tref
    body.append(f".meas tran w_up trig v(up) val={{vdd/2}} rise=1 td={td:.6e} "
                f"targ v(up) val={{vdd/2}} fall=1 td={td:.6e}")
    body.append(f".meas tran w_dn trig v(dn) val={{vdd/2}} rise=1 td={td:.6e} "
                f"targ v(dn) val={{vdd/2}} fall=1 td={td:.6e}")
    # whole periods, so that each pulse's tails fall inside its own cycle's window
    for name, k in (("lo", 5), ("hi", 7)):
        a = rises[k] - 0.4 * tref
        body.append(f".meas tran e_{name} trig v(t0) val={{vdd/2}} rise=1 td={a:.6e} "
                    f"targ v(t8) val={{vdd/2}} rise=1 td={a - 0.1 * tref:.6e}")
        body.append(f".meas tran q_{name} integ i(Vc) from={a:.6e} to={a + tref:.6e}")
    td = rises[8] - 0.2 * tref
    for name, node in (("t_up", "up"), ("t_dn", "dn"), ("t_slip", "slip")):
        body.append(f".meas tran {name} when v({node})={{vdd/2}} rise=1 td={td:.6e}")
    body.append(f".meas tran slip_end find v(slip) at={tstop:.6e}")
    body.append(f".meas tran slip_quiet find v(slip) at={rises[8]:.6e}")
    # 3 ps steps: dQ/de within 0.5 % of a 1 ps run (5 ps: 3 % high; ss, band 2); the
    # pair's net charge at zero error is a few hundredths of a fC
    body.append(f".tran 3p {tstop:.6e} 0 3p uic")
    return "\n".join(body) + "\n", tstop, 2 * tref, rises[8] - 0.2 * tref


def pfd_figures(m, window, vdd_half, late_from):
    """Up/dn overlap and the net charge a pulse pair puts on vctrl at zero phase error
    (two pairs in the window); from the late edge, the PFD's sense (+1 when a late line
    edge gives the long up pulse) and the slip threshold, from the long pulse's start
    to slip rising (the threshold plus the slip flop's own delay). A pulse that never
    rises at zero error counts as zero width (the PFD then has a dead zone there)."""
    base, q, s_end, s_quiet = need(m, ["i_base", "q_pairs", "slip_end", "slip_quiet"], "pfd deck")
    # a zero-error pulse found only in the late cycle was not there at zero error
    w_up, w_dn = [m.get(w, 0.0) if m.get(w + "_trig", 0.0) < late_from else 0.0
                  for w in ("w_up", "w_dn")]
    t_up, t_dn = m.get("t_up", math.inf), m.get("t_dn", math.inf)
    if not (math.isfinite(w_up) and math.isfinite(w_dn)) or w_up < 0 or w_dn < 0:
        raise BlockError(f"pfd: pulse widths up {w_up:.3e}, dn {w_dn:.3e} s at zero error")
    if t_up == t_dn:
        raise BlockError("pfd: neither up nor dn rose for the late line edge")
    t_slip, = need(m, ["t_slip"], "pfd deck")
    if s_quiet > vdd_half or s_end < vdd_half:
        raise BlockError("pfd: slip set at zero error, or not set by the late pulse")
    first = min(t_up, t_dn)
    if not t_slip > first:
        raise BlockError("pfd: slip rose before the long pulse")
    return dict(overlap_s=min(w_up, w_dn), up_s=w_up, dn_s=w_dn,
                charge_c=(q - base * window) / 2, slip_s=t_slip - first,
                sense=1 if t_up < t_dn else -1)


def charge_gain(m, gain_e=GAIN_E):
    """dQ/de of pfd and cp in lock: the change of the charge per cycle from the cycle
    gain_e early to the cycle gain_e late, over the change of phase error (A; negative
    when a late line edge gives the long dn pulse). In lock the up and dn pulses overlap,
    so this is not the pump's DC current (doc/notes/model-beta.md)."""
    e_lo, q_lo, e_hi, q_hi = need(m, ["e_lo", "q_lo", "e_hi", "q_hi"], "pfd deck")
    if not e_hi - e_lo > gain_e:
        raise BlockError(f"pfd: phase errors {e_lo * 1e12:.2f} and {e_hi * 1e12:.2f} ps "
                         "do not span the gain step")
    gain = (q_hi - q_lo) / (e_hi - e_lo)
    if gain == 0:
        raise BlockError("pfd: the charge per cycle does not move with phase error")
    return gain


def measure_pfd(run, band, vctrl, tref, vdd, gain_e=GAIN_E):
    """PFD into cp at a lock point: overlap, charge per pair at zero error, charge per
    cycle per phase error (gain_e either side of zero), slip width."""
    body, tstop, window, late_from = pfd_deck(band, vctrl, tref, gain_e)
    m = measures(attempt(run, f"pfd_b{band}", body, routes=(".options method=trap klu",
                                                              ".options method=trap")))
    out = pfd_figures(m, window, vdd / 2, late_from)
    out["dqde_a"] = charge_gain(m, gain_e)
    out["sim_time_s"] = tstop
    return out
