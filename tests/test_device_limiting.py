"""The limited BSIM-CMG build (devices/) is the kit's device"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "devices"))
import compare  # noqa: E402


def test_worst_relative_known_answer():
    a = [1e-3, 2e-6, -5e-9]
    b = [1e-3, 2.002e-6, -5e-9]
    w, i = compare.worst_relative(a, b, 1e-15)
    assert i == 1 and w == pytest.approx(0.002 / 2.002, rel=1e-9)


def test_worst_relative_both_orders_and_sign():
    a, b = [1.0, -2.0, 3.0], [1.0, 2.0, 3.3]
    # a swapped sign is a deviation of 2, whichever table comes first
    assert compare.worst_relative(a, b, 1e-15) == compare.worst_relative(b, a, 1e-15)
    assert compare.worst_relative(a, b, 1e-15) == (pytest.approx(2.0), 1)


def test_worst_relative_floor():
    # both under the floor: measured against the floor, not against each other
    w, _ = compare.worst_relative([1e-18], [3e-18], 1e-15)
    assert w == pytest.approx(2e-3)


def test_worst_relative_refuses_bad_tables():
    with pytest.raises(compare.CompareError):
        compare.worst_relative([1.0, 2.0], [1.0], 1e-15)
    with pytest.raises(compare.CompareError):
        compare.worst_relative([], [], 1e-15)
    with pytest.raises(compare.CompareError):
        compare.worst_relative([1.0, np.nan], [1.0, 1.0], 1e-15)


def test_worst_on_grid_known_offset():
    t = np.linspace(0, 1e-9, 101)
    tb = np.linspace(0, 1e-9, 57)
    w, _ = compare.worst_on_grid(t, 0.7 * t / 1e-9, tb, 0.7 * tb / 1e-9 + 1e-3, 0, 1e-9)
    assert w == pytest.approx(1e-3, rel=1e-6)
    bump = np.where(t > 0.5e-9, 0.7, 0.0)
    w1, t1 = compare.worst_on_grid(t, bump, t, np.zeros_like(t), 0, 1e-9)
    w2, t2 = compare.worst_on_grid(t, np.zeros_like(t), t, bump, 0, 1e-9)
    assert w1 == w2 == pytest.approx(0.7) and t1 > 0.5e-9 and t1 == t2


def test_worst_on_grid_refuses_short_waveform():
    t = np.linspace(0, 0.5e-9, 11)
    with pytest.raises(compare.CompareError):
        compare.worst_on_grid(t, t, t, t, 0, 1e-9)


def test_read_table(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" 1 2 3\n 4 5 6\n")
    assert compare.read_table(str(p), 3).tolist() == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(compare.CompareError):
        compare.read_table(str(p), 4)
    p.write_text(" 1 2 3\n 4 nan? 6\n")
    with pytest.raises(compare.CompareError):
        compare.read_table(str(p), 3)
    with pytest.raises(compare.CompareError):
        compare.read_table(str(tmp_path / "missing.dat"), 3)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(compare.CompareError):
        compare.read_table(str(tmp_path / "empty.dat"), 3)


def test_points():
    assert compare.points((-0.3, 1.0, 0.05)) == 27
    assert compare.points((0.2, -1.0, -0.05)) == 25


def test_log_errors():
    log = ("Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 4.3e-09\n"
           "run simulation(s) aborted\nNo. of Data Rows : 506\n")
    assert len(compare.log_errors(log)) == 2
    assert compare.log_errors("Circuit: x\nNo. of Data Rows : 506\n") == []


def test_patch_limits_gate_and_junction_voltages():
    text = open(os.path.join(ROOT, "devices/bsimcmg-limit.patch")).read()
    for probe in ("V(gi, si), \"fetlim\"", "V(gi, di), \"fetlim\"", "V(e, si), \"pnjlim\"",
                  "V(e, di), \"pnjlim\"", "V(si, gi), \"fetlim\"", "V(di, e), \"pnjlim\""):
        assert probe in text
    # the kit's unlimited accesses are removed, not left beside the limited ones
    for old in ("-    vgs_noswap = devsign * V(gi, si);", "-    ves_jct = devsign * V(e, si);"):
        assert old in text


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_limited_model_is_the_kit_device(tmp_path):
    """DC I-V of six device types at three corners, and a transient: built from the kit's
    source with the patch, against the kit's compiled model."""
    osdi = tmp_path / "bsimcmg.osdi"
    p = subprocess.run(["sh", os.path.join(ROOT, "devices/build.sh"), str(osdi)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and osdi.stat().st_size > 0, p.stderr[-2000:]
    kit = os.path.join(os.environ["PDK_ROOT"], "asap7/models/osdi/bsimcmg.osdi")
    found = compare.compare(kit, str(osdi), str(tmp_path / "runs"), say=lambda s: None)
    assert len(found) == 3 * 2 * 3 * 3 + 2
    bad = [f for f in found if f[1] > f[2]]
    assert not bad, bad
