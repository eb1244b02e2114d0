"""The sampled DLL: loop gain, bandwidth and step response with known answers"""
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import dll  # noqa: E402


def test_beta_from_block_figures():
    assert dll.loop_beta(2.75e-9, 20e-6, 500e-15) == pytest.approx(0.11, rel=1e-12)
    with pytest.raises(ValueError):
        dll.loop_beta(-2.75e-9, 20e-6, 500e-15)


def test_bandwidth_of_a_synthetic_response():
    # (1 - 0.11)^n at 1 GHz: -ln(0.89) / 2 pi GHz = 18.55 MHz
    err = -20e-12 * 0.89 ** np.arange(40)
    beta = dll.fit_beta(err)
    assert beta == pytest.approx(0.11, rel=1e-6)
    assert dll.bandwidth(beta, 1e9) == pytest.approx(18.5e6, rel=0.01)
    # half the beta is not within 1 %
    assert abs(dll.bandwidth(0.055, 1e9) - 18.5e6) > 0.4 * 18.5e6


def test_bandwidth_needs_a_settling_beta():
    for beta in (0.0, 1.0, 1.2, -0.1):
        with pytest.raises(ValueError):
            dll.bandwidth(beta, 1e9)
    assert dll.beta_for_bandwidth(dll.bandwidth(0.2, 1e9), 1e9) == pytest.approx(0.2)


def test_step_response_sign_and_decay():
    # a longer reference period leaves the line early: negative error at full size
    e = dll.step_response(0.11, 20e-12, 3)
    assert e == pytest.approx([-20e-12, -17.8e-12, -15.842e-12])
    assert dll.step_response(0.11, -20e-12, 1)[0] > 0


def test_fit_rejects_garbled_responses():
    with pytest.raises(ValueError):
        dll.fit_beta([1e-12, 0.5e-12])                       # too short
    with pytest.raises(ValueError):
        dll.fit_beta([1e-12, float("nan"), 0.3e-12, 0.1e-12])
    with pytest.raises(ValueError):
        dll.fit_beta(1e-12 * (-0.5) ** np.arange(10))        # rings: not first-order
    with pytest.raises(ValueError):
        dll.fit_beta([0.0, 1e-12, 1e-12])


def test_model_error_is_the_largest_gap_either_way():
    meas = dll.step_response(0.11, 20e-12, 30)
    assert dll.model_error_pct(meas, 0.11, 20e-12) == pytest.approx(0, abs=1e-9)
    # beta 0.2 against 0.11: largest gap at n = 4..5 of the step
    n = np.arange(30)
    gap = np.max(np.abs(0.89 ** n - 0.8 ** n)) * 100
    assert dll.model_error_pct(meas, 0.2, 20e-12) == pytest.approx(gap)
    other = dll.step_response(0.2, 20e-12, 30)
    assert dll.model_error_pct(other, 0.11, 20e-12) == pytest.approx(gap)
    with pytest.raises(ValueError):
        dll.model_error_pct([], 0.11, 20e-12)


def test_settling_test():
    e = -20e-12 * 0.89 ** np.arange(60)
    assert dll.settled(e)
    assert not dll.settled(e[:20])
    assert not dll.settled(e[:8])
