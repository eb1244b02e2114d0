"""Logic bench: the detector codes, the BBPD flag, the band search's answer, the bookkeeping"""
import importlib.util
import json
import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
import closed_loop as cl  # noqa: E402
from model import edges, lms  # noqa: E402

T = 1e-9
LSB = T / 4096

_spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches/logic.py"))
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)


# --- fl_detect codes ---------------------------------------------------------------------

def code(x, tref=T):
    return cl.fl_code(x * tref, tref)


def test_fl_code_known_answers():
    # worked from the law by hand: x = 1 gives ages 5/8, 3/8, 1/8, 7/8, 5/8 for indices
    # 5, 7, 9, 11, 13, so only L2 (9 younger than 11) reads 1
    assert code(1.0) == 0b0100                  # true lock
    assert code(0.5) == 0b0000                  # stuck
    assert code(0.8) == 0b1000                  # line short, not settled
    assert code(2.0) == 0b0101                  # harmonic at 2T
    assert code(1.5) == 0b1010
    assert code(3.0) == 0b1110
    assert code(1.3) == 0b0010                  # line long


def test_fl_code_bounds_of_the_true_code():
    # true lock from x = 8/9 to 8/7 (an edge of index 9 on the sampling instant at 8/7)
    assert code(0.885) == 0b1000 and code(0.893) == 0b0100
    assert code(1.140) == 0b0100 and code(1.146) == 0b0010
    # 0000 up to 8/11, then 1000
    assert code(0.725) == 0b0000 and code(0.730) == 0b1000
    # +-0.6 % around lock stays true
    assert code(0.994) == code(1.006) == 0b0100


def test_fl_code_sweep_order():
    """The codes met from x = 0.3 to 3.8, in order, as the law lists them."""
    seen = []
    for x in np.arange(0.30, 3.80, 0.001):
        c = code(x)
        if not seen or seen[-1] != c:
            seen.append(c)
    assert seen == [0b0000, 0b1000, 0b0100, 0b0010, 0b1010, 0b1001, 0b0101, 0b1101, 0b1011,
                    0b0110, 0b1110, 0b1101, 0b1011, 0b0111, 0b1111]


def test_fl_code_depends_on_x_alone_and_matches_the_model():
    # no fixed delay: the same x at 0.7 and 1.2 GHz gives the same code
    for x in (0.5, 0.8, 1.0, 1.3, 2.0):
        assert code(x, 1 / 0.7e9) == code(x, 1 / 1.2e9) == code(x)
    # a factor of two in D: 0.5 T stuck, 1 T true, 2 T harmonic
    assert (code(0.5), code(1.0), code(2.0)) == (0b0000, 0b0100, 0b0101)
    # the model's writing of the same law
    for x in np.arange(0.3, 3.8, 0.01):
        assert cl.fl_code(x * T, T) == edges.fl_code(x * T, T), x


def test_fl_code_off_and_garbled():
    assert cl.fl_code(T, T, en=False) == 0
    assert cl.fl_code(None, T) == 0
    for delay, tref in ((float("nan"), T), (-T, T), (T, 0.0), (T, float("inf")), ("1e-9", T)):
        with pytest.raises(cl.BenchError):
            cl.fl_code(delay, tref)


RC = lms.RC_START                  # the replica's coarse step at its start


# --- the BBPD flag ---------------------------------------------------------------------------

def test_bbpd_long_sign_and_edge():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[3] = 1e-12                     # tap 3 late: S_2 long, S_3 short
    assert cl.bbpd_long(tap, codes, 128, RC, 2, LSB, T) is True
    assert cl.bbpd_long(tap, codes, 128, RC, 3, LSB, T) is False
    tap[3], tap[2] = 0.0, 1e-12        # the other order: S_2 short, S_1 long
    assert cl.bbpd_long(tap, codes, 128, RC, 2, LSB, T) is False
    assert cl.bbpd_long(tap, codes, 128, RC, 1, LSB, T) is True


def test_bbpd_long_replica_code_and_offset():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[1] = 3 * LSB                   # S_0 three LSB long
    assert cl.bbpd_long(tap, codes, 130, RC, 0, LSB, T)            # T_rep two LSB longer
    assert not cl.bbpd_long(tap, codes, 132, RC, 0, LSB, T)        # four: the flag drops
    # an offset of 1.5 LSB against one of 3 LSB: a factor of two either way shows
    assert cl.bbpd_long(tap, codes, 128, RC, 0, LSB, T, offset=1.5 * LSB)
    assert not cl.bbpd_long(tap, codes, 128, RC, 0, LSB, T, offset=3.5 * LSB)
    # a higher code on tap 1 delays it further: S_0 longer still
    codes[1] = 131
    assert cl.bbpd_long(tap, codes, 133, RC, 0, LSB, T)
    with pytest.raises(cl.BenchError):
        cl.bbpd_long(tap, codes, 128, RC, 8, LSB, T)


