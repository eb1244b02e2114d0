"""Block figures for the model read from ngspice logs, and the model bench's figures"""
import importlib.util
import math
import re
import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from lib import blockfig  # noqa: E402
from lib.blockfig import BlockError  # noqa: E402
from model import edges  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches/model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """
Circuit: model bench: kdl_b2
d_slow              =  1.010000e-09 targ=  2.210000e-09 trig=  1.200000e-09
d_fast              =  9.900000e-10 targ=  4.190000e-09 trig=  3.200000e-09
"""


def test_measures_read_values_and_targets():
    m = blockfig.measures(LOG)
    assert m["d_slow"] == 1.01e-9 and m["d_slow_targ"] == 2.21e-9 and m["d_slow_trig"] == 1.2e-9
    assert m["d_fast"] == 0.99e-9


def test_garbled_logs_fail():
    with pytest.raises(BlockError):
        blockfig.measures("")
    with pytest.raises(BlockError):
        blockfig.need(blockfig.measures("d_slow = 1e-9\n"), ["d_slow", "d_fast"], "line")
    with pytest.raises(BlockError):
        blockfig.need({"d_slow": math.nan}, ["d_slow"], "line")


def test_line_gain_known_answer_and_sign():
    m = blockfig.measures(LOG)
    f = blockfig.line_figures(m, 1e-9, t_step=2.6e-9)
    assert f["kdl_s_per_v"] == pytest.approx(20e-12 / 0.02)
    assert f["line_delay_s"] == pytest.approx(1e-9)
    swapped = dict(m, d_slow=m["d_fast"], d_fast=m["d_slow"])
    with pytest.raises(BlockError):
        blockfig.line_figures(swapped, 1e-9, t_step=2.6e-9)
    with pytest.raises(BlockError):            # edge 1 still in the line at the step
        blockfig.line_figures(m, 1e-9, t_step=2.0e-9)


def cp_measures(**over):
    m = dict(i_0=0.1e-6, i_up=20.1e-6, i_dn=-21.9e-6, q_step=-10.0e-15 + 0.1e-6 * 1.05e-9,
             v_before=0.39, v_after=0.41,
             i_fq_lo=5e-6, v_fq_lo=0.385, i_fq_hi=-5e-6, v_fq_hi=0.465,
             i_sq_hi=-4e-6, v_sq_hi=0.315, i_sq_lo=4e-6, v_sq_lo=0.235)
    m.update(over)
    return m


def test_charge_figures_known_answer():
    f = blockfig.charge_figures(cp_measures())
    assert f["icp_up_a"] == pytest.approx(20e-6)
    assert f["icp_dn_a"] == pytest.approx(22e-6)
    assert f["cloop_f"] == pytest.approx(500e-15)
    assert f["presets"]["fast_quarter"] == pytest.approx(0.425)
    assert f["preset_r_ohm"]["fast_quarter"] == pytest.approx(8e3)
    assert f["presets"]["slow_quarter"] == pytest.approx(0.275)
    assert f["preset_r_ohm"]["slow_quarter"] == pytest.approx(10e3)


def test_charge_figures_keep_the_sign_and_catch_garbage():
    # a pump wired the wrong way round: its up current is negative, kept for the model
    assert blockfig.charge_figures(cp_measures(i_up=-19.9e-6))["icp_up_a"] == pytest.approx(-20e-6)
    assert blockfig.charge_figures(cp_measures(i_dn=22.1e-6))["icp_dn_a"] == pytest.approx(-22e-6)
    with pytest.raises(BlockError):
        blockfig.charge_figures(cp_measures(i_up=0.1e-6, i_dn=0.1e-6))
    with pytest.raises(BlockError):
        blockfig.charge_figures(cp_measures(v_after=0.39))
    with pytest.raises(BlockError):
        blockfig.charge_figures(cp_measures(i_fq_lo=-6e-6))
    m = cp_measures()
    del m["i_sq_lo"]
    with pytest.raises(BlockError):
        blockfig.charge_figures(m)


