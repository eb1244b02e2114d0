#!/usr/bin/env python3
"""Bench logic: the control RTL closed around the model, and the reset test"""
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


def say(msg):
    print(f"# {msg}", flush=True)


def need_tools():
    missing = [t for t in ("verilator", "iverilog", "vvp", "make") if shutil.which(t) is None]
    if missing:
        sys.exit(f"logic: {', '.join(missing)} not found")


def reset_unknown(log):
    """The reset test's count of X or Z output bits; a missing line fails."""
    m = re.findall(r"(?m)^unknown = (\d+)\s*$", log)
    if len(m) != 1:
        raise cl.BenchError("the reset test printed no single 'unknown = N' line")
    return int(m[0])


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
    sources = [os.path.join(ROOT, "rtl", f) for f in RTL]
    for s in sources:
        if not os.path.exists(s):
            sys.exit(f"logic: {s} is missing")
    try:
        cl.load_blocks(BLOCKS)
    except (OSError, ValueError, cl.BenchError) as e:
        sys.exit(f"logic: {e}")

    say("reset test on Icarus")
    unknown = reset_test(folder, sources)

    import cocotb_tools.runner as runner
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    sim = runner.get_runner("verilator")
    build = os.path.join(folder, "verilator")
    say("Verilator build")
    try:
        sim.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                  log_file=os.path.join(folder, "build.log"))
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
        failures, cases = cl.tally(outcomes)
    except cl.BenchError as e:
        sys.exit(f"logic: {e}")
    for o in outcomes:
        if not o.passed:
            say(f"miss: {o.name}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"trim_flag_raised = {int(extra.get('trim_flag_raised', 0))}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