def test_bbpd_long_coarse_step():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[1] = 3 * LSB                   # S_0 three LSB long
    # one coarse step down shortens T_rep by COARSE codes: r may then sit COARSE higher
    assert cl.bbpd_long(tap, codes, 128 + lms.COARSE + 2, RC - 1, 0, LSB, T)
    assert not cl.bbpd_long(tap, codes, 128 + lms.COARSE + 4, RC - 1, 0, LSB, T)
    # one step up lengthens it: the flag drops at mid r
    assert not cl.bbpd_long(tap, codes, 128, RC + 1, 0, LSB, T)
    with pytest.raises(cl.BenchError):
        cl.bbpd_long(tap, codes, 128, lms.RC_TOP + 1, 0, LSB, T)


# --- the band search's answer ------------------------------------------------------------------

def synthetic_curves():
    """Band b: 100 ps a stage more per band, rate linear in vctrl, 2 : 1 over the window."""
    v = np.array([0.20, 0.50])
    d = np.array([[(1.0 + 0.1 * b) * 1e-9 * 2, (1.0 + 0.1 * b) * 1e-9] for b in range(16)])
    return edges.BandCurves(v, d)


def test_expected_band_known_answer():
    c = synthetic_curves()
    presets = {"fast_quarter": 0.425, "slow_quarter": 0.275}
    # delay 8/7 (1 + 0.1 b) ns at the fast quarter, 1.6 (1 + 0.1 b) ns at the slow one:
    # band 2 (1.371 ns) is the slowest early at 1.4 ns, and it is late at the slow quarter
    assert cl.expected_band(c, presets, 1.4e-9) == 2
    # at 1.8 ns band 5 (1.714) is early at the fast quarter and band 0 (1.6) still early
    # at the slow one, so the walk stays at 5 (2.4 ns there)
    assert cl.expected_band(c, presets, 1.8e-9) == 5
    # flat bands: band 3 is early at both quarters, so the walk moves on to band 4
    v = np.array([0.20, 0.50])
    flat = edges.BandCurves(v, np.array([[1.05e-9 * (1 + 0.1 * b), 1e-9 * (1 + 0.1 * b)]
                                         for b in range(16)]))
    assert cl.expected_band(flat, presets, 1.4e-9) == 4
    assert cl.expected_band(flat, presets, 1.4e-9, hi=3) == 3
    # a bound below the answer is kept
    assert cl.expected_band(c, presets, 1.4e-9, hi=1) == 1
    # a period no band reaches early gives the lower bound
    assert cl.expected_band(c, presets, 0.5e-9, lo=2) == 2


def test_blocks_file_loads_and_a_missing_field_fails():
    blocks = cl.load_blocks(os.path.join(ROOT, "tests/cases/logic_blocks_tt.json"))
    assert blocks.curves.d.shape == (16, len(blocks.curves.v))
    with open(os.path.join(ROOT, "tests/cases/logic_blocks_tt.json")) as f:
        data = json.load(f)
    del data["blocks"]["slip_s"]
    with pytest.raises(cl.BenchError, match="slip_s"):
        cl.blocks_from_dict(data)
    with open(os.path.join(ROOT, "tests/cases/logic_blocks_tt.json")) as f:
        data = json.load(f)
    del data["blocks"]["presets_v"]["slow_quarter"]
    with pytest.raises(cl.BenchError, match="slow_quarter"):
        cl.blocks_from_dict(data)
    with pytest.raises(cl.BenchError):
        cl.blocks_from_dict([])


# --- bookkeeping --------------------------------------------------------------------------------

def test_tally_counts_failures():
    a = cl.Outcome("a", True, "")
    b = cl.Outcome("b", False, "no lock")
    assert cl.tally([a, b]) == (1, 2)
    assert cl.tally([b, a]) == (1, 2)
    assert cl.tally([a]) == (0, 1)
    with pytest.raises(cl.BenchError):
        cl.tally([])
    with pytest.raises(cl.BenchError):
        cl.tally([a, ("b", False)])


