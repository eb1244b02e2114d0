"""Figure arithmetic of the offset bench"""
import numpy as np
import pytest

import offset as o


def ramp_pulses(t, starts, width, vdd=0.7, edge=10e-12):
    """Trapezoid pulses 0 -> vdd with linear edges; each high for `width` at mid-edge."""
    v = np.zeros_like(t)
    for s in starts:
        v = np.maximum(v, np.clip((t - (s - edge / 2)) / edge, 0, 1) *
                       np.clip(((s + width + edge / 2) - t) / edge, 0, 1))
    return vdd * v


def test_crossings_rising_and_falling():
    t = np.linspace(0, 1e-9, 1001)
    v = ramp_pulses(t, [200e-12], 300e-12)
    assert o.crossings(t, v, 0.35) == pytest.approx([200e-12], abs=1e-15)
    assert o.crossings(t, v, 0.35, rising=False) == pytest.approx([500e-12], abs=1e-15)


def test_charge_of_a_known_current():
    t = np.linspace(0, 1e-9, 501)
    i = np.where((t > 0.3e-9) & (t < 0.5e-9), 20e-6, 0.0)
    assert o.charge(t, i, 0.1e-9, 0.9e-9) == pytest.approx(20e-6 * 0.2e-9, rel=0.02)
    assert o.charge(t, np.full_like(t, 1e-6), 0.25e-9, 0.75e-9) == pytest.approx(0.5e-15)


def test_charge_window_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(o.BenchError):
        o.charge(t, np.zeros_like(t), 0.5e-9, 1.5e-9)


@pytest.mark.parametrize("a, b", [(300e-12, 330e-12), (330e-12, 300e-12)])
def test_both_high_is_the_overlap_in_either_order(a, b):
    t = np.linspace(0, 1e-9, 20001)
    x = ramp_pulses(t, [a], 60e-12)
    y = ramp_pulses(t, [b], 60e-12)
    assert o.both_high(t, x, y, 0.35, 0.1e-9, 0.9e-9) == pytest.approx(30e-12, abs=0.2e-12)


def test_zero_phase_of_a_line():
    # 30 uA, zero at -1.5 ps
    p = [-8e-12, 8e-12]
    q = [30e-6 * (x + 1.5e-12) for x in p]
    zero, slope = o.zero_phase(p, q)
    assert zero == pytest.approx(-1.5e-12, abs=1e-16)
    assert slope == pytest.approx(30e-6)
    # the points in the other order give the same
    assert o.zero_phase(p[::-1], q[::-1])[0] == pytest.approx(-1.5e-12, abs=1e-16)


def test_zero_phase_rejects_a_swapped_sign_and_bad_input():
    with pytest.raises(o.BenchError):
        o.zero_phase([-8e-12, 8e-12], [0.3e-15, -0.2e-15])
    with pytest.raises(o.BenchError):
        o.zero_phase([1e-12], [1e-16])
    with pytest.raises(o.BenchError):
        o.zero_phase([1e-12, 1e-12], [1e-16, 2e-16])
    with pytest.raises(o.BenchError):
        o.zero_phase([1e-12, float("nan")], [1e-16, 2e-16])


def test_mismatch_is_signed_and_relative_to_the_mean():
    m = o.mismatch_pct([31e-6, 30e-6], [30e-6, 31e-6])
    assert m == pytest.approx([200 / 61, -200 / 61])
    with pytest.raises(o.BenchError):
        o.mismatch_pct([30e-6], [-30e-6])
    with pytest.raises(o.BenchError):
        o.mismatch_pct([30e-6, 1e-6], [30e-6])


@pytest.mark.parametrize("values", [[0.5, -1.7, 1.2], [1.2, -1.7, 0.5]])
def test_worst_keeps_the_sign(values):
    assert o.worst(values) == -1.7
    assert o.worst([-0.4, 0.9]) == 0.9
    with pytest.raises(o.BenchError):
        o.worst([])


def test_read_data_columns_and_failures(tmp_path):
    f = tmp_path / "x.dat"
    f.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    t, (a, b) = o.read_data(str(f), 2)
    assert list(t) == [0, 1e-12] and list(a) == [1, 3] and list(b) == [2, 4]
    with pytest.raises(o.BenchError):
        o.read_data(str(f), 3)
    with pytest.raises(o.BenchError):
        o.read_data(str(tmp_path / "missing.dat"), 1)


@pytest.mark.parametrize("line", [
    "Error: measure  q  trig(TARG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "run simulation(s) aborted",
    "Error: no such vector xpfd.nd",
])
def test_check_log_catches_an_abort(line):
    with pytest.raises(o.BenchError):
        o.check_log("Circuit: x\n" + line + "\nngspice-45 done\n", "x")


