#!/usr/bin/env python3
"""Build the sizing tables at the typical corner (tt, 0.70 V, 25 C).

Runs the device-sweep decks in sizing/ with `ngspice -b`, one at a time, in
build/sizing/, and writes
  sizing/tables/gmid_tt.csv   gm/ID table, from sizing/sweep_gmid.sp.in
  sizing/tables/delay_tt.csv  inverter and starved-inverter delays, from
                              sizing/sweep_delay.sp.in and sizing/sweep_starved.sp.in
Exits non-zero if an ngspice run fails (exit code, an error in its log, or a missing
output) or if any value of the tables is missing or not finite.

Usage (from the project root or anywhere): python3 sizing/build_tables.py
"""
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BUILD = os.path.join(ROOT, "build", "sizing")
TABLES = os.path.join(HERE, "tables")
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import kit  # noqa: E402  (model paths and the ngspice start-up file)

VDD = kit.CORNERS["tt"]["vdd"]     # the typical corner of the locked limits
MODEL_FILE = os.path.join(kit.pdk_root(), "asap7/models/ngspice", kit.MODELS[kit.CORNERS["tt"]["process"]])

FLAVOURS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
NFINS = range(1, 9)
LENGTHS_NM = [21, 42]
VDS_KEEP = [0.10, 0.35, 0.70]
VGS_STEP_KEEP = 0.02       # the deck sweeps 10 mV; the table keeps every 20 mV

INV_FLAVOURS = ["rvt", "lvt"]
INV_NFINS = [1, 2, 3, 4]
INV_LOADS = [1, 2, 5, 10, 20]
ST_FLAVOURS = ["rvt", "lvt"]
ST_VBN = [round(0.35 + 0.05 * k, 2) for k in range(8)]   # 0.35 .. 0.70 V
ST_LOADS = [5, 10, 20]

TMAX_PS = (2, 5)            # largest time step: 2 ps, or 5 ps once the pulse is over 2 ns
PW_START_NS = 1.0           # first width of the single input pulse
PW_TRIES = 6                # widths tried, doubling, until every output settles
SETTLE = 0.02               # settled: within 2 % of vdd of the rail

ERROR_PAT = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
                       r"could not find|unknown|no such|fatal).*$")
MEAS_PAT = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


class RunFailed(Exception):
    pass


