"""Phase noise and charge-pump gain with known answers"""
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import noise  # noqa: E402

F_REF = 1e9
F_ONE = 1e9 / (2 * math.pi)          # (2 pi f)^2 = 1e18
NAN = float("nan")


# phase_noise_dbc

def test_phase_noise_known_answers():
    assert noise.phase_noise_dbc(2e-32, F_ONE) == pytest.approx(-140.0, abs=1e-9)  # 1e18 2e-32 / 2
    assert noise.phase_noise_dbc(1e-34, 4e9) == pytest.approx(-135.0055, abs=1e-4)  # 64 pi^2 5e-17


def test_phase_noise_factor_of_two():
    base = noise.phase_noise_dbc(2e-32, F_ONE)
    assert noise.phase_noise_dbc(4e-32, F_ONE) - base == pytest.approx(3.0103, abs=1e-4)  # 10 lg 2
    twice = noise.phase_noise_dbc(2e-32, 2 * F_ONE)
    assert twice - base == pytest.approx(6.0206, abs=1e-4)          # 20 lg 2
    half = noise.phase_noise_dbc(1e-32, F_ONE)
    assert half == pytest.approx(-143.0103, abs=1e-4)               # 1e18 1e-32 / 2 = 5e-15


def test_phase_noise_order_and_sign():
    got = noise.phase_noise_dbc(np.array([2e-32, 2e-30]), F_ONE)
    assert got == pytest.approx([-140.0, -120.0], abs=1e-9)            # 1e-14, then 1e-12
    back = noise.phase_noise_dbc(np.array([2e-30, 2e-32]), F_ONE)
    assert back == pytest.approx([-120.0, -140.0], abs=1e-9)
    got = noise.phase_noise_dbc(2e-32, np.array([F_ONE, 2 * F_ONE]))
    assert got == pytest.approx([-140.0, -133.9794], abs=1e-4)         # 20 lg 2 up
    back = noise.phase_noise_dbc(2e-32, np.array([2 * F_ONE, F_ONE]))
    assert back == pytest.approx([-133.9794, -140.0], abs=1e-4)


@pytest.mark.parametrize("psd, f_out", [
    pytest.param(None, 4e9, id="no-density"),
    pytest.param(1e-34, None, id="no-frequency"),
    pytest.param(NAN, 4e9, id="nan-density"),
    pytest.param(-1e-34, 4e9, id="negative-density"),
    pytest.param([], 4e9, id="empty-density"),
    pytest.param(1e-34, -4e9, id="negative-frequency"),
    pytest.param(1e-34, NAN, id="nan-frequency"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_phase_noise_garbled_input_fails(psd, f_out):
    with pytest.raises((ValueError, TypeError)):
        noise.phase_noise_dbc(psd, f_out)


# cp_gain2

def test_cp_gain_known_answers():
    assert noise.cp_gain2(1.0, F_REF, 0.5, 3, 1) == pytest.approx(0.25, rel=1e-9)  # L = 1: (4/8)^2
    nyquist = noise.cp_gain2(F_REF / 2, F_REF, 0.5, 3, 1)
    assert nyquist == pytest.approx(1 / 36, rel=1e-12)             # L = -b / (2 - b) = -1/3
    quarter = noise.cp_gain2(F_REF / 4, F_REF, 0.5, 3, 1)
    assert quarter == pytest.approx(0.05, rel=1e-12)               # |L|^2 = b^2 / (1 + (1 - b)^2)


def test_cp_gain_factor_of_two():
    assert noise.cp_gain2(1.0, F_REF, 0.5, 7, 1) == pytest.approx(1.0, rel=1e-9)  # (8/8)^2: 4x
    quarter_beta = noise.cp_gain2(F_REF / 2, F_REF, 0.25, 3, 1)
    assert quarter_beta == pytest.approx(1 / 196, rel=1e-12)       # (1/2)^2 (0.25 / 1.75)^2
    double_ref = noise.cp_gain2(F_REF / 2, 2 * F_REF, 0.5, 3, 1)
    assert double_ref == pytest.approx(0.05, rel=1e-12)            # f = f_ref / 4 now


def test_cp_gain_sign_and_order():
    # taps and PI stages add: (k, r) either way round, never k - r
    assert noise.cp_gain2(1.0, F_REF, 0.5, 1, 3) == pytest.approx(0.25, rel=1e-9)  # (1 + 3)/8
    # beta and 1 - beta are not interchangeable at f_ref / 2
    half_rate = F_REF / 2
    assert noise.cp_gain2(half_rate, F_REF, 0.25, 7, 1) == pytest.approx(1 / 49)  # 0.25 / 1.75
    assert noise.cp_gain2(half_rate, F_REF, 0.75, 7, 1) == pytest.approx(9 / 25)  # 0.75 / 1.25
    # frequency and reference rate swapped: f = 4 f_ref aliases onto DC
    assert noise.cp_gain2(F_REF, F_REF / 4, 0.5, 3, 1) == pytest.approx(0.25, rel=1e-9)  # z = 1


@pytest.mark.parametrize("f, f_ref, beta", [
    pytest.param(1e6, F_REF, None, id="no-beta"),
    pytest.param(1e6, F_REF, NAN, id="nan-beta"),
    pytest.param(None, F_REF, 0.5, id="no-frequency"),
    pytest.param(1e6, -F_REF, 0.5, id="negative-period"),
    pytest.param(1e6, 0.0, 0.5, id="zero-rate"),
    pytest.param([], F_REF, 0.5, id="empty-frequency"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_cp_gain_garbled_input_fails(f, f_ref, beta):
    with pytest.raises((ValueError, TypeError)):
        noise.cp_gain2(f, f_ref, beta, 3, 1)