def test_check_log_passes_a_clean_log():
    o.check_log("Circuit: x\nNote: Starting source stepping\nngspice-45 done\n", "x")


def test_pick_band():
    d = {0: 100e-12, 8: 180e-12, 15: 250e-12}
    band, delay = o.pick_band(d, 8 * 140e-12)
    assert band == 4 and delay == pytest.approx(140e-12)
    assert o.pick_band(d, 8 * 50e-12)[0] == 0
    assert o.pick_band(d, 8 * 400e-12)[0] == 15
    with pytest.raises(o.BenchError):
        o.pick_band({0: 100e-12, 8: 90e-12, 15: 250e-12}, 1e-9)
    with pytest.raises(o.BenchError):
        o.pick_band({0: 100e-12, 15: 250e-12, 20: 300e-12}, 1e-9)


RAW = """Title: x
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xcp.vpg)\tvoltage
\t2\tv(n.xcp.npsrc#di)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.7
\t0.41
\t0.69
\t-1e-4
"""


def test_read_op_keeps_node_voltages_only(tmp_path):
    f = tmp_path / "op.raw"
    f.write_text(RAW)
    assert o.read_op(str(f)) == {"vdd": 0.7, "xcp.vpg": 0.41}


def test_read_op_fails_on_a_garbled_file(tmp_path):
    f = tmp_path / "op.raw"
    f.write_text(RAW.replace(" 0\t0.7", " 0\tgarbage"))
    with pytest.raises(o.BenchError):
        o.read_op(str(f))
    with pytest.raises(o.BenchError):
        o.read_op(str(tmp_path / "none.raw"))


def test_cycles_on_known_waveforms():
    """t0 edges at 0.3, 1.3, 2.3 ns; t8 edges 5 ps late, then 5 ps early; pulses of
    30 uA into vctrl whose width difference is the phase error plus 2 ps."""
    period = 1e-9
    t = np.linspace(0, 2.8e-9, 28001)
    e0 = [0.3e-9, 1.3e-9, 2.3e-9]
    phases = [5e-12, -5e-12]
    v0 = ramp_pulses(t, e0, 0.5e-9)
    v8 = ramp_pulses(t, [e0[k + 1] + phases[k] for k in range(2)], 0.5e-9)
    up = ramp_pulses(t, [e0[1] + 0.05e-9, e0[2] + 0.05e-9], 25e-12)
    dn = ramp_pulses(t, [e0[1] + 0.05e-9, e0[2] + 0.05e-9], 25e-12)
    i = np.zeros_like(t)
    for k in range(2):
        a = e0[k + 1] + 0.05e-9
        w_up = 25e-12 + max(phases[k], 0) + 2e-12
        w_dn = 25e-12 + max(-phases[k], 0)
        i += np.where((t >= a) & (t < a + w_up), 30e-6, 0)
        i -= np.where((t >= a) & (t < a + w_dn), 30e-6, 0)
    res = o.cycles(t, v0, v8, i, up, dn, 0.7, period, 2)
    assert [r[0] for r in res] == pytest.approx(phases, abs=1e-15)
    assert [r[1] for r in res] == pytest.approx([30e-6 * 7e-12, -30e-6 * 3e-12], rel=0.02)
    assert [r[2] for r in res] == pytest.approx([25e-12, 25e-12], abs=0.2e-12)
    zero, _ = o.zero_phase([r[0] for r in res], [r[1] for r in res])
    assert zero == pytest.approx(-2e-12, abs=0.1e-12)


def test_cycles_fail_on_a_missing_edge():
    t = np.linspace(0, 2.8e-9, 2801)
    v0 = ramp_pulses(t, [0.3e-9, 1.3e-9], 0.5e-9)
    v8 = ramp_pulses(t, [1.3e-9], 0.5e-9)
    z = np.zeros_like(t)
    with pytest.raises(o.BenchError):
        o.cycles(t, v0, v8, z, z, z, 0.7, 1e-9, 2)


def test_device_capacitance():
    sc = {"cap_scale": 1.2, "wire_scale": 1.0}
    passive = o.CLOOP * 1.2 + 1.0e-15 * 1.2
    assert o.device_capacitance(passive + 2.3e-15, sc) == pytest.approx(2.3e-15)
    with pytest.raises(o.BenchError):
        o.device_capacitance(passive - 1e-15, sc)
    with pytest.raises(o.BenchError):
        o.device_capacitance(-600e-15, sc)


def test_header_scales():
    h = "* ss\n.param vdd=0.665\n.param cap_scale=1.2\n.param wire_scale=1.0\n"
    assert o.header_scales(h) == {"cap_scale": 1.2, "wire_scale": 1.0}
    with pytest.raises(o.BenchError):
        o.header_scales("* ss\n.param vdd=0.665\n")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(o.BenchError):
        o.Bench()