def test_stage_deck_measures_every_band():
    body, slots, tstop = blockfig.stage_deck(0.35, list(range(16)), np.full(16, 100e-12))
    assert [s[0] for s in slots] == list(range(16))
    assert body.count(".meas tran r") == 16 and body.count(".meas tran f") == 16
    assert all(a < b < c for _, a, b, c in slots)
    assert tstop == pytest.approx(slots[-1][3])


def test_settled_delays_keep_only_settled_slots():
    slots = [(0, 0.1e-9, 0.4e-9, 0.7e-9), (1, 0.7e-9, 1.0e-9, 1.3e-9)]
    m = {"r0": 100e-12, "r0_targ": 0.55e-9, "f0": 90e-12, "f0_targ": 0.25e-9,
         "r1": 100e-12, "r1_targ": 1.295e-9, "f1": 90e-12, "f1_targ": 0.85e-9}
    assert blockfig.settled_delays(m, slots) == {0: 100e-12}
    m["f0_targ"] = 0.37e-9                     # fell too late before the rise
    assert blockfig.settled_delays(m, slots) == {}


class Start:
    def __init__(self, outcome, t_lock, locked=True):
        self.outcome, self.t_lock, self.locked = outcome, t_lock, locked


def test_cold_start_takes_the_latest_start_either_order():
    a, b = Start("true", 1.2e-6), Start("true", 2.5e-6)
    assert bench.cold_start_time([a, b], 6e-6) == pytest.approx(8.5e-6)
    assert bench.cold_start_time([b, a], 6e-6) == pytest.approx(8.5e-6)
    assert math.isnan(bench.cold_start_time([a, Start("true", 1e-6, locked=False)], 6e-6))
    assert math.isnan(bench.cold_start_time([a, Start("stuck", 1e-6)], 6e-6))
    assert math.isnan(bench.cold_start_time([], 6e-6))
    assert bench.false_locks([a, Start("harmonic", 1e-6), Start("stuck", 1e-6, False)]) == 2
    assert bench.false_locks([a, Start("true", 1e-6, locked=False)]) == 0


def test_search_band_is_the_slowest_early_band():
    v = np.array([0.20, 0.275, 0.425, 0.50])
    d = np.array([[(0.6 + 0.1 * k) * 1e-9] * 4 for k in range(16)])
    c = edges.BandCurves(v, d)
    assert bench.search_band(c, 1e-9, 0.425) == 3
    assert bench.search_band(c, 0.5e-9, 0.425) == 0


def pfd_measures(**over):
    m = dict(i_base=0.0, q_pairs=-1.2e-15, w_up=76e-12, w_dn=78e-12, w_up_trig=3.80e-9,
             w_dn_trig=3.80e-9, t_up=4.80e-9,
             t_dn=5.10e-9, t_slip=4.92e-9, slip_end=0.7, slip_quiet=0.0)
    m.update(over)
    return m


def test_pfd_figures_known_answer_and_sense():
    f = blockfig.pfd_figures(pfd_measures(), 2e-9, 0.35, 4.7e-9)
    assert f["overlap_s"] == pytest.approx(76e-12)
    assert f["charge_c"] == pytest.approx(-0.6e-15)
    assert f["slip_s"] == pytest.approx(120e-12)
    assert f["sense"] == 1
    # the same late edge giving the long dn pulse: the PFD is wired the wrong way round
    f = blockfig.pfd_figures(pfd_measures(t_up=5.10e-9, t_dn=4.80e-9), 2e-9, 0.35, 4.7e-9)
    assert f["sense"] == -1 and f["slip_s"] == pytest.approx(120e-12)
    # the baseline current over the window is taken off
    f = blockfig.pfd_figures(pfd_measures(i_base=0.1e-6), 2e-9, 0.35, 4.7e-9)
    assert f["charge_c"] == pytest.approx(-0.7e-15)


