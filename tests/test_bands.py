"""Bench bands: figure arithmetic, schedule and log checks"""
import math

import pytest

import bands


# overlap and coverage

def test_overlap_known_answer():
    # spans 1.0-1.5 and 1.2-1.8 ns share 0.3 ns of the narrower 0.5 ns
    ov = bands.overlaps({0: (1.0e-9, 1.5e-9), 1: (1.2e-9, 1.8e-9)})
    assert ov == pytest.approx([60.0])


def test_overlap_gap_is_negative():
    ov = bands.overlaps({0: (1.0e-9, 1.2e-9), 1: (1.3e-9, 1.6e-9)})
    assert ov == pytest.approx([-50.0])


def test_overlap_in_code_order_whatever_the_dict_order():
    span = {2: (1.4e-9, 2.0e-9), 0: (1.0e-9, 1.5e-9), 1: (1.2e-9, 1.8e-9)}
    assert bands.overlaps(span) == pytest.approx([60.0, 400 / 6])


def test_overlap_of_a_band_that_does_not_tune():
    assert bands.overlaps({0: (1.5e-9, 1.0e-9), 1: (1.2e-9, 1.8e-9)}) == [-100.0]


def test_coverage_picks_the_extremes_in_either_order():
    a = {0: (0.5e-9, 0.8e-9), 1: (0.6e-9, 2.0e-9), 2: (0.7e-9, 1.9e-9)}
    b = {0: (0.7e-9, 1.9e-9), 1: (0.6e-9, 2.0e-9), 2: (0.5e-9, 0.8e-9)}
    assert bands.coverage(a) == (0.5e-9, 2.0e-9)
    assert bands.coverage(b) == (0.5e-9, 2.0e-9)


def test_fout_is_four_over_the_line_delay():
    assert bands.fout_ghz(1e-9) == pytest.approx(4.0)
    assert bands.fout_ghz(0.5e-9) == pytest.approx(8.0)


def test_lock_point_is_the_slowest_band_early_at_the_fast_quarter():
    span = {0: (0.80e-9, 1.20e-9), 1: (0.95e-9, 1.40e-9), 2: (1.10e-9, 1.60e-9)}
    k, late, v = bands.lock_point(span, 1e-9)
    assert (k, late) == (1, True)
    want = 0.425 - 0.15 * math.log(1 / 0.95) / math.log(1.40 / 0.95)
    assert v == pytest.approx(want)
    assert 0.275 < v < 0.425


def test_lock_point_without_an_early_band():
    assert bands.lock_point({0: (1.1e-9, 1.5e-9)}, 1e-9) == (None, False, None)


def test_lock_point_early_band_not_late():
    assert bands.lock_point({0: (0.5e-9, 0.9e-9)}, 1e-9) == (0, False, None)


# ngspice logs

LOG = """Circuit: bands
d_0                 =  4.695000e-10 targ=  1.069500e-09 trig=  6.000000e-10
icn_0               =  -3.970000e-05
d_1                 =  7.093000e-10 targ=  3.000000e-09 trig=  2.290700e-09
Transient timepoints = 1234
"""


def test_parse_measures_reads_values_and_targets():
    res = bands.parse_measures(LOG)
    assert res["d_0"] == pytest.approx(4.695e-10)
    assert res["d_0_targ"] == pytest.approx(1.0695e-9)
    assert res["icn_0"] == pytest.approx(-3.97e-5)
    assert "transient" not in res


def test_parse_measures_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        bands.parse_measures("d_0 = 4.69e-10x targ= 1e-9\n")


def test_misses_catches_absent_late_and_bad_edges():
    plan = [dict(end=1.1e-9, g=0.5e-9), dict(end=3.01e-9, g=0.7e-9),
            dict(end=5e-9, g=1e-9), dict(end=6e-9, g=1e-9)]
    res = bands.parse_measures(LOG)            # d_0 in time, d_1 leaves t8 at 3.0 ns
    res["d_3"], res["d_3_targ"] = float("nan"), 5.5e-9
    assert bands.misses(res, plan) == [1, 2, 3]
    plan[1]["end"] = 3.0e-9 + bands.T_GUARD + 1e-12
    assert bands.misses(res, plan) == [2, 3]


def test_run_failed_tells_a_crash_from_a_missed_measure():
    assert bands.run_failed("Error: measure  d_3  (TRIG) : out of interval\n") == []
    assert bands.run_failed("doAnalyses: TRAN:  Timestep too small; trouble with node xbias.pa\n")
    assert bands.run_failed("Error: no such vector v(t9)\n")


# schedule and deck

