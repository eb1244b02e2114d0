"""Jitter arithmetic of model/noise.py on cases with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import noise  # noqa: E402

Q = 1.602176634e-19
F_REF = 1e9


def test_ramp_shot_noise_matches_monte_carlo():
    """A capacitor charged by I to a threshold, with shot noise 2qI: the crossing's
    variance is q t_c / I. The formula, and a fixed-seed simulation of the same ramp."""
    cur, cap, thr = 10e-6, 10e-15, 0.35
    t_c = cap * thr / cur
    b = 2 * Q * cur
    tau = np.linspace(0, t_c, 101)
    var = noise.white_variance(tau, np.full_like(tau, 1 / cur), np.full_like(tau, b))
    assert var == pytest.approx(Q * t_c / cur, rel=1e-9, abs=0)

    rng = np.random.default_rng(7)
    dt, trials = 1e-12, 3000
    steps = int(1.5 * t_c / dt)
    i_noise = rng.normal(0, math.sqrt(b / 2 / dt), (trials, steps))
    v = np.cumsum(cur + i_noise, axis=1) * dt / cap
    k = np.argmax(v >= thr, axis=1)
    t = (k + (thr - v[np.arange(trials), k - 1])
         / (v[np.arange(trials), k] - v[np.arange(trials), k - 1])) * dt
    assert np.std(t) ** 2 == pytest.approx(var, rel=0.08, abs=0)
    assert np.std(t) ** 2 != pytest.approx(2 * var, rel=0.3, abs=0)
    assert np.std(t) ** 2 != pytest.approx(var / 2, rel=0.3, abs=0)


def test_flicker_coefficient_of_a_flat_window():
    tau = np.linspace(0, 100e-12, 51)
    c = noise.flicker_coefficient(tau, np.full_like(tau, 3e4), np.full_like(tau, 4e-18))
    assert c == pytest.approx((3e4 * 100e-12 * 2e-9) ** 2, rel=1e-9, abs=0)


def test_fit_recovers_flicker_and_white():
    f = np.geomspace(1e3, 3e9, 30)
    a, b = noise.fit_flicker_white(f, 5e-18 / f + 2e-24)
    assert a == pytest.approx(5e-18, rel=1e-6, abs=0)
    assert b == pytest.approx(2e-24, rel=1e-6, abs=0)
    a, b = noise.fit_flicker_white(f, np.full_like(f, 3e-24))
    assert a < 1e-30 and b == pytest.approx(3e-24, rel=1e-6, abs=0)


@pytest.mark.parametrize("f, s", [
    ([1e3, 1e4, 1e5], [1e-20, float("nan"), 1e-22]),
    ([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22]),
    ([1e3, 1e4, 1e5], [1e-20, 1e-21]),
    ([1e3], [1e-20]),
])
def test_garbled_spectra_fail(f, s):
    with pytest.raises(ValueError):
        noise.fit_flicker_white(f, s)


def test_garbled_sensitivity_fails():
    with pytest.raises(ValueError):
        noise.white_variance([0, 1e-12, 2e-12], [1, np.inf, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        noise.flicker_coefficient([0, 1e-12], [1, 1], [1, -1])


def test_band_variance_white_and_flicker():
    f = np.geomspace(1e6, 5e8, 4000)
    white = noise.band_variance(f, np.full_like(f, 2e-33))
    assert white == pytest.approx(2e-33 * (5e8 - 1e6), rel=1e-6, abs=0)
    assert noise.band_variance(f, 3e-29 / f) == pytest.approx(3e-29 * math.log(500), rel=1e-4,
                                                              abs=0)


def test_loop_lowpass_unity_at_dc_and_3db_at_bandwidth():
    beta = 0.11
    f_bw = -math.log(1 - beta) * F_REF / (2 * math.pi)
    assert abs(noise.loop_lowpass(1.0, F_REF, beta)) == pytest.approx(1, rel=1e-6)
    assert abs(noise.loop_lowpass(f_bw, F_REF, beta)) == pytest.approx(2 ** -0.5, rel=0.05)
    assert abs(noise.loop_lowpass(F_REF / 2, F_REF, beta)) < 0.07


def test_line_gain_accumulates_and_the_loop_holds_the_line_end():
    # at DC the loop holds t8, so tap k keeps k (8 - k) / 8 of a stage's variance
    for k in range(9):
        assert noise.line_gain2(1.0, F_REF, 0.11, k, 0.0) == pytest.approx(k * (8 - k) / 8,
                                                                           abs=1e-6)
    # at half the reference rate L = -beta / (2 - beta): the late correction adds a little
    g = 7 / 8 * 0.11 / (2 - 0.11)
    assert noise.line_gain2(F_REF / 2, F_REF, 0.11, 7, 0.0) == pytest.approx(
        7 * (1 + g) ** 2 + g * g, rel=1e-9)
    # the loop's correction also moves the PIs, r stages' worth
    assert noise.line_gain2(1.0, F_REF, 0.11, 8, 2.0) == pytest.approx(8 * (2 / 8) ** 2, rel=1e-6)


def test_bias_gain_high_passed_and_averaged():
    lo = abs(noise.bias_gain(1e3, F_REF, 0.11, 7, 1.5, 250e-12))
    mid = abs(noise.bias_gain(2e8, F_REF, 0.11, 7, 1.5, 250e-12))
    high = abs(noise.bias_gain(40e9, F_REF, 0.11, 7, 1.5, 250e-12))
    assert lo < 0.01 * 8.5
    assert mid == pytest.approx(8.5, rel=0.15)
    assert high < 0.05 * 8.5


def _sources(**over):
    src = {k: (0.0, 0.0) for k in ("stage", "refbuf", "pi", "comb_even", "comb_odd", "cp")}
    src.update(over)
    return src


QUIET = (np.array([1e3, 1e11]), np.array([1e-60, 1e-60]))


def test_taps_add_up_stage_noise():
    """White stage noise of 1 ps a stage: tap k carries k ps^2, and the loop's correction,
    a cycle late and so independent of this cycle's noise, adds (k/8)^2 8 beta/(2 - beta)."""
    beta = 0.11
    taps = noise.tap_variances(_sources(stage=(1e-24, 0.0)), QUIET, F_REF, beta, 0.0,
                               250e-12, 1e6)
    for k in range(8):
        want = 1e-24 * (k + k * k / 8 * beta / (2 - beta))
        assert taps["line"][k] == pytest.approx(want, rel=0.01, abs=1e-30)
    assert taps["line"][7] == pytest.approx(7.4e-24, rel=0.01, abs=0)