def test_pfd_without_pulses_at_zero_error():
    # the zero-error measure found only the late cycle's long pulse
    f = blockfig.pfd_figures(pfd_measures(w_up=340e-12, w_up_trig=4.8e-9), 2e-9, 0.35, 4.7e-9)
    assert f["up_s"] == 0
    m = pfd_measures()
    del m["w_up"], m["w_dn"], m["t_dn"]
    f = blockfig.pfd_figures(m, 2e-9, 0.35, 4.7e-9)
    assert f["overlap_s"] == 0 and f["sense"] == 1
    m = pfd_measures()
    del m["t_up"], m["t_dn"]
    with pytest.raises(BlockError):
        blockfig.pfd_figures(m, 2e-9, 0.35, 4.7e-9)


def test_pfd_figures_fail_on_a_bad_run():
    with pytest.raises(BlockError):
        blockfig.pfd_figures(pfd_measures(slip_quiet=0.7), 2e-9, 0.35, 4.7e-9)
    with pytest.raises(BlockError):
        blockfig.pfd_figures(pfd_measures(slip_end=0.0), 2e-9, 0.35, 4.7e-9)
    with pytest.raises(BlockError):
        blockfig.pfd_figures(pfd_measures(t_slip=4.7e-9), 2e-9, 0.35, 4.7e-9)
    m = pfd_measures()
    del m["q_pairs"]
    with pytest.raises(BlockError):
        blockfig.pfd_figures(m, 2e-9, 0.35, 4.7e-9)


def gain_measures(**over):
    m = dict(e_lo=-10e-12, q_lo=-0.30e-15, e_hi=10e-12, q_hi=0.20e-15)
    m.update(over)
    return m


def test_charge_gain_known_answer_and_sign():
    # 0.5 fC over 20 ps of phase error: 25 uA
    assert blockfig.charge_gain(gain_measures()) == pytest.approx(25e-6, rel=1e-12)
    # up and dn swapped: the late edge gives the negative charge, the gain keeps its sign
    swapped = gain_measures(q_lo=0.20e-15, q_hi=-0.30e-15)
    assert blockfig.charge_gain(swapped) == pytest.approx(-25e-6, rel=1e-12)


def test_charge_gain_catches_garbage():
    with pytest.raises(BlockError):
        blockfig.charge_gain({k: v for k, v in gain_measures().items() if k != "q_hi"})
    with pytest.raises(BlockError):
        blockfig.charge_gain(gain_measures(q_lo=math.nan))
    with pytest.raises(BlockError):            # the two cycles at one phase error
        blockfig.charge_gain(gain_measures(e_lo=10e-12))
    with pytest.raises(BlockError):            # late and early read the wrong way round
        blockfig.charge_gain(gain_measures(e_lo=10e-12, e_hi=-10e-12))
    with pytest.raises(BlockError):
        blockfig.charge_gain(gain_measures(q_hi=-0.30e-15))


def test_loop_gain_known_answer_and_sign():
    assert blockfig.loop_gain(2.2e-9, 25e-6, 500e-15) == pytest.approx(0.11, rel=1e-12)
    assert blockfig.loop_gain(2.2e-9, -25e-6, 500e-15) == pytest.approx(-0.11, rel=1e-12)
    for bad in ((0.0, 25e-6, 500e-15), (2.2e-9, 0.0, 500e-15), (2.2e-9, 25e-6, -500e-15),
                (2.2e-9, math.nan, 500e-15), (math.nan, 25e-6, 500e-15)):
        with pytest.raises(BlockError):
            blockfig.loop_gain(*bad)