def test_outcomes_round_trip_and_garbled_files(tmp_path):
    path = str(tmp_path / "cases.json")
    cl.write_outcomes(path, [cl.Outcome("a", np.bool_(True), "x"), cl.Outcome("b", False, "y")],
                      {"trim_flag_raised": 1})
    outcomes, extra = cl.read_outcomes(path)
    assert [(o.name, o.passed) for o in outcomes] == [("a", True), ("b", False)]
    assert extra == {"trim_flag_raised": 1}
    assert cl.outcome_line(outcomes[1]) == "# case b: FAIL: y"
    with pytest.raises(cl.BenchError):
        cl.read_outcomes(str(tmp_path / "missing.json"))
    (tmp_path / "cut.json").write_text('{"cases": [{"name": "a", "pas')
    with pytest.raises(cl.BenchError):
        cl.read_outcomes(str(tmp_path / "cut.json"))
    (tmp_path / "odd.json").write_text('{"cases": [{"name": "a", "passed": "yes", "detail": ""}]}')
    with pytest.raises(cl.BenchError):
        cl.read_outcomes(str(tmp_path / "odd.json"))


def test_port_value():
    assert cl.port_value("band", "0101") == 5
    assert cl.port_value("d0", "10000000") == 128
    for text in ("01x1", "z", "", None):
        with pytest.raises(cl.BenchError):
            cl.port_value("band", text)


def test_reset_unknown_parse():
    assert logic_bench.reset_unknown("# reset held\nunknown = 0\n") == 0
    assert logic_bench.reset_unknown("unknown = 12\n# done\n") == 12
    for log in ("", "# reset held\n", "unknown = 0\nunknown = 3\n", "unknown = x\n"):
        with pytest.raises(cl.BenchError):
            logic_bench.reset_unknown(log)


# --- the model under the RTL's controls ----------------------------------------------------

def test_model_side_follows_the_controls():
    blocks = cl.load_blocks(os.path.join(ROOT, "tests/cases/logic_blocks_tt.json"))
    m = cl.ModelSide(blocks, 1e9, 5, 0.35)
    off = dict(band=5, vc_sel=2, vc_en=1, arm=0, run=0, pfd_en=0, slip_clr=1, fl_en=0)
    for _ in range(64):
        m.cycle(off)
    assert m.loop.v == pytest.approx(blocks.presets["slow_quarter"], abs=1e-3)
    assert m.inputs(off) == {"early": 0, "slip": 0, "fl_q": 0}
    # one probe: band 5 at the slow quarter is late at 1 GHz
    m.cycle({**off, "arm": 1})
    m.cycle(off)
    assert m.loop.early is False
    # band 0 at the fast quarter is early
    fast = {**off, "band": 0, "vc_sel": 1}
    for _ in range(64):
        m.cycle(fast)
    m.cycle({**fast, "arm": 1})
    m.cycle(fast)
    assert m.inputs(fast)["early"] == 1


# --- the detector's reading and the bench's own bookkeeping -------------------------------------

def test_fl_kind_is_the_decode_table():
    assert cl.fl_kind(0b0100) == "true"
    assert cl.fl_kind(0b0000) == cl.fl_kind(0b1000) == "short"
    for c in (0b0010, 0b1010, 0b0101, 0b1110, 0b1111, 0b0001, 0b0110):
        assert cl.fl_kind(c) == "long"
    # every code the law gives below 8/9 reads short, between 8/9 and 8/7 true, above long
    for x in np.arange(0.3, 3.8, 0.01):
        want = "short" if x < 8 / 9 else "true" if x < 8 / 7 else "long"
        if abs(x - 8 / 9) > 0.005 and abs(x - 8 / 7) > 0.005:
            assert cl.fl_kind(code(x)) == want, x
    for c in (-1, 16, None, "0100"):
        with pytest.raises(cl.BenchError):
            cl.fl_kind(c)


def hist(rows):
    """History rows from (pfd_en, slip, arm, band) tuples, cycles 1, 2, ..."""
    return [cl.History(i + 1, band, arm, pfd, 0, 0, slip, 0)
            for i, (pfd, slip, arm, band) in enumerate(rows)]


def test_quiet_run_counts_back_to_a_slip_or_the_pfd_off():
    h = hist([(0, 0, 0, 0)] + [(1, 1, 0, 0)] + [(1, 0, 0, 0)] * 5)
    assert cl.quiet_run(h, 8) == 5          # cycles 3..7
    assert cl.quiet_run(h, 5) == 2          # cycles 3, 4
    assert cl.quiet_run(h, 3) == 0          # cycle 2 slipped
    h = hist([(0, 0, 0, 0)] * 2 + [(1, 0, 0, 0)] * 3)
    assert cl.quiet_run(h, 6) == 3          # back to the PFD's enable