def test_worse_polarity_is_picked_either_way():
    base = dict(stage=(1e-24, 0.0), pi=(1e-24, 0.0))
    a = noise.clock_jitter(noise.tap_variances(_sources(**base), QUIET, F_REF, 0.11, 0.0,
                                               250e-12, 1e6))
    assert a[2] == "falling"       # odd taps sit one stage further down the line
    b = noise.clock_jitter(noise.tap_variances(_sources(comb_even=(9e-24, 0.0), **base), QUIET,
                                               F_REF, 0.11, 0.0, 250e-12, 1e6))
    assert b[2] == "rising"
    assert b[0] > a[0]
    total, share, _ = b
    assert total ** 2 == pytest.approx(sum(s * s for s in share.values()), rel=1e-12, abs=0)


def test_clock_psd_holds_the_edges_variance():
    """Per-edge white noise of 1 ps on each of the four edges: the output's density
    over 0 to 2 f_ref holds 1 ps^2 (the 2/16 normalisation, a factor of 2 either way
    fails)."""
    nu = np.linspace(1e3, 2 * F_REF, 20001)
    unit = [[(lambda x, i=i, m=m: np.full(np.shape(x), float(i == m))) for m in range(4)]
            for i in range(4)]
    s = noise.clock_psd(nu, F_REF, [(unit[i], 1e-24, 0.0) for i in range(4)])
    assert np.trapezoid(s, nu) == pytest.approx(1e-24, rel=1e-3, abs=0)
    # one source common to all four edges: the same variance, none of it at f_ref
    ones = [lambda x: np.ones(np.shape(x))] * 4
    s = noise.clock_psd(nu, F_REF, [(ones, 1e-24, 0.0)])
    assert np.trapezoid(s, nu) == pytest.approx(1e-24, rel=1e-3, abs=0)
    assert s[np.argmin(np.abs(nu - F_REF))] < 1e-6 * s[0]


def test_clock_psd_continuous_source_aliases_in_full():
    """Each edge samples a white density S0 band-limited to 8 f_ref: the output holds
    S0 times that band, folded into 0..2 f_ref."""
    s0, top = 1e-33, 8 * F_REF
    density = lambda f: np.where(np.asarray(f) < top, s0, 0.0)  # noqa: E731
    ones = [lambda f: np.ones(np.shape(f), dtype=complex)] * 4
    nu = np.linspace(1e3, 2 * F_REF, 4001)
    s = noise.clock_psd(nu, F_REF, continuous_terms=[(ones, density)], aliases=12)
    assert np.trapezoid(s, nu) == pytest.approx(s0 * top, rel=0.01, abs=0)