def fill(template, subs):
    text = open(os.path.join(HERE, template)).read()
    for k, v in subs.items():
        text = text.replace("@" + k + "@", str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise RunFailed(f"{template}: unfilled placeholders {sorted(set(left))}")
    return text


def run_deck(name, text):
    """Write build/sizing/NAME.sp, run ngspice -b on it, return its log text."""
    deck = os.path.join(BUILD, name + ".sp")
    log = os.path.join(BUILD, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=BUILD)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=BUILD, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        raise RunFailed(f"{name}: ngspice exit code {p.returncode} (log {log})")
    # The model card carries HSPICE-only parameters that ngspice reports as
    # "unrecognized parameter ... ignored"; those lines are not errors.
    # A singular matrix met in the first operating point and cured by gmin stepping
    # (ngspice then prints the initial solution) is not an error either.
    op_ok = "gmin stepping completed" in p.stdout.lower()
    bad = [m.group(0) for m in ERROR_PAT.finditer(p.stdout)
           if "unrecognized parameter" not in m.group(0)
           and not (op_ok and "warning: singular matrix" in m.group(0).lower())
           # a .meas that finds no crossing is judged by the caller, which
           # requires every measure by name
           and not m.group(0).lower().startswith("error: measure")]
    if bad:
        raise RunFailed(f"{name}: {bad[0].strip()} (log {log})")
    return p.stdout


def num(x):
    """Compact number text, 4 significant figures."""
    if not math.isfinite(x):
        raise RunFailed(f"non-finite value {x}")
    return f"{x:.4g}"


# ---------------------------------------------------------------- gm/ID table

def gmid_rows():
    rows = []
    for flav in FLAVOURS:
        pmos = flav.startswith("pmos")
        # magnitudes: NMOS source at 0; PMOS source (and body) at vdd
        nodes = (dict(VSUP="{vdd}", GPOS="s", GNEG="g", DPOS="s", DNEG="d") if pmos else
                 dict(VSUP="0", GPOS="g", GNEG="s", DPOS="d", DNEG="s"))
        for l_nm in LENGTHS_NM:
            for nfin in NFINS:
                name = f"gmid_{flav}_nf{nfin}_l{l_nm}"
                out = name + ".dat"
                outpath = os.path.join(BUILD, out)
                if os.path.exists(outpath):
                    os.remove(outpath)
                text = fill("sweep_gmid.sp.in", dict(
                    MODELS=MODEL_FILE, FLAVOUR=flav, NFIN=nfin, L=f"{l_nm}n",
                    OUT=out, **nodes))
                run_deck(name, text)
                if not os.path.exists(outpath):
                    raise RunFailed(f"{name}: no output file {out}")
                rows += parse_gmid(outpath, flav, nfin, l_nm)
    return rows


def parse_gmid(path, flav, nfin, l_nm):
    lines = open(path).read().split("\n")
    head = lines[0].split()
    want = ["v(s)", "v(g)", "v(d)", "@ndut[ids]", "@ndut[gm]", "@ndut[gds]", "@ndut[cgg]"]
    col = {}
    for w in want:
        if w not in head:
            raise RunFailed(f"{path}: column {w} missing")
        col[w] = head.index(w)
    got = {}
    for line in lines[1:]:
        w = line.split()
        if not w:
            continue
        v = [float(x) for x in w]
        vgs = abs(v[col["v(g)"]] - v[col["v(s)"]])
        vds = abs(v[col["v(d)"]] - v[col["v(s)"]])
        vds_r, vgs_r = round(vds, 3), round(vgs, 3)
        if vds_r not in VDS_KEEP:
            continue
        k = round(vgs_r / VGS_STEP_KEEP)
        if abs(k * VGS_STEP_KEEP - vgs_r) > 1e-6:
            continue
        ids = abs(v[col["@ndut[ids]"]])
        gm = abs(v[col["@ndut[gm]"]])
        gds = abs(v[col["@ndut[gds]"]])
        cgg = v[col["@ndut[cgg]"]]
        got[(vds_r, vgs_r)] = (ids, gm, gds, cgg)
    n_vgs = round(VDD / VGS_STEP_KEEP) + 1
    if len(got) != n_vgs * len(VDS_KEEP):
        raise RunFailed(f"{path}: {len(got)} points, expected {n_vgs * len(VDS_KEEP)}")
    rows = []
    for vds in VDS_KEEP:
        for k in range(n_vgs):
            vgs = round(k * VGS_STEP_KEEP, 3)
            ids, gm, gds, cgg = got[(vds, vgs)]
            if ids <= 0:
                raise RunFailed(f"{path}: zero current at vgs={vgs} vds={vds}")
            rows.append([flav, str(nfin), str(l_nm), f"{vds:.2f}", f"{vgs:.2f}",
                         num(ids * 1e6), num(gm * 1e6), num(gds * 1e6),
                         num(gm / ids), num(cgg * 1e18)])
    return rows


# ---------------------------------------------------------------- delay table

def parse_meas(log, names):
    vals = {m.group(1): float(m.group(2)) for m in MEAS_PAT.finditer(log)}
    missing = [n for n in names if n not in vals]
    return vals, missing


def run_settled(name, template, subs, loads, pw_start=PW_START_NS):
    """Run a two-copy delay deck, widening the input pulse until every slow-copy
    output has settled within SETTLE of its rail before the next edge (bounded by
    PW_TRIES). Returns the measured values."""
    pw = pw_start
    names = [f"{q}_{c}" for c in loads for q in ("tr", "tf", "yh", "yl", "q")]
    for _ in range(PW_TRIES):
        tchk = 0.1 + pw            # just before the second input edge starts
        tstop = max(0.13 + 2 * pw, 3.1)
        tmax = TMAX_PS[0] if pw <= 2 else TMAX_PS[1]
        text = fill(template, dict(subs, MODELS=MODEL_FILE, TMAX=f"{tmax}p",
                                   PW=f"{pw:g}n", TCHK=f"{tchk:g}n",
                                   TEND=f"{tstop - 0.01:g}n",
                                   TSTOP=f"{tstop:g}n"))
        log = run_deck(name, text)
        vals, missing = parse_meas(log, names)
        settled = not missing and all(
            vals[f"yh_{c}"] > (1 - SETTLE) * VDD and vals[f"yl_{c}"] < SETTLE * VDD
            for c in loads)
        if settled:
            print(f"# {name}: pulse width {pw:g} ns", flush=True)
            return vals, pw
        pw *= 2
    raise RunFailed(f"{name}: outputs not settled at pulse width {pw / 2:g} ns"
                    + (f" (missing {missing})" if missing else ""))


def delay_rows():
    rows = []
    for flav in INV_FLAVOURS:
        for l_nm in LENGTHS_NM:
            for nfin in INV_NFINS:
                name = f"delay_inv_{flav}_nf{nfin}_l{l_nm}"
                vals, _ = run_settled(name, "sweep_delay.sp.in", dict(
                    NMOS=f"nmos_{flav}", PMOS=f"pmos_{flav}", NFIN=nfin,
                    L=f"{l_nm}n"), INV_LOADS)
                for c in INV_LOADS:
                    rows.append(delay_row("inv", flav, nfin, nfin, l_nm, c, "",
                                          vals, c))
    for flav in ST_FLAVOURS:
        pw = PW_START_NS
        # from the strongest bias down: each deck starts from the width the
        # previous (faster) one needed
        for vbn in sorted(ST_VBN, reverse=True):
            name = f"delay_starved_{flav}_vbn{int(round(vbn * 1000))}"
            vals, pw = run_settled(name, "sweep_starved.sp.in", dict(
                NMOS=f"nmos_{flav}", PMOS=f"pmos_{flav}", VBN=f"{vbn:.2f}"),
                ST_LOADS, pw)
            for c in ST_LOADS:
                rows.append(delay_row("starved", flav, 2, 2, 42, c, f"{vbn:.2f}",
                                      vals, c))
    return rows


def delay_row(kind, flav, nfn, nfp, l_nm, load, vbn, vals, c):
    tr, tf, q = vals[f"tr_{c}"], vals[f"tf_{c}"], vals[f"q_{c}"]
    if tr <= 0 or tf <= 0:
        raise RunFailed(f"{kind} {flav} nfin={nfn} l={l_nm} load={load}: "
                        f"non-positive delay tr={tr} tf={tf}")
    idd = -q / 1e-9          # charge over one 1 ns period, from the supply
    return [kind, flav, str(nfn), str(nfp), str(l_nm), str(load), vbn,
            num(tr * 1e12), num(tf * 1e12), num(idd * 1e6)]


# ---------------------------------------------------------------- main

def write_csv(path, comment, header, rows):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("# " + comment + "\n")
        f.write(",".join(header) + "\n")
        for r in rows:
            f.write(",".join(r) + "\n")
    os.replace(tmp, path)


def main():
    t0 = time.time()
    os.makedirs(BUILD, exist_ok=True)
    os.makedirs(TABLES, exist_ok=True)
    with open(os.path.join(BUILD, ".spiceinit"), "w") as f:
        f.write(kit.spiceinit())
    try:
        g = gmid_rows()
        t1 = time.time()
        print(f"# gmid: {len(g)} rows, {t1 - t0:.1f} s")
        d = delay_rows()
        print(f"# delay: {len(d)} rows, {time.time() - t1:.1f} s")
    except RunFailed as e:
        print(f"# FAILED: {e}", file=sys.stderr)
        return 1
    write_csv(os.path.join(TABLES, "gmid_tt.csv"),
              "generated by sizing/build_tables.py from sizing/sweep_gmid.sp.in "
              "(tt, 0.70 V, 25 C, BSIM-CMG OSDI, schematic devices); do not edit",
              ["flavour", "nfin", "l_nm", "vds", "vgs", "id_ua", "gm_us", "gds_us",
               "gm_id", "cgg_af"], g)
    write_csv(os.path.join(TABLES, "delay_tt.csv"),
              "generated by sizing/build_tables.py from sizing/sweep_delay.sp.in "
              "(kind inv) and sizing/sweep_starved.sp.in (kind starved) "
              "(tt, 0.70 V, 25 C, schematic devices); do not edit",
              ["kind", "flavour", "nfin_n", "nfin_p", "l_nm", "load_ff", "vbn",
               "tpd_rise_ps", "tpd_fall_ps", "idd_ua"], d)
    print(f"# tables written in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
