#!/usr/bin/env python3
"""Bench logic: the control RTL closed around the model, and the reset test"""
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, ROOT)
from lib.cpu import cpu_seconds  # noqa: E402
import closed_loop as cl  # noqa: E402

RTL = ["fl_decode.sv", "band_search.sv", "lock_detect.sv", "lms.sv", "sequencer.sv", "regs.sv",
       "tomtapline_ctrl.sv"]
BLOCKS = os.path.join(ROOT, "tests/cases/logic_blocks_tt.json")
TOP = "tomtapline_ctrl"
PENDING = os.path.join(ROOT, "signoff/pending")
# cases that fail for a known reason, each excused only while its key stands in the
# pending list
LISTED = {"past_reach": "logic-lock-at-rail", "slow_rail_lock": "logic-lock-at-rail"}
# every output of the logic leaves it from a flop
# inputs from the analog blocks, asynchronous to clk_div4
ASYNC_INPUTS = ("early", "slip", "fl_q", "bbpd_q")
FLOP_CELLS = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$aldff",
              "$aldffe", "$dffsr", "$dffsre"}


def say(msg):
    print(f"# {msg}", flush=True)


def need_tools():
    missing = [t for t in ("verilator", "iverilog", "vvp", "make", "yosys")
               if shutil.which(t) is None]
    if missing:
        sys.exit(f"logic: {', '.join(missing)} not found")


def reset_unknown(log):
    """The reset test's count of X or Z output bits; a missing line fails."""
    m = re.findall(r"(?m)^unknown = (\d+)\s*$", log)
    if len(m) != 1:
        raise cl.BenchError("the reset test printed no single 'unknown = N' line")
    return int(m[0])


def pending_keys(text):
    """The keys of the pending list: the first word of each line that is not a comment."""
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(outcomes, listed, keys):
    """(failures, lines): a failed case counts unless it is listed and its key stands in
    the pending list; a listed case that passes says its key can go."""
    failures, lines = 0, []
    for o in outcomes:
        key = listed.get(o.name)
        if o.passed:
            if key:
                lines.append(f"listed case {o.name} passes: pending {key} can go")
            continue
        if key and key in keys:
            lines.append(f"listed miss: {o.name} (pending {key})")
        else:
            failures += 1
            lines.append(f"miss: {o.name}" + (f" (listed, but pending {key} is gone)" if key else ""))
    return failures, lines


def unflopped_outputs(netlist, top):
    """Output bits of `top` in a Yosys JSON netlist that no flop drives directly."""
    try:
        mod = netlist["modules"][top]
        q = set()
        for cell in mod["cells"].values():
            if cell["type"] in FLOP_CELLS:
                q.update(b for b in cell["connections"]["Q"] if isinstance(b, int))
        bad = []
        for name, port in mod["ports"].items():
            if port["direction"] != "output":
                continue
            for i, bit in enumerate(port["bits"]):
                if bit not in q:
                    bad.append(f"{name}[{i}]")
    except (KeyError, TypeError, AttributeError) as e:
        raise cl.BenchError(f"unreadable Yosys netlist: {e!r}") from e
    if not mod["ports"]:
        raise cl.BenchError("the Yosys netlist has no ports")
    return bad


def unsynchronised_resets(netlist, top, port="rst_n", stages=2):
    """Flop bits of `top` whose asynchronous reset is not the release synchroniser's
    output: rst_n may reset only the synchroniser's own `stages` flops, and every other
    flop with an asynchronous reset must take it from a flop."""
    try:
        mod = netlist["modules"][top]
        rst = mod["ports"][port]["bits"]
        cells = [c for c in mod["cells"].values() if c["type"] in FLOP_CELLS]
        q = {b for c in cells for b in c["connections"]["Q"] if isinstance(b, int)}
        direct, loose = 0, 0
        for c in cells:
            arst = c["connections"].get("ARST")
            if arst is None:
                continue
            width = len(c["connections"]["Q"])
            if arst == rst:
                direct += width
            elif not all(b in q for b in arst):
                loose += width
    except (KeyError, TypeError, AttributeError) as e:
        raise cl.BenchError(f"unreadable Yosys netlist: {e!r}") from e
    bad = []
    if direct > stages:
        bad.append(f"{direct} flop bits reset straight from {port}")
    if loose:
        bad.append(f"{loose} flop bits reset from a net no flop drives")
    return bad


def unsynchronised_inputs(netlist, top, ports=ASYNC_INPUTS, stages=2):
    """Asynchronous inputs of `top` that reach anything but a flop's D before `stages`
    flops: each input bit may feed only the first synchroniser flop, and that flop's Q
    only the second."""
    try:
        mod = netlist["modules"][top]
        cells = list(mod["cells"].values())
        bad = []
        for port in ports:
            here = {b for b in mod["ports"][port]["bits"] if isinstance(b, int)}
            if not here:
                raise cl.BenchError(f"input {port} has no bits")
            for stage in range(stages):
                after = set()
                for c in cells:
                    for pin, conn in c["connections"].items():
                        if c["port_directions"][pin] != "input":
                            continue
                        for i, b in enumerate(conn):
                            if b not in here:
                                continue
                            if c["type"] in FLOP_CELLS and pin == "D":
                                after.add(c["connections"]["Q"][i])
                            else:
                                msg = f"{port} reaches a {c['type']} ({pin}) after {stage} flops"
                                if msg not in bad:
                                    bad.append(msg)
                here = after
    except (KeyError, TypeError, AttributeError, IndexError) as e:
        raise cl.BenchError(f"unreadable Yosys netlist: {e!r}") from e
    return bad


