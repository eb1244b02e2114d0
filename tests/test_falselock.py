"""Arithmetic of the falselock bench"""
import math

import pytest

import falselock as f


@pytest.mark.parametrize("x, code", [(0.3, 0b0000), (0.5, 0b0000), (0.8, 0b1000),
                                     (0.95, 0b0100), (1.0, 0b0100), (1.1, 0b0100),
                                     (1.3, 0b0010), (1.6, 0b1010), (2.0, 0b0101),
                                     (3.0, 0b1110)])
def test_law_codes_from_the_table(x, code):
    # worked by hand from age_j = frac((2 - j) x / 8): at x = 1, L2 (set 9, reset 11)
    # has ages 1/8 and 7/8, so only q2 is 1
    assert f.law_code(x) == code


@pytest.mark.parametrize("x", [0.0, -1.0, math.nan, math.inf])
def test_law_code_refuses_a_garbled_ratio(x):
    with pytest.raises(f.BenchError):
        f.law_code(x)


def test_verdict_takes_exactly_one_output():
    assert f.verdict(1, 0, 0) == "short"
    assert f.verdict(0, 1, 0) == "long"
    assert f.verdict(0, 0, 1) == "true"
    for bad in ((1, 1, 0), (0, 0, 0), (1, 0, 1)):
        with pytest.raises(f.BenchError):
            f.verdict(*bad)


def test_score_counts_missed_and_false_alarms():
    rows = [("harmonic", "long", True),     # flagged
            ("harmonic", "short", True),    # wrong side: missed
            ("stuck", "true", True),        # read as lock: missed
            ("stuck", "short", False),      # samples disagree: missed
            ("noedge", "short", True),      # flagged
            ("true", "true", True),         # fine
            ("true", "long", True),         # false alarm
            ("true", "true", False)]        # samples disagree: false alarm
    assert f.score(rows) == (5, 3, 2)


@pytest.mark.parametrize("row", [("sideways", "long", True), ("stuck", "maybe", True)])
def test_score_refuses_unknown_words(row):
    with pytest.raises(f.BenchError):
        f.score([row])


def test_measures_reads_name_value_lines():
    log = "sa0                 =  7.000000e-01\nnoise here\no_true = 0\nbad = nan-ish\n"
    m = f.measures(log)
    assert m["sa0"] == pytest.approx(0.7) and m["o_true"] == 0
    assert "bad" not in m
    with pytest.raises(f.BenchError):
        f.need(m, ["sa0", "sa1"], "deck")
    with pytest.raises(f.BenchError):
        f.measures("")


def test_logic_level_refuses_a_middle_value():
    assert f.logic_level(0.01, 0.7) == 0 and f.logic_level(0.69, 0.7) == 1
    for v in (0.35, math.nan):
        with pytest.raises(f.BenchError):
            f.logic_level(v, 0.7)


TABLE = {(0, 0.2): 1.0e-9, (15, 0.2): 3.0e-9, (0, 0.5): 0.5e-9, (15, 0.5): 1.5e-9}


def test_band_delay_reads_the_grid():
    assert f.band_delay(TABLE, 0, 0.2) == pytest.approx(1.0e-9)
    assert f.band_delay(TABLE, 15, 0.5) == pytest.approx(1.5e-9)
    # linear in the band code
    assert f.band_delay(TABLE, 7.5, 0.2) == pytest.approx(2.0e-9)
    # log-linear in vctrl: the geometric mean half way
    assert f.band_delay(TABLE, 0, 0.35) == pytest.approx(math.sqrt(0.5) * 1e-9)
    with pytest.raises(f.BenchError):
        f.band_delay(TABLE, 0, 0.6)
    with pytest.raises(f.BenchError):
        f.band_delay({(0, 0.2): 1e-9, (15, 0.2): 3e-9, (0, 0.5): 0.5e-9}, 0, 0.3)


def test_solve_and_pick():
    v = f.solve_vctrl(TABLE, 0, math.sqrt(0.5) * 1e-9)
    assert v == pytest.approx(0.35, abs=1e-6)
    assert f.solve_vctrl(TABLE, 0, 2e-9) is None
    # at 1 ns every band from 0 to 7 reaches lock; band 2's point lies nearest 0.35 V
    band, v = f.pick_lock(TABLE, 1e-9)
    assert f.band_delay(TABLE, band, v) == pytest.approx(1e-9, rel=1e-6)
    assert all(abs(v - 0.35) <= abs(w - 0.35) + 1e-9 for k in range(16)
               for w in [f.solve_vctrl(TABLE, k, 1e-9)] if w is not None)
    # stuck at the fast rail at 0.7 GHz: D <= 0.5 T = 0.714 ns holds for bands 0..3
    # (0.5 + k / 15 ns); the slowest of them is taken
    assert f.pick_stuck(TABLE, 1 / 0.7e9, 0.5) == 3
    # at the slow rail band 0 holds 1.0 ns: 0.7 T, short but not <= 0.5 T
    assert f.pick_stuck(TABLE, 1 / 0.7e9, 0.2) == 0
    # at 1.2 GHz the slow rail holds 1.2 T even in band 0: no stuck state
    assert f.pick_stuck(TABLE, 1 / 1.2e9, 0.2) is None
    # 2 T at 1.2 GHz (1.667 ns) lies inside the window; 2 T at 0.7 GHz (2.86 ns) does too
    assert f.pick_harmonic(TABLE, 1 / 1.2e9, 2.0) is not None
    assert f.pick_harmonic(TABLE, 1e-9 / 0.3, 2.0) is None


