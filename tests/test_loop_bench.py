"""The loop bench's measurement (benches/loop.py) on known waveforms, and the loop closed
on the behavioural blocks."""
import os
import re
import subprocess
import sys

import numpy as np

import loop
from conftest import ROOT


def test_crossings_interpolate():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (t - 0.123e-9))
    up = loop.crossings(t, v, 0.35)
    down = loop.crossings(t, v, 0.35, rising=False)
    assert len(up) == 10 and len(down) == 10
    assert np.allclose(up - np.floor(up * 1e9) * 1e-9, 0.123e-9, atol=1e-14)


def test_clock_pwl_times_are_exact():
    text = loop.clock_pwl("ref", "ref_in", 0.7, 0.2e-9, 1e-9, 200)
    pts = text.split("pwl(")[1].split(")")[0].split()
    times = np.array([float(x) for x in pts[0::2]])
    rises = times[2::4]
    assert np.allclose(np.diff(rises), 1e-9, rtol=0, atol=1e-16)


def test_behavioural_loop_locks(tmp_path):
    """The loop on behavioural blocks, from the fast rail in band 10, settles to a few ps."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    p = subprocess.run([sys.executable, "benches/loop.py", "--corner", "tt", "--behavioural",
                        "all", "--band", "10", "--cycles", "90"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr[-2000:]
    figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M))
    errs = [float(x) for x in re.findall(r"^# cycle\s+\d+: error\s+([-0-9.]+) ps", p.stdout, re.M)]
    assert float(figs["start_err_ps"]) > 100
    assert abs(errs[-1]) < 5
    assert 4.0 * 0.99 < float(figs["fout_ghz"]) < 4.0 * 1.01