def structure(folder, sources):
    """The structural cases, on the RTL as Yosys elaborates it: every output bit is a
    flop's Q, never a mux or gate that could glitch when the codes freeze; every flop
    leaves reset on the synchroniser's release, not straight on rst_n; every input from
    the analog blocks passes two flops before any logic."""
    names = ("outputs_from_flops", "reset_synchronised", "inputs_synchronised")
    out = os.path.join(folder, "ctrl.json")
    script = (f"read_slang {' '.join(sources)} --top {TOP}; hierarchy -top {TOP}; proc; "
              f"flatten; opt; write_json {out}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if p.returncode != 0:
        why = "Yosys failed: " + (p.stderr or p.stdout)[-300:]
        return [cl.Outcome(n, False, why) for n in names]
    try:
        with open(out) as f:
            netlist = json.load(f)
        bad = unflopped_outputs(netlist, TOP)
        resets = unsynchronised_resets(netlist, TOP)
        inputs = unsynchronised_inputs(netlist, TOP)
    except (OSError, ValueError, cl.BenchError) as e:
        return [cl.Outcome(n, False, f"no netlist to check: {e}") for n in names]
    return [
        cl.Outcome(names[0], not bad, f"{len(bad)} output bits not from a flop: "
                   + ", ".join(bad[:12]) + (" ..." if len(bad) > 12 else "") if bad
                   else "every output bit is a flop's Q (Yosys)"),
        cl.Outcome(names[1], not resets, "; ".join(resets) if resets
                   else "rst_n resets only the two synchroniser flops (Yosys)"),
        cl.Outcome(names[2], not inputs, "; ".join(inputs) if inputs
                   else f"{', '.join(ASYNC_INPUTS)} each pass two flops first (Yosys)"),
    ]


def reset_test(folder, sources):
    vvp = os.path.join(folder, "reset.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "tb/reset_tb.sv")]
                       + sources, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit("logic: iverilog failed:\n" + p.stdout + p.stderr)
    p = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    for line in p.stdout.splitlines():
        if line.startswith("# "):
            print(line, flush=True)
    if p.returncode != 0:
        sys.exit("logic: the reset test did not finish:\n" + p.stdout + p.stderr)
    return reset_unknown(p.stdout)


def main():
    need_tools()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/h-logic")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    # LOGIC_RTL: another copy of rtl/ (the slips of `make slips`)
    rtl = os.path.abspath(os.environ.get("LOGIC_RTL") or os.path.join(ROOT, "rtl"))
    sources = [os.path.join(rtl, f) for f in RTL]
    for s in sources:
        if not os.path.exists(s):
            sys.exit(f"logic: {s} is missing")
    try:
        cl.load_blocks(BLOCKS)
        with open(BLOCKS) as f:
            made = json.load(f)
    except (OSError, ValueError, cl.BenchError) as e:
        sys.exit(f"logic: {e}")
    # the block figures are stored, not measured here: the bench has no corners and one
    # CPU-minute, and measuring them (benches/model.py measure) costs more than that
    say(f"block figures stored in {os.path.relpath(BLOCKS, ROOT)} ({made.get('corner')}, "
        f"{made.get('date_utc')}, {made.get('commit', 'no commit named')}): "
        f"{made.get('generated')}; each case checks the start it needs (the code, the "
        f"band's reach), so figures that have moved fail a case rather than pass it")

    say("reset test on Icarus")
    unknown = reset_test(folder, sources)
    say("outputs and resets, on Yosys")
    built = structure(folder, sources)
    for o in built:
        print(cl.outcome_line(o), flush=True)

    import cocotb_tools.runner as runner
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    sim = runner.get_runner("verilator")
    build = os.path.join(folder, "verilator")
    say("Verilator build")
    try:
        # unoptimised C++: the Python model, not the RTL, sets the run time, and the
        # build takes 10 CPU-s less
        sim.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                  build_args=["-CFLAGS", "-O0"], log_file=os.path.join(folder, "build.log"))
    except Exception as e:
        sys.exit(f"logic: the Verilator build failed ({e}); see {folder}/build.log")

    results = os.path.join(folder, "cases.json")
    if os.path.exists(results):
        os.remove(results)
    say("closed-loop cases on Verilator")
    env = {
        "LOGIC_BLOCKS": BLOCKS,
        "LOGIC_RESULTS": results,
        "PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "tb"), ROOT,
                                       os.environ.get("PYTHONPATH", "")]),
        "COCOTB_LOG_LEVEL": "WARNING",
        "COCOTB_RANDOM_SEED": "1",
    }
    for name in ("LOGIC_CASES", "LOGIC_TRACE"):
        if os.environ.get(name):
            env[name] = os.environ[name]
    try:
        sim.test(test_module="test_tomtapline", hdl_toplevel=TOP, build_dir=build,
                 test_dir=os.path.join(ROOT, "tb"), results_xml=os.path.join(folder, "results.xml"),
                 extra_env=env)
    except Exception as e:
        sys.exit(f"logic: the cocotb run failed: {e}")
    try:
        outcomes, extra = cl.read_outcomes(results)
        outcomes += built
        _, cases = cl.tally(outcomes)
        with open(PENDING) as f:
            keys = pending_keys(f.read())
    except (OSError, cl.BenchError) as e:
        sys.exit(f"logic: {e}")
    failures, lines = judge(outcomes, LISTED, keys)
    for line in lines:
        say(line)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"trim_flag_raised = {int(extra.get('trim_flag_raised', 0))}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
