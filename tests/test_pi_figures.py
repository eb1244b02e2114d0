"""Figure arithmetic of bench pi"""
import numpy as np
import pytest

import pi


def ramp(period, span, n=256):
    return np.linspace(0.0, span, n) + 0.25 * period


def test_crossings_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert pi.crossings(t, v, 0.5, True) == pytest.approx([0.5])
    assert pi.crossings(t, v, 0.5, False) == pytest.approx([2.5])


def test_span_is_a_share_of_the_period():
    period = 1e-9
    assert pi.span_pct(ramp(period, 34e-12), period) == pytest.approx(3.4)
    assert pi.span_pct(ramp(period, 34e-12), 2 * period) == pytest.approx(1.7)


def test_falling_curve_gives_a_negative_span():
    period = 1e-9
    assert pi.span_pct(ramp(period, 34e-12)[::-1], period) == pytest.approx(-3.4)


def test_step_max_finds_the_carry():
    d = ramp(1e-9, 40e-12)
    d[128:] += 0.3e-12
    assert pi.step_max(d) == pytest.approx(40e-12 / 255 + 0.3e-12)


def test_step_max_counts_a_step_down():
    d = ramp(1e-9, 40e-12)
    d[64:] -= 0.6e-12
    assert pi.step_max(d) == pytest.approx(0.6e-12 - 40e-12 / 255)


def test_wrong_way_steps():
    d = ramp(1e-9, 40e-12)
    assert pi.wrong_way(d) == 0
    d[100:] -= 0.3e-12
    d[200:] -= 0.3e-12
    assert pi.wrong_way(d) == 2
    assert pi.wrong_way(d[::-1]) == 253


def test_figures_pick_the_worst_curve_in_either_order():
    fast, slow = 1 / 1.2e9, 1 / 0.7e9
    a = (fast, ramp(fast, 0.040 * fast))
    b = (slow, ramp(slow, 0.036 * slow))
    bad = ramp(slow, 0.05 * slow)
    bad[50:] -= 0.8e-12
    c = (slow, bad)
    for curves in ({("1.2", "r"): a, ("0.7", "r"): b, ("0.7", "f"): c},
                   {("0.7", "f"): c, ("0.7", "r"): b, ("1.2", "r"): a}):
        fig = pi.figures(curves)
        assert fig["span_t_pct"] == pytest.approx(3.6)
        assert fig["step_max_ps"] == pytest.approx(0.8 - 0.05 * slow / 255 * 1e12)
        assert fig["nonmono"] == 1
        assert fig["codes"] == 256


def test_figures_take_the_span_of_the_end_runs_but_not_their_step():
    fast, slow = 1 / 1.2e9, 1 / 0.7e9
    curves = {("0.7", "rising"): (slow, ramp(slow, 0.07 * slow))}
    ends = {("1.2", "rising"): (fast, np.array([0.2e-9, 0.2e-9 + 0.06 * fast])),
            ("1.2", "falling"): (fast, np.array([0.2e-9, 0.2e-9 + 0.065 * fast]))}
    fig = pi.figures(curves, ends)
    assert fig["span_t_pct"] == pytest.approx(6.0)
    assert fig["step_max_ps"] == pytest.approx(0.07 * slow / 255 * 1e12)
    assert fig["nonmono"] == 0
    assert fig["codes"] == 256


def test_figures_need_a_ramp_beside_the_end_runs():
    fast = 1 / 1.2e9
    with pytest.raises(ValueError):
        pi.figures({}, {("1.2", "rising"): (fast, np.array([0.2e-9, 0.25e-9]))})


def test_figures_count_the_shortest_curve():
    period = 1e-9
    fig = pi.figures({("1.0", "r"): (period, ramp(period, 40e-12)),
                      ("1.0", "f"): (period, ramp(period, 40e-12, 200))})
    assert fig["codes"] == 200


def test_figures_fail_without_curves():
    with pytest.raises(ValueError):
        pi.figures({})
    with pytest.raises(ValueError):
        pi.span_pct([np.nan, 1.0], 1e-9)


