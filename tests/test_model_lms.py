"""Per-edge calibration: half-periods, the sign-sign LMS and its comb response"""
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import lms  # noqa: E402

T = 1e-9
LSB = T / 4096


def test_half_periods_and_output_periods():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[3] = 2e-12                     # tap 3 late: S_2 long, S_3 short
    s = lms.half_periods(tap, codes, LSB, T)
    assert s.sum() == pytest.approx(T)
    assert s[2] - T / 8 == pytest.approx(2e-12)
    assert s[3] - T / 8 == pytest.approx(-2e-12)
    # period m = 1 holds S_2 + S_3: unchanged; the error sits in the duty cycle
    assert np.max(np.abs(lms.period_errors(tap, codes, LSB, T))) == pytest.approx(0, abs=1e-18)
    tap[3], tap[2] = 0, 2e-12          # tap 2 late: periods 0 and 1 move
    err = lms.period_errors(tap, codes, LSB, T)
    assert err[0] == pytest.approx(2e-12) and err[1] == pytest.approx(-2e-12)
    # a code step moves its tap by an LSB, the same way as a later tap
    codes[2] -= 8
    assert np.max(np.abs(lms.period_errors(tap, codes, LSB, T))) == pytest.approx(2e-12 - 8 * LSB)


def test_bridge_holds_the_line_end():
    tap = lms.bridge(np.full(8, 1e-12))
    assert tap == pytest.approx(np.zeros(8), abs=1e-20)
    tap = lms.bridge(np.zeros(8), lock_error=8e-12)
    assert tap == pytest.approx(np.arange(8) * 1e-12)
    with pytest.raises(ValueError):
        lms.bridge(np.zeros(7))


def test_comb_notches_at_reference_harmonics():
    for K in (-0.05, -0.2, -0.4):
        g = lms.comb(K, np.arange(1, 8) / 8)
        assert np.max(np.abs(g)) < 1e-9
        assert abs(lms.comb(K, 0.0)[0]) == pytest.approx(1.0)
        assert abs(lms.comb(K, 1 / 16)[0]) > 0.5
        assert np.max(np.abs(lms.comb_poles(K))) < 1
    assert np.max(np.abs(lms.comb_poles(-1.0))) > 1
    assert np.max(np.abs(lms.comb_poles(+0.05))) > 1


def test_comb_matches_the_per_edge_recursion():
    """A per-edge disturbance at nu cycles per edge, through the linear form of the update
    (d_k += mu (S_k - S_k-1), codes of two decisions before), comes out scaled by |G|."""
    mu, nu, n = 0.2, 0.1, 12000
    d = np.cos(2 * np.pi * nu * np.arange(-1, n + 1))
    codes = np.zeros(8)
    past = [codes.copy()] * 3
    x = np.zeros(n)
    for i in range(n):
        k = i % 8
        seen = past[0]
        xm, x0, xp = d[i] + seen[k - 1], d[i + 1] + seen[k], d[i + 2] + seen[(k + 1) % 8]
        codes[k] += mu * ((xp - x0) - (x0 - xm))
        x[i] = x0
        past = past[1:] + [codes.copy()]
    tail = np.arange(n // 2, n)
    amp = abs(2 * np.mean(x[tail] * np.exp(-2j * np.pi * nu * tail)))
    assert amp == pytest.approx(abs(lms.comb(-mu, nu)[0]), rel=0.01)


def test_r5_frozen_error_under_one_ps():
    """R5: ten seeds, decision noise 0.3 ps rms, two logic cycles of latency, eight random
    freeze instants each: the worst output period error after freezing."""
    worst, per_seed = lms.worst_frozen_error(range(10), 2.6e-12, LSB, T, 0.3e-12, latency=2)
    assert len(per_seed) == 10
    assert worst <= 1e-12
    assert worst == max(per_seed)


def test_calibration_moves_codes_the_right_way():
    tap = 20 * LSB * np.sin(2 * np.pi * np.arange(8) / 8)
    r = lms.calibrate(tap, LSB, T)
    # each code cancels its tap's error, about the common mid code
    moved = (r.codes - r.codes.mean()) * LSB
    assert moved == pytest.approx(-(tap - tap.mean()), abs=1.5 * LSB)
    assert r.frozen_error < 0.5e-12
    assert not r.trim_range


def test_trim_range_when_calibration_cannot_succeed():
    tap = 200 * LSB * np.sin(2 * np.pi * np.arange(8) / 8)
    r = lms.calibrate(tap, LSB, T)
    assert r.trim_range
    assert r.frozen_error > 1e-12


def test_latency_must_fit_a_rotation():
    with pytest.raises(ValueError):
        lms.calibrate(np.zeros(8), LSB, T, latency=8)


def test_calibration_time():
    assert lms.schedule_rotations() == 64 + 32 + 32 + 64 + 16
    assert lms.calibration_time(T, latency=2) == pytest.approx((208 * 8 + 2) * 4e-9)