def test_secant_on_a_straight_line():
    pts = [(0.30, 1.10e-9), (0.32, 1.00e-9), (0.40, 0.70e-9)]
    assert f.secant(pts, 1.05e-9) == pytest.approx(0.31)
    with pytest.raises(f.BenchError):
        f.secant([(0.3, 1e-9), (0.32, 1.1e-9)], 1.05e-9)
    with pytest.raises(f.BenchError):
        f.secant([(0.3, 1e-9)], 1e-9)


def ramps(edges, t, vdd=0.7, width=0.3e-9, rise=20e-12):
    v = []
    for x in t:
        y = 0.0
        for e in edges:
            y = max(y, min(1.0, max(0.0, (x - e) / rise + 0.5)) * min(1.0, max(0.0, (e + width - x) / rise + 0.5)))
        v.append(vdd * y)
    return v


def test_line_delays_pair_edges_in_order():
    t = [j * 1e-12 for j in range(6000)]
    r0 = [1.1e-9, 2.1e-9, 3.1e-9]
    r8 = [e + 1.7e-9 for e in r0]                 # a line at 1.7 T: edges overlap
    glitch = [0.3e-9]                             # power-up, before the first edge
    d = f.line_delays(t, ramps(r0, t), ramps(glitch + r8, t), 0.7, 1.0e-9, 1.6e-9, 1e-9)
    assert d == pytest.approx([1.7e-9, 1.7e-9, 1.7e-9], abs=0.2e-12)
    # the first pulse swallowed: the others still pair with their own edges
    d = f.line_delays(t, ramps(r0, t), ramps(r8[1:], t), 0.7, 1.0e-9, 1.6e-9, 1e-9)
    assert d == pytest.approx([1.7e-9, 1.7e-9], abs=0.2e-12)
    # a t8 rise that fits no edge is left out
    d = f.line_delays(t, ramps(r0, t), ramps([r0[0] + 1.15e-9], t), 0.7, 1.0e-9, 1.7e-9, 1e-9)
    assert d == []
    with pytest.raises(f.BenchError):
        f.line_delays(t, ramps([1.8e-9], t), ramps([3e-9], t), 0.7, 1.0e-9, 1e-9, 1e-9)


def test_read_data_refuses_garbled_files(tmp_path):
    good = tmp_path / "g.dat"
    good.write_text(" 0 0.1 0 0.2\n 1e-12 0.3 1e-12 0.4\n")
    t, (a, b) = f.read_data(str(good), 2)
    assert t == [0, 1e-12] and a == [0.1, 0.3] and b == [0.2, 0.4]
    bad = tmp_path / "b.dat"
    bad.write_text(" 0 0.1 0 0.2\n 1e-12 x 1e-12 0.4\n")
    with pytest.raises(f.BenchError):
        f.read_data(str(bad), 2)
    short = tmp_path / "s.dat"
    short.write_text(" 0 0.1 0\n 1e-12 0.3 1e-12\n")
    with pytest.raises(f.BenchError):
        f.read_data(str(short), 2)
    with pytest.raises(f.BenchError):
        f.read_data(str(tmp_path / "none.dat"), 2)


def test_first_valid_edge():
    # the oldest edge a level reads is index 13: 13/8 periods at x = 1, 13/4 at x = 2
    assert f.first_valid(1.0) == 3
    assert f.first_valid(2.0) == 5
    assert f.first_valid(0.5) == 2


def test_retry_body_cuts_every_transients_largest_step():
    body = ".tran 1p 1.2e-08 0 5e-12 uic\n.meas tran x find v(a) at=1n\n.tran 1p 3e-09 0 5e-12"
    out = f.retry_body(body)
    assert out.count(" 0 2e-12") == 2 and "5e-12" not in out
    assert ".meas tran x find v(a) at=1n" in out
    with pytest.raises(f.BenchError):
        f.retry_body(".op")


def test_vvp_arg_is_the_file_name_alone():
    assert f.vvp_arg("runs/ci.XT9x/build/x/falselock_dec.vvp") == "falselock_dec.vvp"
    with pytest.raises(f.BenchError):
        f.vvp_arg("runs/Falselock_Dec.vvp")


def test_check_log_refuses_a_decoder_without_ports():
    log = "Instance: adec   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.\n"
    with pytest.raises(f.BenchError):
        f.check_log(log, "case")