def test_pairing_takes_the_first_output_after_each_tap():
    period = 1e-9
    bounds = [(k * period, (k + 1) * period) for k in range(3)]
    taps = [0.1e-9, 1.1e-9, 2.1e-9]
    outs = [0.05e-9, 0.4e-9, 1.45e-9, 1.5e-9, 2.42e-9]
    pairs = pi.pair_edges(taps, outs, bounds, period)
    assert [b - a for a, b in pairs] == pytest.approx([0.3e-9, 0.35e-9, 0.32e-9])


def test_pairing_fails_on_a_missing_edge():
    period = 1e-9
    bounds = [(0.0, period), (period, 2 * period)]
    with pytest.raises(ValueError):
        pi.pair_edges([0.1e-9], [0.4e-9], bounds, period)
    with pytest.raises(ValueError):
        pi.pair_edges([0.1e-9, 1.1e-9], [0.4e-9], bounds, period)


def test_code_gap_after_the_edge_with_the_longer_gap():
    period = 1e-9
    phases = {(True, "tap"): [0.10e-9, 0.10e-9], (True, "out"): [0.30e-9, 0.35e-9],
              (False, "tap"): [0.60e-9, 0.60e-9], (False, "out"): [0.80e-9, 0.82e-9]}
    free, phase = pi.code_gap(phases, period, guard=50e-12)
    # rising busy 0.10-0.40, falling busy 0.60-0.87: the gap after the falling edge is longer
    assert phase == pytest.approx(0.87e-9)
    assert free == pytest.approx(0.23e-9)


def test_code_gap_none_when_edges_overlap():
    period = 1e-9
    phases = {(True, "tap"): [0.10e-9, 0.10e-9], (True, "out"): [0.55e-9, 0.65e-9],
              (False, "tap"): [0.60e-9, 0.60e-9], (False, "out"): [1.05e-9, 1.15e-9]}
    free, _ = pi.code_gap(phases, period, guard=50e-12)
    assert free < 0


def test_code_order_moves_one_unit_a_change():
    order = pi.code_order()
    assert sorted(order) == list(range(256))
    assert order[0] == 0
    for a, b in zip(order, order[1:]):
        if a >> 5 == b >> 5:
            assert bin((a ^ b) & 31).count("1") == 1
        else:
            assert a & 31 == b & 31 and abs((a >> 5) - (b >> 5)) == 1


def test_by_code_puts_values_back_in_code_order():
    order = pi.code_order()
    assert list(pi.by_code(order, order)) == list(range(256))
    with pytest.raises(ValueError):
        pi.by_code([0, 0, 2], [1.0, 2.0, 3.0])


def test_unit_move():
    assert pi.unit_move(31, 32) == 31 + 32
    assert pi.unit_move(32, 31) == 63
    assert pi.unit_move(0, 16) == 16
    assert pi.unit_move(16 + 32, 16 + 64) == 32
    assert pi.unit_move(5, 5) == 0


OP_GMIN = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check nodes nqp#t and vdd#branch\n\n"
           "Note: Dynamic gmin stepping completed\n")


def test_log_clean_run_passes():
    assert pi.log_failures("Initial Transient Solution\nnpts = 100\n", "") == []


def test_log_singular_inside_a_completed_gmin_stepping_passes():
    assert pi.log_failures("npts = 100\n", OP_GMIN) == []


def test_log_singular_in_a_stepping_that_never_completes_fails():
    err = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node b1\n"
    assert len(pi.log_failures("", err)) == 1


def test_log_singular_after_the_stepping_fails():
    err = OP_GMIN + "Warning: singular matrix:  check node n.xpi.ndb#t\n"
    assert len(pi.log_failures("", err)) == 1


def test_log_gmin_failed_then_source_stepping_completed_passes():
    err = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
           "Note: Source stepping completed\n")
    assert pi.log_failures("", err) == []


def test_log_every_stepping_failed_fails():
    err = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
           "Warning: source stepping failed\n")
    assert len(pi.log_failures("", err)) == 1


def test_log_abort_and_small_step_fail():
    err = "doAnalyses: TRAN:  Timestep too small; time = 4.875e-10\nrun simulation(s) aborted\n"
    assert len(pi.log_failures("", err)) == 2
    assert len(pi.log_failures("Error: no such vector v(out)\n", "")) == 1