def test_probes_are_arm_rising_edges():
    h = hist([(0, 0, 0, 7), (0, 0, 1, 7), (0, 0, 1, 7), (0, 0, 0, 3), (0, 0, 1, 3), (0, 0, 0, 5)])
    assert cl.probes(h, 0, 10) == [7, 3]
    assert cl.probes(h, 2, 10) == [3]        # cycle 2 is not after 2
    assert cl.probes(h, 0, 5) == [7]         # nor cycle 5 before 5
    assert cl.probes(h, 5, 10) == []


# --- the bench's trim and reach arithmetic -------------------------------------------------------

def test_expected_band_factor_of_two_and_garbled_bounds():
    c = synthetic_curves()
    presets = {"fast_quarter": 0.425, "slow_quarter": 0.275}
    # at 2.8 ns: 8/7 (1 + 0.1 b) < 2.8 up to b = 14, and band 14 is late at the slow
    # quarter (3.84 ns); half the period (1.4 ns) gives band 2
    assert cl.expected_band(c, presets, 2.8e-9) == 14
    assert cl.expected_band(c, presets, 1.4e-9) == 2
    # swapped presets: the slow quarter used for the bisection gives another answer
    swapped = {"fast_quarter": 0.275, "slow_quarter": 0.425}
    assert cl.expected_band(c, swapped, 1.8e-9) != cl.expected_band(c, presets, 1.8e-9)
    for lo, hi in ((5, 4), (-1, 3), (0, 16)):
        with pytest.raises(cl.BenchError):
            cl.expected_band(c, presets, 1.4e-9, lo=lo, hi=hi)
    for tref in (0.0, -1e-9, float("nan"), None):
        with pytest.raises(cl.BenchError):
            cl.expected_band(c, presets, tref)


def test_reaches_known_answers():
    c = synthetic_curves()           # band b spans (1 + 0.1 b) .. 2 (1 + 0.1 b) ns
    assert cl.reaches(c, 0, 1.5e-9)
    assert cl.reaches(c, 4, 1.5e-9)          # 1.4 .. 2.8
    assert not cl.reaches(c, 6, 1.5e-9)      # 1.6 .. 3.2
    assert not cl.reaches(c, 0, 2.1e-9)      # past the slow rail's 2.0
    # a factor of two in T: 3.0 ns is past band 0 and inside band 6
    assert not cl.reaches(c, 0, 3.0e-9) and cl.reaches(c, 6, 3.0e-9)
    for band in (-1, 16):
        with pytest.raises(cl.BenchError):
            cl.reaches(c, band, 1.5e-9)


def test_bbpd_long_noise_sign():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[1] = 1e-12                           # S_0 1 ps long
    assert cl.bbpd_long(tap, codes, 128, RC, 0, LSB, T, noise=-0.5e-12)
    assert not cl.bbpd_long(tap, codes, 128, RC, 0, LSB, T, noise=-1.5e-12)
    assert not cl.bbpd_long(-tap, codes, 128, RC, 0, LSB, T, noise=0.5e-12)


def test_make_trim_known_answers():
    t = cl.make_trim(T, 1, peak_lsb=100)
    assert t.lsb == pytest.approx(T / 4096)
    assert cl.make_trim(2 * T, 1).lsb == pytest.approx(2 * t.lsb)        # a factor of two
    assert t.tap[2] == pytest.approx(100 * t.lsb)                        # sin(pi / 2)
    assert t.tap[6] == pytest.approx(-100 * t.lsb)                       # and its sign
    assert t.tap[0] == pytest.approx(0) and t.tap[4] == pytest.approx(0, abs=1e-20)
    # a bridge from a fixed seed: tap 0 at zero, and the same seed gives the same taps
    a, b = cl.make_trim(T, 5), cl.make_trim(T, 5)
    assert a.tap[0] == 0.0 and np.array_equal(a.tap, b.tap)
    assert not np.array_equal(a.tap, cl.make_trim(T, 6).tap)
    assert (a.offset, a.noise) == (3e-12, 0.3e-12)


