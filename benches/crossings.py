#!/usr/bin/env python3
"""Corner crossings of the blocks' shortest benches"""
import os
import re
import subprocess
import sys

CONFIG = "signoff/tomtapline.toml"

# the shortest sign-off bench that exercises each block
BENCHES = {
    "bands": "dl_stage, bias (starving path)",
    "offset": "refbuf, pfd, cp, bias (charge-pump branch)",
    "pfd": "pfd",
    "pi": "pi",
    "jitter": "combiner and its clock root (with dl_stage, pi)",
}

# the crossings the specification's ranges allow beyond the three corners
CASES = [
    ("ss-cold", "ss", ["temp=-40"], "slow process, -40 C"),
    ("ff-hot-low", "ff", ["temp=125", "vdd=0.665"], "fast process, 125 C, 0.665 V"),
    ("ss-fast-rc", "ss", ["res_scale=0.8", "cap_scale=0.8"], "slow process, passives -20 %"),
    ("ff-slow-rc", "ff", ["res_scale=1.2", "cap_scale=1.2"], "fast process, passives +20 %"),
]

ROW = re.compile(r"^row (\S+), (\w+)[^:]*: (.*)$")


def parse_rows(text):
    """Row lines of a `signoff sim` report: (row, verdict, rest of the line)."""
    rows = []
    for line in text.splitlines():
        m = ROW.match(line.strip())
        if m:
            rows.append((m.group(1), m.group(2), m.group(3)))
    return rows


def run_case(bench, case):
    name, corner, ats, _ = case
    out = os.path.join("build/crossings", f"{bench}-{name}")
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1"]
    for a in ats:
        cmd += ["--at", a]
    print(f"# crossing {name}: bench {bench}", flush=True)
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    rows = parse_rows(text)
    if not rows:
        tail = " / ".join(text.strip().splitlines()[-3:])
        rows = [("(none)", "failed", f"the bench printed no row (exit {p.returncode}): {tail}")]
    return rows


def main():
    benches = sys.argv[1:] or list(BENCHES)
    lines = ["# Corner crossings", "",
             "Each block's shortest bench, run once by `make crossings` at the crossings "
             "that the specification's ranges allow beyond the corners of the sign-off. "
             "Figures are from the schematic; each cell is that run's verdict and figure.", "",
             "| bench | blocks | crossing | row | verdict | figure |",
             "|---|---|---|---|---|---|"]
    misses = 0
    for bench in benches:
        for case in CASES:
            for row, verdict, rest in run_case(bench, case):
                misses += verdict != "met"
                lines.append(f"| {bench} | {BENCHES.get(bench, '')} | {case[3]} | {row} | "
                             f"{verdict} | {rest.replace('|', '/')} |")
    lines += ["", f"Rows not met: {misses}."]
    os.makedirs("doc", exist_ok=True)
    with open("doc/crossings.md", "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"# crossings: {misses} rows not met; written to doc/crossings.md")


if __name__ == "__main__":
    main()
