"""Arithmetic of the line mismatch run that sizes the PI span"""
import numpy as np
import pytest

import line_mismatch as lm

STAGE = """.subckt dl_stage in out vbn vbp vdd vss
Nps1 sp1 vbp vdd vdd pmos_lvt nfin=8 l=42n asej=7344a adej=7344a psej=760n pdej=760n   $ starver
Nni1 mid in  sn1 vss nmos_rvt nfin=8 l=21n asej=7344a adej=7344a psej=760n pdej=760n
Cfm mid vss {0.5f*cap_scale}
.ends dl_stage
"""


def test_sigma_vt_pelgrom():
    # 1.2 mV um over sqrt(8 x 70.5 nm x 21 nm) = 11.03 mV
    assert lm.sigma_vt(8, 21e-9) == pytest.approx(11.03e-3, rel=1e-3)
    assert lm.sigma_vt(2, 84e-9) == pytest.approx(lm.sigma_vt(8, 21e-9))


def test_mismatch_copy_renames_and_draws_per_device():
    text = lm.with_mismatch(STAGE, "dl_stage_m1", np.random.default_rng(3))
    lines = text.splitlines()
    assert lines[0].split()[1] == "dl_stage_m1"
    assert lines[-1] == ".ends dl_stage_m1"
    draws = [float(l.split("delvtrand=")[1]) for l in lines if l.startswith("N")]
    assert len(draws) == 2 and draws[0] != draws[1]
    assert "delvtrand" not in lines[3]
    again = lm.with_mismatch(STAGE, "x", np.random.default_rng(3))
    assert [float(l.split("delvtrand=")[1]) for l in again.splitlines()
            if l.startswith("N")] == draws


def test_mismatch_copy_fails_without_a_size():
    with pytest.raises(AttributeError):
        lm.with_mismatch("Nbad a b c d nmos_rvt l=21n\n", "x", np.random.default_rng(0))


def test_bridge_removes_the_ramp():
    k = np.arange(9)
    taps = 0.2e-9 + k * 126e-12
    assert np.allclose(lm.bridge_errors(taps), 0.0, atol=1e-18)
    bump = taps.copy()
    bump[3] += 2e-12
    e = lm.bridge_errors(bump)
    assert e[3] == pytest.approx(2e-12)
    assert e[0] == 0 and e[8] == pytest.approx(0.0, abs=1e-18)


def test_bridge_of_a_long_last_stage():
    k = np.arange(9)
    taps = k * 125e-12
    taps[8] += 8e-12
    e = lm.bridge_errors(taps)
    assert e[4] == pytest.approx(-4e-12)
    assert e[7] == pytest.approx(-7e-12)


def test_stage_sigma_of_a_known_spread():
    # two lines whose stages alternate +-1 ps about their mean
    s = np.array([125, 126, 124, 126, 124, 126, 124, 126, 124]) * 1e-12
    taps = np.vstack([np.concatenate([[0], np.cumsum(s[1:])]),
                      np.concatenate([[0], np.cumsum(s[1:][::-1])])])
    assert lm.stage_sigma(taps) == pytest.approx(1e-12 * np.sqrt(8 / 7))


def test_stage_sigma_needs_two_lines():
    with pytest.raises(ValueError):
        lm.stage_sigma(np.arange(9.0))


def test_worst_tap_in_either_order():
    e = np.zeros((4, 9))
    e[:, 4] = [1, -1, 1, -1]
    e[:, 2] = [0.5, -0.5, 0.5, -0.5]
    assert lm.worst_tap_sigma(e) == (pytest.approx(1.0), 4)
    assert lm.worst_tap_sigma(e[:, ::-1]) == (pytest.approx(1.0), 4)


def test_centred_factor_of_a_bridge():
    # eight taps on a Brownian bridge, less their mean: sigma 0.81 of a stage's at every tap
    rng = np.random.default_rng(0)
    s = rng.normal(size=(100000, 8))
    taps = np.concatenate([np.zeros((100000, 1)), np.cumsum(s, axis=1)], axis=1)
    e = lm.centred(lm.bridge_errors(taps))
    assert np.sqrt(np.mean(e ** 2, axis=0)).max() == pytest.approx(lm.centred_factor(), rel=0.02)
    assert lm.centred_factor() == pytest.approx(0.810, abs=0.001)


def test_centred_removes_a_common_shift():
    e = np.array([[0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0]])
    c = lm.centred(e)
    assert c.shape == (1, 8)
    assert c[0, 0] == pytest.approx(-7 / 8) and c[0, 5] == pytest.approx(1 / 8)


def test_ramp_centred():
    # 5 ps spread over eight stages, taps t0..t7 about their mean: 3.5 x 5/8 ps at the ends
    assert lm.ramp_centred() == pytest.approx(2.1875e-12)


def test_span_needed():
    # 4 x 1.5 ps at T = 1 ns is 0.6 %; a 2.1875 ps ramp at 1.2 GHz is 0.2625 %; twice both
    t = 1 / 1.2e9
    ramp = 2.1875e-12
    assert lm.span_pct_needed(1.5e-12, 1e-9, t, ramp) == pytest.approx(2 * (0.6 + 0.2625))
    assert lm.span_pct_needed(1.5e-12, 1e-9, 1e-9, ramp) == pytest.approx(2 * (0.6 + 0.21875))


def test_pooled_sigma():
    e = np.array([[1.0, -1.0, 3.0], [-1.0, 1.0, -3.0]])
    assert lm.pooled_sigma(e) == pytest.approx(np.sqrt(11 / 3))
    with pytest.raises(ValueError):
        lm.pooled_sigma(np.ones(8))