def test_period_error_known_answers():
    tref = 4.096e-9                          # 1 ps a code LSB
    mid = np.full(8, 128)
    tap = np.zeros(8)
    tap[2] = 3e-12                           # tap 2 late: P0 +3 ps, P1 -3 ps
    trim = cl.Trim(tap, tref / 4096, 0.0, 0.0)
    assert trim.period_error(mid, tref) == pytest.approx(3e-12)
    codes = mid.copy()
    codes[2] = 125                           # three codes earlier: trimmed out
    assert trim.period_error(codes, tref) == pytest.approx(0.0, abs=1e-18)
    codes[2] = 131                           # the sign swapped: twice the error
    assert trim.period_error(codes, tref) == pytest.approx(6e-12)
    # unequal errors in both orders: the largest period error either way
    tap = np.zeros(8)
    tap[2], tap[4] = 3e-12, -1e-12           # P0 +3, P1 -4, P2 +1
    assert cl.Trim(tap, tref / 4096, 0, 0).period_error(mid, tref) == pytest.approx(4e-12)
    tap[2], tap[4] = -1e-12, 3e-12           # P0 -1, P1 +4, P2 -3
    assert cl.Trim(tap, tref / 4096, 0, 0).period_error(mid, tref) == pytest.approx(4e-12)
    # an odd tap moves the duty only, not a period
    tap = np.zeros(8)
    tap[3] = 5e-12
    assert cl.Trim(tap, tref / 4096, 0, 0).period_error(mid, tref) == pytest.approx(0.0, abs=1e-18)


def test_tally_and_outcomes_garbled_input(tmp_path):
    a = cl.Outcome("a", True, "")
    with pytest.raises(cl.BenchError):
        cl.tally([a, cl.Outcome("a", False, "")])                 # a case twice
    for text in ('{"cases": {}}',                                  # not a list
                 '{"cases": [{"name": 3, "passed": true, "detail": ""}]}',
                 '{"cases": [{"name": "a", "passed": true}]}',
                 '{"cases": [{"name": "a", "passed": true, "detail": "", "x": 1}]}',
                 '{"cases": [], "trim_flag_raised": "1"}',
                 '{"cases": [], "trim_flag_raised": true}',
                 '[1, 2]', ''):
        path = tmp_path / "g.json"
        path.write_text(text)
        with pytest.raises(cl.BenchError):
            cl.read_outcomes(str(path))


# --- the bench's verdict ---------------------------------------------------------------------------

def test_pending_keys():
    text = "# a comment\n\ntomtapline:spec:x   reason\nlogic-lock-at-rail  a lock at a rail\n  # x\n"
    assert logic_bench.pending_keys(text) == {"tomtapline:spec:x", "logic-lock-at-rail"}
    assert logic_bench.pending_keys("") == set()


def test_judge_counts_unlisted_misses_and_listed_ones_without_a_key():
    ok, bad, listed = cl.Outcome("a", True, ""), cl.Outcome("b", False, ""), cl.Outcome("c", False, "")
    keys = {"key-c"}
    assert logic_bench.judge([ok, bad, listed], {"c": "key-c"}, keys)[0] == 1
    assert logic_bench.judge([listed, bad, ok], {"c": "key-c"}, keys)[0] == 1
    # the key gone from the pending list: the miss counts
    failures, lines = logic_bench.judge([listed], {"c": "key-c"}, set())
    assert failures == 1 and "gone" in lines[0]
    # a listed case that passes says its key can go
    failures, lines = logic_bench.judge([cl.Outcome("c", True, "")], {"c": "key-c"}, keys)
    assert failures == 0 and "can go" in lines[0]
    assert logic_bench.judge([bad, cl.Outcome("d", False, "")], {}, keys)[0] == 2


def netlist(q_bits, out_bits, cell="$adff"):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "o": {"direction": "output", "bits": out_bits}},
        "cells": {"f": {"type": cell, "connections": {"Q": q_bits, "D": [9]}},
                  "m": {"type": "$mux", "connections": {"Y": [7]}}}}}}


def test_unflopped_outputs():
    assert logic_bench.unflopped_outputs(netlist([5, 6], [5, 6]), "top") == []
    assert logic_bench.unflopped_outputs(netlist([5, 6], [6, 5], "$adffe"), "top") == []
    assert logic_bench.unflopped_outputs(netlist([5], [5, 7]), "top") == ["o[1]"]
    assert logic_bench.unflopped_outputs(netlist([5], [7, 5]), "top") == ["o[0]"]
    assert logic_bench.unflopped_outputs(netlist([5], [5], "$mux"), "top") == ["o[0]"]
    assert logic_bench.unflopped_outputs(netlist([5], ["0"]), "top") == ["o[0]"]   # a constant
    for garbled in ({}, {"modules": {"top": {}}}, {"modules": {"top": {"ports": {}, "cells": {}}}}):
        with pytest.raises(cl.BenchError):
            logic_bench.unflopped_outputs(garbled, "top")


