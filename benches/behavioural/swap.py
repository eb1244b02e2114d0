#!/usr/bin/env python3
"""Close the loop on behavioural blocks, then swap the blocks for their transistors one
step at a time, keeping the loop locked at each swap (bench loop at the typical corner,
run by hand: `make behavioural`).

Each step runs `benches/loop.py --corner tt --behavioural LIST` and prints a table row
with its figures. bias and dl_stage swap together (the behavioural bias passes vctrl
itself on vbn, which only the behavioural stage reads), and so the charge pump, whose
behavioural stand-in reads icp_n as a current, swaps after them.
"""
import os
import re
import subprocess
import sys

STEPS = [
    ("all behavioural", ["refbuf", "dl_stage", "bias", "pfd", "cp", "pi", "combiner",
                          "fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ refbuf", ["dl_stage", "bias", "pfd", "cp", "pi", "combiner",
                  "fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ pfd", ["dl_stage", "bias", "cp", "pi", "combiner", "fl_detect", "refdiv", "bbpd_win",
               "replica_clk"]),
    ("+ pi", ["dl_stage", "bias", "cp", "combiner", "fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ combiner", ["dl_stage", "bias", "cp", "fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ dl_stage, bias", ["cp", "fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ cp", ["fl_detect", "refdiv", "bbpd_win", "replica_clk"]),
    ("+ fl_detect, refdiv", ["bbpd_win", "replica_clk"]),
    ("all transistors", []),
]
KEYS = ["start_err_ps", "lock_err_ps", "bw_mhz", "fout_ghz", "period_err_mid_ps", "band",
        "sim_time_ns", "steps"]


def main():
    only = sys.argv[1:]
    rows = []
    for name, beh in STEPS:
        if only and name not in only:
            continue
        cmd = [sys.executable, "benches/loop.py", "--corner", "tt"]
        if beh:
            cmd += ["--behavioural", ",".join(beh)]
        env = dict(os.environ)
        for k in list(env):
            if k.startswith("SIGNOFF_"):
                del env[k]
        env["SIGNOFF_DIR"] = os.path.join("build/swap", re.sub(r"\W+", "_", name).strip("_"))
        p = subprocess.run(cmd, capture_output=True, text=True, env=env)
        figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M))
        state = "locked" if p.returncode == 0 and float(figs.get("lock_err_ps", 1e9)) <= 5 \
            else f"FAILED (exit {p.returncode}): {p.stderr.strip()[-200:]}"
        rows.append((name, figs, state))
        print(f"| {name} | " + " | ".join(figs.get(k, "-") for k in KEYS) + f" | {state} |",
              flush=True)
    return 0 if all(r[2] == "locked" for r in rows) else 1


if __name__ == "__main__":
    print("| step | " + " | ".join(KEYS) + " | state |")
    print("|---" * (len(KEYS) + 2) + "|")
    sys.exit(main())
