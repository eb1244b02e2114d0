#!/usr/bin/env python3
"""Run a hand-written block deck, benches/blocks/NAME_tb.sp, at one corner.

    python3 benches/blocks/run.py NAME [CORNER [KEY=VALUE ...]]

KEY=VALUE pairs (temp, vdd, res_scale, cap_scale, wire_scale) move the corner to a
crossing of the specification's ranges, for example `ss temp=-40`; the run folder's name
then carries them.

The deck includes `header.spice` (models, temperature, vdd and the scale parameters) and
`cells.spice` (every leaf block in spice/ and the kit cells named in the deck's
`* kit:` line), which this script writes into build/blocks/NAME/CORNER/ beside a copy of
the deck, then runs ngspice there in batch mode and prints its measures. It exits
non-zero on any ngspice error or failed measure.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lib import kit  # noqa: E402

def main():
    name = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    over = {}
    for arg in sys.argv[3:]:
        key, eq, value = arg.partition("=")
        if not eq or key not in ("temp", "vdd", "res_scale", "cap_scale", "wire_scale"):
            sys.exit(f"run.py: {arg!r} is not KEY=VALUE with a corner key")
        try:
            over[key] = float(value)
        except ValueError:
            sys.exit(f"run.py: {arg!r}: {value!r} is not a number")
    tag = corner + "".join(f"-{k}{v:g}" for k, v in sorted(over.items()))
    deck = os.path.join(ROOT, "benches/blocks", f"{name}_tb.sp")
    text = open(deck).read()
    run = os.path.join(ROOT, "build/blocks", name, tag)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "header.spice"), "w") as f:
        f.write(kit.header(corner, **over))
    m = re.search(r"(?m)^\*[ \t]*kit:[ \t]*(.*)$", text)
    names = m.group(1).split() if m else []
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write(kit.leaf_netlist(ROOT, names))
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(kit.spiceinit())
    with open(os.path.join(run, "deck.sp"), "w") as f:
        f.write(text.replace("$ROOT", ROOT))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    log = p.stdout + p.stderr
    open(os.path.join(run, "run.log"), "w").write(log)
    # "gmin stepping failed" is a warning: ngspice goes on to source stepping, and if that
    # fails too it says so in a line that this test still catches
    bad = [l for l in log.splitlines() if re.search(r"(?i)\berror\b|failed|aborted|singular", l)
           and not re.match(r"(?i)^\s*warning: (dynamic |true )?gmin stepping failed\s*$", l)]
    for line in log.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())
    if p.returncode != 0 or bad:
        print("\n".join(bad[:20]), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