def test_band_items_alternate_the_order_of_the_quarter_points():
    guess = {k: {bands.Q_FAST: 1.0, bands.Q_SLOW: 2.0} for k in (1, 2, 3)}
    items = bands.band_items([1, 2, 3], guess)
    assert [(k, v) for k, v, _ in items] == [
        (1, 0.425), (1, 0.275), (2, 0.275), (2, 0.425), (3, 0.425), (3, 0.275)]


def test_schedule_keeps_edges_apart_and_the_bias_settled():
    g = {k: {bands.Q_FAST: 0.5e-9 * (1 + 0.2 * k), bands.Q_SLOW: 0.75e-9 * (1 + 0.2 * k)}
         for k in range(4)}
    plan = bands.schedule(bands.band_items(range(4), g))
    assert plan[0]["rise"] == bands.T_START and plan[0]["fall"] is None
    for a, b in zip(plan, plan[1:]):
        assert b["step"] == a["end"]
        assert a["end"] >= a["rise"] + a["g"]
        assert b["fall"] >= a["rise"] + bands.LEAD * a["g"] - 1e-18
        assert b["rise"] >= b["fall"] + bands.LEAD * b["g"] - 1e-18
        if b["band"] != a["band"]:
            assert b["fall"] >= b["step"]              # the band steps while the line is high
        if b["v"] != a["v"]:
            assert b["rise"] >= b["step"] + bands.S_BIAS - 1e-18


def test_deck_sets_the_band_bits_and_control_voltage():
    plan = bands.schedule([(3, 0.425, 0.6e-9), (4, 0.425, 0.7e-9)])
    text = bands.deck(plan, "h.spice", "n.spice", 0.7, "10p")
    lines = {l.split()[0]: l for l in text.splitlines() if l[:1] == "V"}
    t = plan[1]["step"]
    assert lines["Vb0"].endswith(f"PWL(0.000000e+00 0.7 {t:.6e} 0.7 {t + bands.EDGE:.6e} 0)")
    assert lines["Vb2"].endswith(f"PWL(0.000000e+00 0 {t:.6e} 0 {t + bands.EDGE:.6e} 0.7)")
    assert lines["Vb3"].endswith("PWL(0.000000e+00 0)")
    assert lines["Vc"].endswith("PWL(0.000000e+00 0.425)")
    assert "{200*res_scale}" in text and "tran 1p" in text and " uic" in text


def test_env_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as e:
        bands.env("SIGNOFF_VDD")
    assert e.value.code == 1


# runs that must fail

class Done:
    def __init__(self, text, code=0):
        self.stdout, self.stderr, self.returncode = text, "", code


def fake_ngspice(monkeypatch, text, code=0):
    calls = []

    def run(cmd, **kw):
        calls.append(cmd)
        return Done(text, code)
    monkeypatch.setattr(bands.subprocess, "run", run)
    return calls


ITEMS = [(0, bands.Q_FAST, 0.5e-9), (0, bands.Q_SLOW, 0.7e-9)]


def test_a_crashed_run_fails_after_the_shorter_step(monkeypatch, tmp_path):
    calls = fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small\n"
                                      "Transient timepoints = 12\n")
    with pytest.raises(SystemExit):
        bands.simulate("t", ITEMS, str(tmp_path), "h", "n", 0.7, dict(steps=0, sim=0.0))
    assert len(calls) == len(bands.TMAX)


def test_a_run_without_its_measures_fails(monkeypatch, tmp_path):
    calls = fake_ngspice(monkeypatch, "Transient timepoints = 12\n")
    with pytest.raises(SystemExit):
        bands.simulate("t", ITEMS, str(tmp_path), "h", "n", 0.7, dict(steps=0, sim=0.0))
    assert len(calls) == bands.RETRIES + 1


def test_a_garbled_measure_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "d_0 = 4.1e-10?? targ= 1e-9\nTransient timepoints = 12\n")
    with pytest.raises(ValueError):
        bands.simulate("t", ITEMS, str(tmp_path), "h", "n", 0.7, dict(steps=0, sim=0.0))


def test_a_good_run_returns_every_measure(monkeypatch, tmp_path):
    plan = bands.schedule(ITEMS)
    text = "Transient timepoints = 12\n"
    for m, p in enumerate(plan):
        d = 0.9 * p["g"]
        text += (f"d_{m} = {d:.6e} targ= {p['rise'] + d:.6e}\nicn_{m} = -2e-05\n"
                 f"icp_{m} = 2e-05\nvbn_{m} = 0.45\nvbp_{m} = 0.3\n")
    fake_ngspice(monkeypatch, text)
    tally = dict(steps=0, sim=0.0)
    res = bands.simulate("t", ITEMS, str(tmp_path), "h", "n", 0.7, tally)
    assert res[(0, bands.Q_SLOW)]["d"] == pytest.approx(0.63e-9)
    assert tally["steps"] == 12 and tally["sim"] == pytest.approx(plan[-1]["end"])