def test_line_deck_carries_the_whole_decks_tap_loads():
    body, t_step, tstop = blockfig.line_deck(5, 0.38, 1e-9)
    assert "Xs0 rline t0 " in body
    for k in range(9):
        assert f"Np_t{k} " in body and f"Xtl_t{k} t{k} " in body
        assert f"Npfd_t{k} " in body and body.count(f" t{k} vdd vdd pmos_rvt nfin=2 ") == 2
    assert 0 < t_step < tstop


def test_pfd_deck_reads_whole_periods_either_side_of_zero():
    body, tstop, window, late_from = blockfig.pfd_deck(5, 0.38, 1e-9)
    spans = {}
    for name in ("q_lo", "q_hi"):
        line = next(l for l in body.splitlines() if l.startswith(f".meas tran {name} integ"))
        a, b = (float(x) for x in re.findall(r"(?:from|to)=([0-9.e+-]+)", line))
        spans[name] = (a, b)
        assert b - a == pytest.approx(1e-9)
    assert spans["q_lo"][1] <= spans["q_hi"][0] < late_from < tstop
    assert body.count(".meas tran e_lo ") == 1 and body.count(".meas tran e_hi ") == 1


class FakeRun:
    """Canned logs for the line, cp and pfd decks of measure_beta."""

    def __init__(self, pfd_log):
        self.pfd_log = pfd_log

    def __call__(self, name, body):
        if name.startswith("kdl"):
            return ("d_slow = 1.011e-09 targ= 2.0e-09 trig= 1.0e-09\n"
                    "d_fast = 0.967e-09 targ= 4.0e-09 trig= 3.0e-09\n")
        if name.startswith("icp"):
            return "".join(f"{k} = {v!r}\n" for k, v in cp_measures().items())
        return self.pfd_log


def pfd_log(**over):
    m = pfd_measures(**gain_measures(**over))
    m.update(w_up_trig=3.8e-9, w_dn_trig=3.8e-9)
    return "".join(f"{k} = {v!r}\n" for k, v in m.items() if not k.endswith("_trig"))


def test_measure_beta_takes_the_charge_gain_not_the_dc_current():
    # K_DL 44 ps / 20 mV = 2.2 ns/V, dQ/de 25 uA, Cloop 500 fF: 0.11; the DC currents
    # (20 and 22 uA) would give 0.0924
    f = blockfig.measure_beta(FakeRun(pfd_log()), 5, 0.38, 1e-9, 0.7)
    assert f["kdl_s_per_v"] == pytest.approx(2.2e-9)
    assert f["dqde_a"] == pytest.approx(25e-6)
    assert f["beta"] == pytest.approx(0.11, rel=1e-9)
    assert f["icp_a"] == pytest.approx(21e-6)
    swapped = blockfig.measure_beta(FakeRun(pfd_log(q_lo=0.20e-15, q_hi=-0.30e-15)), 5, 0.38,
                                    1e-9, 0.7)
    assert swapped["beta"] == pytest.approx(-0.11, rel=1e-9)
    with pytest.raises(BlockError):
        blockfig.measure_beta(FakeRun(pfd_log().replace("q_hi", "q_xx")), 5, 0.38, 1e-9, 0.7)


def test_first_verdict_reads_the_first_attempt_only():
    from model import edges
    s = edges.Start(band=8, vctrl=0.2, fref=1e9)
    s.log = [("direct start", 8, 0.2), ("lock test", 8, "harmonic"), ("search", 3),
             ("lock test", 3, "true")]
    assert bench.first_verdict(s) == "code harmonic"
    s.log = [("direct start", 2, 0.5), ("dn held", 2), ("lock test", 3, "true")]
    assert bench.first_verdict(s) == "dn held"
    s.log = [("direct start", 5, 0.5), ("lock test", 5, "true")]
    assert bench.first_verdict(s) == "locked"
    for log in ([], [("search", 3)], [("direct start", 5, 0.5)],
                [("direct start", 5, 0.5), ("probe fast quarter", 5, True)]):
        s.log = log
        with pytest.raises(blockfig.BlockError):
            bench.first_verdict(s)
