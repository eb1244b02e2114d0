"""Loop-gain fit and settling test with known answers"""
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import dll  # noqa: E402

PS = 1e-12
NAN = float("nan")
N = np.arange(12)


# fit_beta

def test_fit_known_answers():
    assert dll.fit_beta(-16 * PS * 0.5 ** N) == pytest.approx(0.5, rel=1e-12)  # ratio 1/2: 1 - 1/2
    assert dll.fit_beta(-16 * PS * 0.89 ** N) == pytest.approx(0.11, rel=1e-12)  # 1 - 0.89
    # only the samples above 5 % of the first: 8, 4, 2, 1 (0.3 / 8 is under)
    assert dll.fit_beta([8, 4, 2, 1, 0.3, 5, 5]) == pytest.approx(0.5, rel=1e-12)


def test_fit_factor_of_two():
    assert dll.fit_beta(-16 * PS * 0.75 ** N) == pytest.approx(0.25, rel=1e-12)  # half the beta
    assert dll.fit_beta(-32 * PS * 0.5 ** N) == pytest.approx(0.5, rel=1e-12)   # twice the step
    # the floor halved to 2.5 % keeps the last sample: slope -13 ln 2 / 28 over n = 0..6
    jump = [1, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.5]
    assert dll.fit_beta(jump) == pytest.approx(0.5, rel=1e-12)                  # stops at 0.03125
    assert dll.fit_beta(jump, floor=0.1) == pytest.approx(0.5, rel=1e-12)       # stops at 0.0625
    assert dll.fit_beta(jump, floor=0.025) == pytest.approx(1 - 2 ** (-13 / 28), rel=1e-12)


def test_fit_sign_and_order():
    assert dll.fit_beta(16 * PS * 0.5 ** N) == pytest.approx(0.5, rel=1e-12)   # e / e0: no sign
    with pytest.raises(ValueError):
        dll.fit_beta([16 * PS, 8 * PS, -4 * PS, 2 * PS])                       # crosses zero
    # a settling response forward, a growing one backward: ratio 2, 1 - 2
    settle = 16 * PS * 0.5 ** np.arange(5)
    assert dll.fit_beta(settle) == pytest.approx(0.5, rel=1e-12)
    assert dll.fit_beta(settle[::-1]) == pytest.approx(-1.0, rel=1e-12)


def test_fit_rejects_a_late_sign_change():
    with pytest.raises(ValueError):
        dll.fit_beta(np.array([16, 8, 4, -2, 1, -0.5]) * PS)      # |-2| / 16 above the 5 % floor


@pytest.mark.parametrize("err, floor", [
    pytest.param(None, 0.05, id="none"),
    pytest.param([], 0.05, id="empty"),
    pytest.param([PS, 0.5 * PS], 0.05, id="two-samples"),
    pytest.param(np.ones((4, 2)) * PS, 0.05, id="two-columns"),
    pytest.param([PS, math.inf, 0.5 * PS, 0.25 * PS], 0.05, id="inf-sample"),
    pytest.param([PS, NAN, 0.5 * PS, 0.25 * PS], 0.05, id="nan-sample"),
    pytest.param(16 * PS * 0.5 ** N, NAN, id="nan-floor"),
    pytest.param(16 * PS * 0.5 ** N, -0.1, id="negative-floor"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_fit_garbled_input_fails(err, floor):
    with pytest.raises(ValueError):
        dll.fit_beta(err, floor)


# settled

def test_settled_known_answers():
    assert dll.settled([0] * 5 + [0.4 * PS] * 5)                    # means 0 and 0.4 ps
    assert not dll.settled([0] * 5 + [0.6 * PS] * 5)                # 0.6 ps past 0.5 ps
    assert dll.settled([0] * 9 + [2 * PS])                          # one 2 ps in five: 0.4 ps
    assert not dll.settled([0] * 9 + [3 * PS])                      # one 3 ps in five: 0.6 ps


def test_settled_factor_of_two():
    assert not dll.settled([0] * 10, window=10)                     # needs 2 windows, 20
    assert dll.settled([0] * 20, window=10)
    assert dll.settled([0] * 5 + [0.6 * PS] * 5, tol=1 * PS)        # 0.6 ps within 1 ps
    # a 3 ps sample fifth from the end is 0.6 ps in the last window, 0.3 ps in one of ten
    tail = [0] * 15 + [3 * PS] + [0] * 4
    assert not dll.settled(tail)
    assert dll.settled(tail, window=10)


def test_settled_sign_and_order():
    assert dll.settled([0.4 * PS] * 5 + [0] * 5)                    # a step down, either way
    assert not dll.settled([0.6 * PS] * 5 + [0] * 5)
    assert not dll.settled([0] * 5 + [-0.6 * PS] * 5)
    # the edge of the windows: the 6th from the end is in the earlier window, the 11th in none
    assert not dll.settled([0] * 4 + [3 * PS] + [0] * 5)            # earlier mean 0.6 ps
    assert dll.settled([3 * PS] + [0] * 10)


@pytest.mark.parametrize("err", [
    pytest.param([], id="empty"),
    pytest.param([0.0] * 9, id="short"),
    pytest.param([0.0] * 9 + [NAN], id="nan-sample"),
    pytest.param([math.inf] * 10, id="inf-samples"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_settled_never_passes_a_garbled_response(err):
    assert not dll.settled(err)


@pytest.mark.parametrize("err", [
    pytest.param(None, id="none"),
    pytest.param(np.zeros((10, 2)), id="two-columns"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_settled_garbled_input_fails(err):
    with pytest.raises((ValueError, TypeError)):
        dll.settled(err)
