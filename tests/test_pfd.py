"""Figure arithmetic of the pfd bench"""
import numpy as np
import pytest

import pfd
from offset import BenchError
from test_offset import ramp_pulses


def test_time_high_of_a_pulse_inside_the_window():
    t = np.linspace(0, 2e-9, 20001)
    v = ramp_pulses(t, [0.5e-9], 40e-12)
    assert pfd.time_high(t, v, 0.35, 0.4e-9, 1.4e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_time_high_counts_two_pulses():
    t = np.linspace(0, 2e-9, 20001)
    v = ramp_pulses(t, [0.5e-9, 0.9e-9], 40e-12)
    assert pfd.time_high(t, v, 0.35, 0.4e-9, 1.4e-9) == pytest.approx(80e-12, abs=0.4e-12)


def test_a_pulse_high_at_the_window_start_counts_whole():
    """up stuck high from before the first t0 edge must not read as a short pulse."""
    t = np.linspace(0, 2e-9, 20001)
    v = ramp_pulses(t, [0.2e-9], 800e-12)
    assert pfd.high_at(t, v, 0.35, 0.35e-9)
    assert pfd.time_high(t, v, 0.35, 0.35e-9, 1.35e-9) == pytest.approx(800e-12, abs=0.2e-12)


def test_a_signal_high_from_the_start_counts_from_the_start():
    t = np.linspace(0, 2e-9, 2001)
    v = np.full_like(t, 0.7)
    assert pfd.time_high(t, v, 0.35, 0.35e-9, 1.35e-9) == pytest.approx(1.35e-9)


def test_time_high_window_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        pfd.time_high(t, np.zeros_like(t), 0.35, 0.5e-9, 1.5e-9)


def test_windows_start_before_each_t0_edge():
    w = pfd.windows(3)
    assert len(w) == 3
    for i, (a, b) in enumerate(w):
        edge = pfd.T0 + i * pfd.T
        assert a < edge < b and b - a == pytest.approx(pfd.T)