def reset_netlist(cells):
    """A netlist whose rst_n is bit 2; cells as (type, ARST bits, Q bits)."""
    return {"modules": {"top": {
        "ports": {"rst_n": {"direction": "input", "bits": [2]}},
        "cells": {f"c{i}": {"type": t, "connections": {"ARST": a, "Q": q, "D": [99]}}
                  for i, (t, a, q) in enumerate(cells)}}}}


def test_unsynchronised_resets():
    sync = [("$adff", [2], [10, 11])]                       # the synchroniser: 2 bits
    good = sync + [("$adffe", [11], [20, 21, 22]), ("$adff", [11], [23])]
    assert logic_bench.unsynchronised_resets(reset_netlist(good), "top") == []
    # a third bit straight from rst_n, in either order
    bad = good + [("$adff", [2], [30])]
    assert logic_bench.unsynchronised_resets(reset_netlist(bad), "top") == \
        ["3 flop bits reset straight from rst_n"]
    assert logic_bench.unsynchronised_resets(reset_netlist(bad[::-1]), "top") == \
        ["3 flop bits reset straight from rst_n"]
    # a reset from a net no flop drives (a gate on the reset path)
    gated = sync + [("$adff", [40], [20, 21])]
    assert logic_bench.unsynchronised_resets(reset_netlist(gated), "top") == \
        ["2 flop bits reset from a net no flop drives"]
    # flops with no asynchronous reset are not asked
    assert logic_bench.unsynchronised_resets(reset_netlist(sync + [("$dff", None, [5])]),
                                             "top") == []
    for garbled in ({}, {"modules": {"top": {"ports": {}, "cells": {}}}}):
        with pytest.raises(cl.BenchError):
            logic_bench.unsynchronised_resets(garbled, "top")


def input_netlist(cells):
    """Inputs early (bit 2) and slip (bit 3); cells as (type, {pin: bits}, {pin: dir})."""
    return {"modules": {"top": {
        "ports": {"early": {"direction": "input", "bits": [2]},
                  "slip": {"direction": "input", "bits": [3]}},
        "cells": {f"c{i}": {"type": t, "connections": conn, "port_directions": dirs}
                  for i, (t, conn, dirs) in enumerate(cells)}}}}


FLOP_DIRS = {"D": "input", "Q": "output", "CLK": "input", "ARST": "input"}


def test_unsynchronised_inputs():
    two = [("$adff", {"D": [2, 3], "Q": [10, 11], "CLK": [1], "ARST": [9]}, FLOP_DIRS),
           ("$adff", {"D": [10, 11], "Q": [20, 21], "CLK": [1], "ARST": [9]}, FLOP_DIRS),
           ("$mux", {"A": [20], "B": [21], "S": [5], "Y": [30]},
            {"A": "input", "B": "input", "S": "input", "Y": "output"})]
    ports = ("early", "slip")
    assert logic_bench.unsynchronised_inputs(input_netlist(two), "top", ports) == []
    # logic after one flop, on either input
    one = two + [("$and", {"A": [10], "B": [5], "Y": [31]},
                  {"A": "input", "B": "input", "Y": "output"})]
    assert logic_bench.unsynchronised_inputs(input_netlist(one), "top", ports) == \
        ["early reaches a $and (A) after 1 flops"]
    one[-1] = ("$and", {"A": [5], "B": [11], "Y": [31]}, {"A": "input", "B": "input", "Y": "output"})
    assert logic_bench.unsynchronised_inputs(input_netlist(one), "top", ports) == \
        ["slip reaches a $and (B) after 1 flops"]
    # straight into a flop's enable is logic too
    en = two + [("$adffe", {"D": [5], "EN": [3], "Q": [32], "CLK": [1], "ARST": [9]},
                 {**FLOP_DIRS, "EN": "input"})]
    assert logic_bench.unsynchronised_inputs(input_netlist(en), "top", ports) == \
        ["slip reaches a $adffe (EN) after 0 flops"]
    for garbled in ({}, input_netlist([("$adff", {"D": [2]}, {})])):
        with pytest.raises(cl.BenchError):
            logic_bench.unsynchronised_inputs(garbled, "top", ports)
