#!/usr/bin/env python3
"""Block figures for the logic bench"""
# Writes tests/cases/logic_blocks_tt.json: the model's Blocks at tt, from one run of
# benches/model.py's `measure` (band curves, presets, loop gain and PFD on the schematic).
# The logic bench runs no transistor simulation and reads the file instead.
import importlib.util
import json
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from lib import kit  # noqa: E402
from lib.blockfig import say  # noqa: E402
from lib.cpu import cpu_seconds  # noqa: E402

CORNER = "tt"
OUT = os.path.join(ROOT, "tests/cases/logic_blocks_tt.json")

# benches/model.py by path, because the name model is the package at the root
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches/model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


def blocks_to_dict(blocks):
    """The fields of edges.Blocks as plain numbers."""
    c = blocks.curves
    return {
        "vctrl_v": [float(v) for v in c.v],
        "delay_s": [[float(x) for x in row] for row in c.d],
        "icp_up_a": blocks.icp_up, "icp_dn_a": blocks.icp_dn,
        "v_icp_v": blocks.v_icp, "band_icp": blocks.band_icp,
        "cloop_f": blocks.cloop,
        "presets_v": {k: float(v) for k, v in blocks.presets.items()},
        "preset_tau_s": blocks.preset_tau, "overlap_s": blocks.overlap,
        "slip_s": blocks.slip, "charge_offset_c": blocks.charge_offset,
        "pfd_sense": blocks.pfd_sense, "lock_window_s": blocks.lock_window,
    }


def source_commit():
    """The commit the block decks come from, marked when spice/ or benches/ differ from it."""
    def git(*args):
        p = subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"git {' '.join(args)}: {p.stderr.strip()}")
        return p.stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    # porcelain lines: two status letters, a space, the path
    dirty = sorted(line[3:] for line in git("status", "--porcelain", "--", "spice", "benches/lib",
                                            "benches/model.py").splitlines() if line.strip())
    return head + (" with uncommitted changes in " + ", ".join(dirty) if dirty else "")


def main():
    folder = os.path.join(ROOT, "build/h-logic/blocks", CORNER)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(kit.spiceinit())
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write(kit.header(CORNER))
    netlist = os.path.join(folder, "netlist.spice")
    with open(netlist, "w") as f:
        f.write(kit.leaf_netlist(ROOT, model_bench.KIT_CELLS))
    run = model_bench.Runner(folder, header, netlist)
    say(f"corner {CORNER}: block simulations of benches/model.py measure")
    blocks, fig = model_bench.measure(run, kit.CORNERS[CORNER]["vdd"])
    data = {
        "generated": "by benches/logic_blocks.py from benches/model.py measure at tt "
                     "(schematic block simulations); do not edit",
        "corner": CORNER,
        "date_utc": time.strftime("%Y-%m-%d", time.gmtime()),
        "commit": source_commit(),
        "blocks": blocks_to_dict(blocks),
    }
    with open(OUT, "w") as f:
        json.dump(data, f, indent=1)
        f.write("\n")
    say(f"wrote {os.path.relpath(OUT, ROOT)}, band {blocks.band_icp} at 1 GHz")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
