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
from model import edges  # noqa: E402

T = 1e-9
LSB = T / 4096

_spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches/logic.py"))
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)


# --- fl_detect codes ---------------------------------------------------------------------

def test_fl_code_true_lock_and_the_false_states():
    assert cl.fl_code(T, T) == 0b0111                      # true lock
    assert cl.fl_code(0.5 * T, T) == 0b0101                # stuck: t8 + dA before ref
    assert cl.fl_code(2.0 * T, T) & 0b0101 == 0b0001       # harmonic: taps out of order
    assert cl.fl_code(1.5 * T, T) & 0b0101 == 0b0001
    # the stuck edge sits at 1 - dA: a factor of two in dA moves it
    assert cl.fl_code(0.75 * T, T) == 0b0111
    assert cl.fl_code(0.75 * T, T, d_a=0.14e-9) == 0b0101
    # the code depends on D / T only through the fixed delays
    assert cl.fl_code(0.7 / 1.2e9, 1 / 1.2e9) == 0b0111
    assert cl.fl_code(0.7 / 0.7e9, 1 / 0.7e9) == 0b0101


def test_fl_code_off_and_garbled():
    assert cl.fl_code(T, T, en=False) == 0
    assert cl.fl_code(None, T) == 0
    for delay, tref in ((float("nan"), T), (-T, T), (T, 0.0), (T, float("inf"))):
        with pytest.raises(cl.BenchError):
            cl.fl_code(delay, tref)


# --- the BBPD flag ---------------------------------------------------------------------------

def test_bbpd_long_sign_and_edge():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[3] = 1e-12                     # tap 3 late: S_2 long, S_3 short
    assert cl.bbpd_long(tap, codes, 128, 2, LSB, T) is True
    assert cl.bbpd_long(tap, codes, 128, 3, LSB, T) is False
    tap[3], tap[2] = 0.0, 1e-12        # the other order: S_2 short, S_1 long
    assert cl.bbpd_long(tap, codes, 128, 2, LSB, T) is False
    assert cl.bbpd_long(tap, codes, 128, 1, LSB, T) is True


def test_bbpd_long_replica_code_and_offset():
    codes = np.full(8, 128)
    tap = np.zeros(8)
    tap[1] = 3 * LSB                   # S_0 three LSB long
    assert cl.bbpd_long(tap, codes, 130, 0, LSB, T)            # T_rep two LSB longer
    assert not cl.bbpd_long(tap, codes, 132, 0, LSB, T)        # four: the flag drops
    # an offset of 1.5 LSB against one of 3 LSB: a factor of two either way shows
    assert cl.bbpd_long(tap, codes, 128, 0, LSB, T, offset=1.5 * LSB)
    assert not cl.bbpd_long(tap, codes, 128, 0, LSB, T, offset=3.5 * LSB)
    # a higher code on tap 1 delays it further: S_0 longer still
    codes[1] = 131
    assert cl.bbpd_long(tap, codes, 133, 0, LSB, T)
    with pytest.raises(cl.BenchError):
        cl.bbpd_long(tap, codes, 128, 8, LSB, T)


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
