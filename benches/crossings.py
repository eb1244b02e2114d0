#!/usr/bin/env python3
"""Corner crossings of the blocks' shortest benches"""
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/tomtapline.toml"
WHOLE_LOOP = "tomtapline"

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


def tree():
    """The commit the benches ran on, and the circuit or bench files that differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            "spice", "benches", "model"],
                           capture_output=True, text=True, check=True).stdout.split("\n")
    changed = sorted(line[3:] for line in dirty if line.strip())
    return head + (" with " + ", ".join(changed) + " changed" if changed else "")


def script_parents(command, parents):
    """Parent decks that a bench's script names."""
    scripts = [w for w in command.split() if w.endswith(".py")]
    if not scripts or not os.path.exists(scripts[0]):
        sys.exit(f"crossings: no script in the bench command {command!r}")
    text = open(scripts[0]).read()
    return {p for p in parents if f"spice/{p}.sp" in text}


def not_run(config, run, includes):
    """Benches of the configuration with no row in the record, and the own blocks that
    only they hold: cells in configuration order, then parent decks by name."""
    cells = [c["name"] for c in config.get("cell", [])]
    held = {b["name"]: (set(b.get("cell", [])) & set(cells)) | includes.get(b["name"], set())
            for b in config.get("bench", [])}
    benches = [b for b in held if b not in run]
    covered = set().union(*(held[b] for b in held if b in run))
    rest = set().union(*(held[b] for b in benches)) - covered
    return benches, [c for c in cells if c in rest] + sorted(rest - set(cells))


def words(items):
    """A list in prose: a, b and c."""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def not_run_sentence(benches, blocks):
    """The record's sentence on what was not run at the crossings."""
    if not benches:
        return "Every bench of the sign-off has been run at the crossings."
    names = ["the whole-loop deck (" + b + ")" if b == WHOLE_LOOP else b for b in blocks]
    text = (f"Bench{'es' if len(benches) > 1 else ''} {words(benches)} of the sign-off "
            f"{'have' if len(benches) > 1 else 'has'} not been run at the crossings")
    if names:
        text += f", nor have the blocks that only they hold: {words(names)}"
    return text + "."


def kept_rows(path, benches):
    """Table rows of an earlier record for the benches not run now."""
    if not os.path.exists(path):
        return []
    rows = []
    for line in open(path).read().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 7 and cells[0] in BENCHES \
                and cells[0] not in benches:
            rows.append(line)
    return rows


BLOCK_HEADING = "## Block decks at the crossings"


def block_section(path):
    """The lines of an earlier record from the block decks' heading on, or none."""
    if not os.path.exists(path):
        return []
    text = open(path).read().splitlines()
    if BLOCK_HEADING not in text:
        return []
    return text[text.index(BLOCK_HEADING):]


def main():
    args = sys.argv[1:]
    jobs = 1
    if args[:1] == ["-j"]:
        jobs, args = int(args[1]), args[2:]
    benches = args or list(BENCHES)
    for b in benches:
        if b not in BENCHES:
            sys.exit(f"crossings: unknown bench {b}")
    path = "doc/crossings.md"

    # the configuration's benches and the parent decks their scripts name
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    cells = {c["name"] for c in config.get("cell", [])}
    parents = {n[:-3] for n in os.listdir("spice") if n.endswith(".sp")} - cells
    includes = {b["name"]: script_parents(b["command"], parents) for b in config["bench"]}

    rows = kept_rows(path, benches)
    commit = tree()
    misses = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [(b, c, pool.submit(run_case, b, c)) for b in benches for c in CASES]
        for bench, case, run in runs:
            for row, verdict, rest in run.result():
                misses += verdict != "met"
                rows.append(f"| {bench} | {BENCHES[bench]} | {case[3]} | {row} | "
                            f"{verdict} | {rest.replace('|', '/')} | {commit} |")
    order = list(BENCHES)
    rows.sort(key=lambda r: order.index(r.strip("|").split("|")[0].strip()))
    total = sum(r.split("|")[5].strip() != "met" for r in rows)
    done = {r.strip("|").split("|")[0].strip() for r in rows}
    unrun = not_run_sentence(*not_run(config, done, includes))
    lines = ["# Corner crossings", "",
             "Each block's shortest bench, run once by `make crossings` "
             "(`python3 benches/crossings.py [-j N] [BENCH ...]`) at the crossings that the "
             "specification's ranges allow beyond the corners of the sign-off. Figures are "
             "from the schematic; each cell is that run's verdict and figure, and the last "
             "column the commit the bench ran on. " + unrun, "",
             "| bench | blocks | crossing | row | verdict | figure | run on |",
             "|---|---|---|---|---|---|---|"] + rows
    lines += ["", f"Rows not met: {total}."]
    # the block decks' section is written by hand from their own runs: kept as it stands
    kept = block_section(path)
    if kept:
        lines += [""] + kept
    os.makedirs("doc", exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"# crossings: {misses} rows not met in this run; written to {path}")


if __name__ == "__main__":
    main()
