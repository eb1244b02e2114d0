"""Shared waveform arithmetic"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from lib.waves import as_file, crossings, time_nonneg  # noqa: E402


def test_crossings_of_a_sine_by_direction():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    up = crossings(t, v, 0.35 + 0.15)            # sin = 0.5 at 1/12 and 5/12 of a period
    down = crossings(t, v, 0.35 + 0.15, rising=False)
    assert up == pytest.approx([1e-9 / 12, 1e-9 + 1e-9 / 12], abs=2e-13)
    assert down == pytest.approx([5e-9 / 12, 1e-9 + 5e-9 / 12], abs=2e-13)


def test_time_nonneg_of_a_triangle():
    # h rises from -1 to +1 over 2 s and falls back: above zero for 1 s on each side
    tt = np.array([0.0, 2.0, 4.0])
    assert time_nonneg(tt, np.array([-1.0, 1.0, -1.0])) == pytest.approx(2.0)
    assert time_nonneg(tt, np.array([1.0, -1.0, -3.0])) == pytest.approx(1.0)
    assert time_nonneg(tt, np.array([-3.0, -1.0, 1.0])) == pytest.approx(1.0)


def test_as_file_writes_text_and_keeps_a_path(tmp_path):
    p = as_file("* header\n", str(tmp_path), "h.spice")
    assert open(p).read() == "* header\n"
    assert as_file(p, str(tmp_path), "other.spice") == p
