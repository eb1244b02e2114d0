"""Edge-level start-up: curves, detector decode, PFD start control, sequencer"""
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import dll, edges  # noqa: E402

VCTRL = np.array([0.20, 0.275, 0.425, 0.50])
T = 1e-9


def synthetic_blocks(step=0.16, overlap=40e-12, icp=20.6e-6, order=None):
    """Line delay C_k / I(vctrl): I 1.5 : 1 over the middle half, bands 16 % apart;
    band 0 at 0.742 ns from the fast quarter point; beta about 0.11 at 1 GHz."""
    current = 1 + (VCTRL - 0.275) / 0.15 * 0.5
    codes = np.arange(16) if order is None else np.asarray(order)
    delays = np.array([0.825e-9 * (1 + step * c) / current for c in codes])
    curves = edges.BandCurves(VCTRL, delays)
    presets = {"fast_rail": 0.50, "fast_quarter": 0.425, "slow_quarter": 0.275, "slow_rail": 0.20}
    return edges.Blocks(curves, icp, icp, 0.35, 5, 500e-15, presets, 16e-9, overlap=overlap)


def test_curves_reject_garbled_tables():
    good = np.ones((16, 4)) * 1e-9
    with pytest.raises(ValueError):
        edges.BandCurves(VCTRL, good[:15])
    with pytest.raises(ValueError):
        edges.BandCurves(VCTRL[::-1], good)
    bad = good.copy()
    bad[3, 2] = np.nan
    with pytest.raises(ValueError):
        edges.BandCurves(VCTRL, bad)
    bad[3, 2] = -1e-9
    with pytest.raises(ValueError):
        edges.BandCurves(VCTRL, bad)


def test_curves_hold_at_the_rails():
    c = synthetic_blocks().curves
    assert c.delay(0, 0.425) == pytest.approx(0.825e-9 / 1.5)
    assert c.delay(0, 0.60) == c.delay(0, 0.50)
    assert c.delay(15, 0.05) == c.delay(15, 0.20)
    # rate linear in vctrl between points
    assert 1 / c.delay(4, 0.35) == pytest.approx(0.5 / c.delay(4, 0.275) + 0.5 / c.delay(4, 0.425))


def test_line_phase_over_a_ramp():
    c = synthetic_blocks().curves
    v = np.linspace(0.30, 0.45, 20001)
    numeric = np.trapezoid([1 / c.delay(7, x) for x in v], v)
    assert c.phase(7, 0.45) - c.phase(7, 0.30) == pytest.approx(numeric, rel=1e-5)
    g = c.phase(7, 0.33)
    assert c.control_for_phase(7, g) == pytest.approx(0.33, abs=1e-6)


def test_fl_code_known_answers():
    # x = 1: ages from the sampling instant (index 2) of t4 t6 t8 e2 e4 (5 7 9 11 13) are
    # 5/8 3/8 1/8 7/8 5/8, so only L2 (set t8 1/8, reset e2 7/8) reads 1
    assert edges.fl_code(T, T) == 0b0100
    assert edges.fl_code(0.5 * T, T) == 0b0000
    assert edges.fl_code(0.8 * T, T) == 0b1000
    assert edges.fl_code(1.3 * T, T) == 0b0010
    assert edges.fl_code(1.5 * T, T) == 0b1010
    assert edges.fl_code(2.0 * T, T) == 0b0101
    assert edges.fl_code(3.0 * T, T) == 0b1110
    assert edges.fl_code(None, T) == 0
    # only the ratio counts: twice the delay at twice the period reads alike
    assert edges.fl_code(2 * 1.3 * T, 2 * T) == edges.fl_code(1.3 * T, T)
    for delay, tref in ((math.nan, T), (T, 0.0), (-T, T), (T, math.inf)):
        with pytest.raises(ValueError):
            edges.fl_code(delay, tref)


def test_decode_thresholds_both_sides():
    # the law's boundaries: 0.7275 (0000 -> 1000), 0.89 (-> 0100), 1.145 (-> 0010)
    assert edges.decode(0.49e-9, T) == "stuck"
    assert edges.decode(0.72e-9, T) == "stuck"
    assert edges.decode(0.74e-9, T) == "stuck"
    assert edges.decode(0.885e-9, T) == "stuck"
    assert edges.decode(0.895e-9, T) == "true"
    assert edges.decode(1.14e-9, T) == "true"
    assert edges.decode(1.15e-9, T) == "harmonic"
    assert edges.decode(1.49e-9, T) == "harmonic"
    assert edges.decode(1.51e-9, T) == "harmonic"
    assert edges.decode(None, T) == "stuck"


def test_start_control_pairs_the_early_line():
    """R8: enabled on an empty line 25 % early, the PFD with its start flop locks at
    D = T; with the start flop removed it pairs t0 n with t8 n, runs to the fast rail,
    and rests there with D < 0.89 T, which the detector reads as a short line."""
    b = synthetic_blocks()
    good = edges.acquire(b, 1e9, 2, 0.425, cycles=300)
    assert good.line_delay() == pytest.approx(T, abs=2e-12)
    assert good.errors[0] < -100e-12               # dn first: the line is slowed
    bad = edges.acquire(b, 1e9, 2, 0.425, cycles=300, start_mask=False)
    assert bad.v == pytest.approx(0.50)
    assert bad.errors[0] > 500e-12                 # up for the whole line delay
    assert bad.line_delay() < 0.89 * T
    assert edges.decode(bad.line_delay(), T) == "stuck"


def test_step_response_matches_the_sampled_loop():
    b = synthetic_blocks()
    loop = edges.acquire(b, 1e9, 5, 0.425, cycles=300)
    v, h = loop.v, 1e-4
    c = b.curves
    kdl = (c.delay(5, v - h) - c.delay(5, v + h)) / (2 * h)
    icp = b.icp_up * c.delay(5, 0.35) / c.delay(5, v)
    beta = dll.loop_beta(kdl, icp, b.cloop)
    n0 = len(loop.errors)
    loop.T = T + 20e-12
    loop.run_until(loop.t + 60 * loop.T)
    # the first pair after the step still holds an edge sent at the old period
    err = np.array(loop.errors[n0 + 1:n0 + 41])
    assert dll.model_error_pct(err, beta, 20e-12) < 1.0
    assert dll.fit_beta(err) == pytest.approx(beta, rel=0.03)


def test_sweep_locks_true_from_every_start():
    b = synthetic_blocks()
    for f in (0.7e9, 1.0e9, 1.2e9):
        starts = edges.sweep(b, f)
        assert len(starts) == 32
        # a start whose own band failed searches on an empty line, as a cold start does
        cold = edges.cold_start(b, f, 0, edges.WINDOW[0])
        searched = [s for s in starts if any(e[0] == "search" for e in s.log)]
        assert searched and all(s.final_band == cold.final_band for s in searched)
        assert all(s.outcome == "true" and s.locked for s in starts), \
            [s.log for s in starts if s.outcome != "true"][:1]
        # a failed first attempt from the rail, then the search and its attempts
        # (3.475 us at 0.7 GHz on these curves)
        assert max(s.t_lock for s in starts) < 5e-6


def test_sweep_without_start_control_fails():
    b = synthetic_blocks()
    starts = edges.sweep(b, 1e9, edges.Logic(start_mask=False))
    # 24 of the 32 starts end off D = T on these curves
    assert sum(s.outcome != "true" for s in starts) > 0


def test_harmonic_start_is_recovered():
    """A line at 2.6 T when the PFD starts pairs t8 n with t0 n+2 and settles at 2 T,
    which the detector reads as harmonic; from the fast quarter point the same band
    rests at the fast rail above T, and the lock attempt asks for a faster band."""
    b = synthetic_blocks()
    loop = edges.acquire(b, 1e9, 15, 0.30, cycles=600)
    assert loop.line_delay() == pytest.approx(2 * T, rel=0.01)
    assert edges.decode(loop.line_delay(), T) == "harmonic"
    log = []
    loop = edges.Loop(b, T, 15, 0.30)
    gen = edges.lock_attempt(loop, edges.Logic(), 15, log)
    assert edges.run_sequence(loop, edges.Logic(), gen, log) == "faster"
    assert log[-1] == ("up held", 15)


def test_classify():
    assert edges.classify(1.001) == "true"
    assert edges.classify(0.97) == "true"
    assert edges.classify(2.0) == "harmonic"
    assert edges.classify(1.5) == "harmonic"
    assert edges.classify(0.8) == "stuck"
    assert edges.classify(1.2) == "stuck"


def test_static_offset_blocks_the_lock_test():
    """A charge of -0.6 fC a pulse pair (dn heavier) holds the line about 26 ps late,
    past the 20 ps lock window: no lock is declared, though the line sits at D = T."""
    b = synthetic_blocks()
    b.charge_offset = -0.6e-15
    loop = edges.acquire(b, 1e9, 5, 0.425, cycles=400)
    icp = b.icp_up * b.curves.delay(5, 0.35) / b.curves.delay(5, loop.v)
    assert loop.errors[-1] == pytest.approx(0.6e-15 / icp, rel=0.05)
    s = edges.cold_start(b, 1e9, 5, 0.5)
    assert s.outcome == "true" and not s.locked


def test_wrong_way_round_pfd_or_pump_runs_to_a_rail():
    """A PFD whose ref edge sets dn, or a pump whose up current leaves vctrl, turns the
    loop's feedback positive: every start ends stuck."""
    short = edges.Logic(max_searches=1, max_attempts=3)
    b = synthetic_blocks()
    b.pfd_sense = -1
    for v in edges.WINDOW:
        assert edges.cold_start(b, 1e9, 7, v, short).outcome == "stuck"
    b = synthetic_blocks()
    b.icp_up, b.icp_dn = -b.icp_up, -b.icp_dn
    for v in edges.WINDOW:
        assert edges.cold_start(b, 1e9, 7, v, short).outcome == "stuck"
