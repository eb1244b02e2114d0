"""Loop bench figures"""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import loop
from conftest import ROOT

T = 1e-9


# --- crossings and data files ---------------------------------------------------------------

def test_crossings_interpolate():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (t - 0.123e-9))
    up = loop.crossings(t, v, 0.35)
    down = loop.crossings(t, v, 0.35, rising=False)
    assert len(up) == 10 and len(down) == 10
    assert np.allclose(up - np.floor(up * 1e9) * 1e-9, 0.123e-9, atol=1e-14)
    assert np.allclose(down - up, 0.5e-9, atol=1e-14)


def test_read_data(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{i}e-12 {i * 0.1} {i}e-12 {i * 0.2}\n" for i in range(5)))
    t, (a, b) = loop.read_data(str(good), 2)
    assert t[-1] == 4e-12 and b[-1] == pytest.approx(0.8)


@pytest.mark.parametrize("text", ["", "1e-12 0.1 1e-12\n2e-12 0.2 2e-12\n",
                                  "1e-12 0.1 1e-12 0.2\n2e-12 x 2e-12 0.3\n",
                                  "2e-12 0.1 2e-12 0.2\n1e-12 0.2 1e-12 0.3\n"])
def test_read_data_garbled_fails(tmp_path, text):
    bad = tmp_path / "bad.dat"
    bad.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.read_data(str(bad), 2)


def test_read_data_missing_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_data(str(tmp_path / "none.dat"), 2)


# --- reference schedule -------------------------------------------------------------------

def test_reference_step_moves_only_later_edges():
    plain = loop.reference_rises(10, T)
    step = loop.reference_rises(10, T, step_at=4, step=20e-12)
    assert np.allclose(step[:5], plain[:5], rtol=0, atol=1e-18)
    assert np.allclose(np.diff(step)[:4], T, rtol=0, atol=1e-18)
    assert np.allclose(np.diff(step)[4:], T + 20e-12, rtol=0, atol=1e-18)


def test_clock_points_after_a_stop():
    rises = loop.reference_rises(6, T, step_at=3, step=20e-12)
    pts = loop.clock_points(rises, 0.7, after=rises[3] + 0.75 * T)
    times = [t for t, v in pts]
    assert times[:2] == [0.0, rises[3] + 0.75 * T]
    assert np.all(np.diff(times) > 0)
    # next rise, then high for half the stepped period
    assert pts[2] == (rises[4], 0.0)
    assert pts[4][0] - pts[2][0] == pytest.approx((T + 20e-12) / 2, abs=1e-18)


# --- pairing ----------------------------------------------------------------------------------

def test_pair_errors_sign_and_order():
    rises = 1e-9 + T * np.arange(6)
    e0 = rises + 25e-12
    err_true = np.array([-100e-12, -60e-12, 30e-12, 5e-12, 0.0])
    e8 = e0[1:] + err_true
    assert np.allclose(loop.pair_errors(e0, e8, rises, T), err_true, rtol=0, atol=1e-18)


def test_pair_errors_extra_edge_fails():
    rises = 1e-9 + T * np.arange(6)
    e0 = rises + 25e-12
    e8 = np.sort(np.append(e0[1:] - 10e-12, e0[2] + 400e-12))  # a runt on t8
    with pytest.raises(loop.BenchError):
        loop.pair_errors(e0, e8, rises, T)


def test_pair_errors_t0_off_the_reference_fails():
    rises = 1e-9 + T * np.arange(6)
    e0 = rises - 5e-12
    with pytest.raises(loop.BenchError):
        loop.pair_errors(e0, e0[1:], rises, T)


# --- settling test and lock error ---------------------------------------------------------

def test_settling_test():
    err = 105e-12 * 0.89 ** np.arange(80)
    figs = [loop.settle_figure(err[:n]) for n in range(10, 80)]
    first = 10 + next(i for i, f in enumerate(figs) if f <= 0.5e-12)
    # the mean of five falls 0.5 ps below the five before once e is near 0.8 ps
    assert 44 <= first <= 48
    assert not loop.settled(err[:first - 1]) and loop.settled(err[:first])
    # a settled offset is settled; a slow ramp is not
    assert loop.settled(np.full(12, 3e-12))
    assert not loop.settled(np.arange(12) * 0.2e-12)


def test_settling_test_needs_ten_cycles():
    with pytest.raises(loop.BenchError):
        loop.settle_figure(np.zeros(9))
    assert not loop.settled(np.zeros(9))


@pytest.mark.parametrize("last", [[3e-12, -4e-12], [-4e-12, 3e-12]])
def test_lock_error_takes_the_largest_magnitude(last):
    err = np.concatenate([[50e-12], np.zeros(8), last])
    assert loop.lock_error(err) == pytest.approx(4e-12)


# --- bandwidth ---------------------------------------------------------------------------------

def first_order(beta, n):
    """Step response shape of e[n+1] = e[n] - beta e[n]: (1 - beta)^n."""
    return (1 - beta) ** np.arange(n)


def with_latency(beta, n):
    """The same loop whose correction lands one cycle later: s[n+1] = s[n] - beta s[n-1]."""
    s = [1.0, 1.0]
    while len(s) < n:
        s.append(s[-1] - beta * s[-2])
    return np.array(s[:n])


def exact_3db_mhz(num, den, fref=1e9):
    """-3 dB of H(z) = num(z^-1) / den(z^-1), polynomial coefficients in z^-1, on a fine
    grid: the reference for the bench's fit."""
    f = np.linspace(1e3, fref / 2, 2_000_001)
    zi = np.exp(-2j * np.pi * f / fref)
    h = np.abs(np.polyval(num[::-1], zi) / np.polyval(den[::-1], zi))
    return f[np.argmax(h < 2 ** -0.5)] / 1e6


@pytest.mark.parametrize("beta", [0.04, 0.3])
@pytest.mark.parametrize("step", [5e-12, 20e-12])
def test_bandwidth_first_order(beta, step):
    # H = beta z^-1 / (1 - (1 - beta) z^-1)
    want = exact_3db_mhz([0, beta], [1, -(1 - beta)])
    got = loop.small_signal_bw(-step * first_order(beta, 14), step, 1e9)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.005)
    assert got["bw_transform_mhz"] == pytest.approx(want, rel=0.005)
    assert got["decay"] == pytest.approx(1 - beta, abs=1e-4)


@pytest.mark.parametrize("beta", [0.04, 0.2])
@pytest.mark.parametrize("step", [5e-12, 20e-12])
def test_bandwidth_with_a_cycle_of_latency(beta, step):
    # H = beta z^-2 / (1 - z^-1 + beta z^-2): the first cycle removes nothing
    want = exact_3db_mhz([0, 0, beta], [1, -1, beta])
    got = loop.small_signal_bw(-step * with_latency(beta, 14), step, 1e9)
    assert got["first_cycle"] == pytest.approx(1.0)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.03)
    assert got["bw_transform_mhz"] == pytest.approx(want, rel=0.01)


@pytest.mark.parametrize("beta", [0.04, 0.2])
def test_bandwidth_catches_a_factor_of_two(beta):
    # the same decay every second cycle is about twice the bandwidth
    once = loop.small_signal_bw(-5e-12 * first_order(beta, 14), 5e-12, 1e9)["bw_mhz"]
    twice = loop.small_signal_bw(-5e-12 * first_order(beta, 28)[::2], 5e-12, 1e9)["bw_mhz"]
    assert 1.8 < twice / once < 2.2


def test_bandwidth_noisy_tail():
    rng = np.random.default_rng(7)
    want = exact_3db_mhz([0, 0, 0.15], [1, -1, 0.15])
    resp = -5e-12 * with_latency(0.15, 14) + rng.normal(0, 0.1e-12, 14)
    got = loop.small_signal_bw(resp, 5e-12, 1e9)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.1)
    assert got["bw_transform_mhz"] == pytest.approx(want, rel=0.1)
    assert got["decay_rms_ps"] < 0.2


@pytest.mark.parametrize("resp", [5e-12 * first_order(0.2, 14),         # wrong sign
                                  -2.5e-12 * first_order(0.2, 14),      # half the step
                                  -5e-12 * first_order(0.2, 4),         # too short
                                  -5e-12 * (0.9 ** np.arange(14)) * np.cos(1.2 * np.arange(14))])
def test_bandwidth_bad_responses_fail(resp):
    with pytest.raises(loop.BenchError):
        loop.small_signal_bw(resp, 5e-12, 1e9)


def around_a_step(shape, left, settled=0.3e-12, step=5e-12, decay=None, pre=20):
    """Errors before and after a period step: the settled error, what is left of the start
    (`left` of the step at the step, decaying as the response does) and the response."""
    r = decay if decay is not None else shape[3] / shape[2]
    k = np.arange(-pre, len(shape)).astype(float)
    e = settled + left * step * -(r ** k)
    e[pre:] += -step * np.asarray(shape)
    return e[:pre], e[pre:]


def test_settled_fit_reads_through_what_is_left_of_the_start():
    # ss's first-order decay, with a fifth of the step left of the start on the step's side
    want = exact_3db_mhz([0, 0.072], [1, -0.928])
    before, after = around_a_step(first_order(0.072, 40), 0.2)
    got = loop.settled_bw(before, after, 5e-12, 1e9)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.005)
    assert got["bw_transform_mhz"] == pytest.approx(want, rel=0.005)
    assert got["settled_ps"] == pytest.approx(0.3, abs=1e-3)
    assert got["left_at_step_ps"] == pytest.approx(-1.0, abs=1e-3)
    assert np.allclose(got["response"], -5e-12 * first_order(0.072, 40), atol=1e-16)
    # the same errors read against the mean of the last five before the step, over 14 pairs
    old = loop.small_signal_bw(after[:14] - before[-5:].mean(), 5e-12, 1e9)["bw_mhz"]
    assert old > 1.25 * want


@pytest.mark.parametrize("left", [-0.2, 0.0, 0.2])
def test_settled_fit_with_a_cycle_of_latency(left):
    want = exact_3db_mhz([0, 0, 0.072], [1, -1, 0.072])
    shape = with_latency(0.072, 40)
    before, after = around_a_step(shape, left, decay=shape[-1] / shape[-2])
    got = loop.settled_bw(before, after, 5e-12, 1e9)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.04)
    assert got["bw_transform_mhz"] == pytest.approx(want, rel=0.04)


def test_settled_fit_noisy():
    rng = np.random.default_rng(11)
    want = exact_3db_mhz([0, 0.1], [1, -0.9])
    before, after = around_a_step(first_order(0.1, 40), 0.2)
    got = loop.settled_bw(before + rng.normal(0, 0.1e-12, len(before)),
                          after + rng.normal(0, 0.1e-12, len(after)), 5e-12, 1e9)
    assert got["bw_mhz"] == pytest.approx(want, rel=0.05)
    assert got["decay_rms_ps"] < 0.15


@pytest.mark.parametrize("cut", ["short_after", "short_before", "nan"])
def test_settled_fit_needs_its_pairs(cut):
    before, after = around_a_step(first_order(0.1, 40), 0.2)
    if cut == "short_after":
        after = after[:39]
    elif cut == "short_before":
        before = before[-9:]
    else:
        after = after.copy()
        after[7] = np.nan
    with pytest.raises(loop.BenchError):
        loop.settled_bw(before, after, 5e-12, 1e9)


def test_settled_fit_ringing_fails():
    k = np.arange(40)
    before, after = around_a_step(first_order(0.1, 40), 0.0)
    after = after + 5e-12 * first_order(0.1, 40) - 5e-12 * 0.9 ** k * np.cos(1.2 * k)
    with pytest.raises(loop.BenchError):
        loop.settled_bw(before, after, 5e-12, 1e9)


def test_first_order_beta_from_the_step_response():
    resp = -20e-12 * (1 - 0.11) ** np.arange(12)
    beta, rms = loop.fit_beta(resp, 20e-12)
    assert beta == pytest.approx(0.11, rel=1e-3)
    assert rms < 1e-15


def test_first_order_beta_with_a_lock_offset_and_noise():
    rng = np.random.default_rng(1)
    resp = -20e-12 * (1 - 0.2) ** np.arange(12) + rng.normal(0, 0.1e-12, 12)
    beta, _ = loop.fit_beta(resp, 20e-12)
    assert beta == pytest.approx(0.2, rel=0.05)


def test_first_order_beta_half_step_fails():
    resp = -10e-12 * (1 - 0.11) ** np.arange(12)
    with pytest.raises(loop.BenchError):
        loop.fit_beta(resp, 20e-12)


def test_bandwidth_swapped_sign_fails():
    with pytest.raises(loop.BenchError):
        loop.fit_beta(20e-12 * (1 - 0.11) ** np.arange(12), 20e-12)


def test_bandwidth_not_first_order_fails():
    n = np.arange(12)
    ringing = -20e-12 * (0.9 ** n) * np.cos(0.8 * n)
    with pytest.raises(loop.BenchError):
        loop.fit_beta(ringing, 20e-12)


def test_bandwidth_needs_samples():
    with pytest.raises(loop.BenchError):
        loop.fit_beta([-20e-12, -18e-12], 20e-12)


# --- output ------------------------------------------------------------------------------------

def clock_edges(offsets, cycles=6, delay=0.3e-9):
    """clk_out of a locked line: edge j of cycle c at c T + delay + j T/8 + offsets[j];
    p0 rises 60 ps before each edge 0; the reference (t0) at c T."""
    ref = np.arange(cycles + 1) * T
    edges = np.array([[c * T + delay + j * T / 8 + offsets[j] for j in range(8)]
                      for c in range(cycles + 1)])
    p0 = edges[:, 0] - 60e-12
    return ref, p0, edges[:, 0::2].ravel(), edges[:, 1::2].ravel()


def test_edge_figures_known_answer():
    offsets = np.array([-3, 1, 2, 0, 0, 0, 0, 0]) * 1e-12
    ref, p0, rises, falls = clock_edges(offsets)
    rows, last = loop.output_edges(ref, p0, rises, falls, T)
    assert rows.shape == (6, 8)
    fig = loop.edge_figures(rows, last, T)
    assert np.allclose(fig["edge_err"], offsets, atol=1e-16)
    # periods: edge 2 - edge 0 is T/4 + 5 ps, edge 0 - edge 6 of the cycle before T/4 - 3 ps
    assert fig["period_err"] == pytest.approx(5e-12, abs=1e-16)
    # high times T/8 + 4 ps, T/8 - 2 ps, T/8, T/8 over T/4
    assert fig["duty_pct"] == pytest.approx(50 + 100 * 0.5e-12 / (T / 4), abs=1e-9)
    assert fig["fout"] == pytest.approx(4e9, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_figures_worst_period_either_way(sign):
    offsets = np.zeros(8)
    offsets[4] = sign * 1.5e-12
    offsets[6] = -sign * 0.5e-12
    ref, p0, rises, falls = clock_edges(offsets)
    fig = loop.edge_figures(*loop.output_edges(ref, p0, rises, falls, T), T)
    assert fig["period_err"] == pytest.approx(2.0e-12, abs=1e-16)


def test_output_edges_missing_edge_fails():
    ref, p0, rises, falls = clock_edges(np.zeros(8))
    with pytest.raises(loop.BenchError):
        loop.output_edges(ref, p0, rises, np.delete(falls, 5), T)
    with pytest.raises(loop.BenchError):
        loop.output_edges(ref, np.delete(p0, 2), rises, falls, T)


def test_edge_figures_garbled_rows_fail():
    with pytest.raises(loop.BenchError):
        loop.edge_figures(np.zeros((3, 7)), 0.0, T)


# --- band and preset ---------------------------------------------------------------------------

def table(base_fq, rail=1.12, growth=1.08):
    """Delays of a made-up line: each band `growth` times slower, the fast rail `rail`
    times faster than the fast quarter point and the slow quarter point 40 % slower."""
    scale = {"fast_rail": 1 / rail, "fast_quarter": 1.0, "slow_quarter": 1.4}
    calls = []

    def delay(band, point):
        calls.append((band, point))
        return base_fq * growth ** band * scale[point]
    return delay, calls


def test_choose_start_fast_quarter():
    # band 5 at 0.88 ns: 120 ps early at the fast quarter point, band 6 late
    delay, _ = table(0.88e-9 / 1.15 ** 5, growth=1.15)
    assert loop.choose_start(delay, T) == (5, "fast_quarter")


def test_choose_start_fast_rail():
    # band 5 only 40 ps early at the fast quarter point (band 6 late): its fast rail
    # gives 143 ps
    delay, _ = table(0.96e-9 / 1.08 ** 5)
    assert loop.choose_start(delay, T) == (5, "fast_rail")


def test_choose_start_next_faster_band():
    # band 5 at 0.99 ns, its fast rail only 57 ps early; band 4: 83 ps at the fast
    # quarter point, 127 ps at the fast rail
    delay, _ = table(0.99e-9 / 1.08 ** 5, rail=1.05)
    assert loop.choose_start(delay, T) == (4, "fast_rail")


def test_choose_start_enforces_the_late_check():
    def delay(band, point):
        # every band early even at the slow quarter point
        return {"fast_rail": 0.5e-9, "fast_quarter": 0.6e-9, "slow_quarter": 0.9e-9}[point] \
            + band * 1e-12
    with pytest.raises(loop.BenchError):
        loop.choose_start(delay, T)


def test_choose_start_no_early_band_fails():
    delay, _ = table(1.2e-9)
    with pytest.raises(loop.BenchError):
        loop.choose_start(delay, T)


def test_quarter_bands():
    delay, _ = table(0.6e-9)
    fast, slow = loop.quarter_bands(delay, T)
    assert delay(fast, "fast_quarter") < T <= delay(fast + 1, "fast_quarter")
    assert delay(slow, "slow_quarter") > T >= delay(slow - 1, "slow_quarter")
    assert slow < fast


# --- supply ------------------------------------------------------------------------------------

def test_supply_from_the_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert loop.supply("* corner\n.param vdd=0.665\n") == 0.665
    with pytest.raises(loop.BenchError):
        loop.supply("* corner without a supply\n")


# --- the loop closed on behavioural blocks ------------------------------------------------

@pytest.mark.xfail(reason="listed miss: with t0 from a line stage the behavioural loop stalls "
                   "8-12 ps off (doc/notes/behavioural-t0-stage.md)", strict=False)
def test_behavioural_loop_settles(tmp_path):
    """The loop on behavioural blocks, band 10 from the fast rail: it settles and the
    bench places the period step after it."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    p = subprocess.run([sys.executable, "benches/loop.py", "--corner", "tt", "--behavioural",
                        "all", "--band", "10", "--point", "fast_rail"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1200)
    out = p.stdout + p.stderr
    m = re.search(r"# settled after (\d+) pairs: error ([-0-9.]+) ps", out)
    assert m, out[-2000:]
    assert abs(float(m.group(2))) < 5
    assert re.search(r"line probe: band 10 at the fast rail point, ([0-9.]+) ps", out)


# --- kit access ------------------------------------------------------------------------------

def test_kit_needs_pdk_root(monkeypatch):
    from lib import kit
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.header("tt")
    with pytest.raises(kit.KitError):
        kit.spiceinit()
    with pytest.raises(kit.KitError):
        kit.PDK


def test_kit_corners_are_the_locked_ones():
    from lib import kit
    assert kit.CORNERS["ss"]["vdd"] == 0.665 and kit.CORNERS["ff"]["temp"] == -40
    assert kit.CORNERS["ff"]["res_scale"] == 0.8


# --- the line at the release ---------------------------------------------------------------

def test_settled_at_release():
    t = np.linspace(0, 3e-9, 3001)
    e0 = 1.225e-9
    v8 = np.where((t > e0 + 0.8e-9) & (t < e0 + 1.3e-9), 0.7, 0.0)
    assert loop.settled_at_release(t, v8, 0.9e-9, e0, T, 0.7, single=True)
    # a power-up pulse that rose before the release is harmless, wherever it falls
    early = v8 + np.where((t > 0.5e-9) & (t < 1.3e-9), 0.7, 0.0)
    assert loop.settled_at_release(t, early, 0.9e-9, e0, T, 0.7, single=True)
    # one that rises after the release is not, before the released edge or after it
    late = v8 + np.where((t > 1.0e-9) & (t < 1.15e-9), 0.7, 0.0)
    assert not loop.settled_at_release(t, late, 0.9e-9, e0, T, 0.7)
    trailing = v8 + np.where((t > 1.6e-9) & (t < 1.7e-9), 0.7, 0.0)
    assert loop.settled_at_release(t, trailing, 0.9e-9, e0, T, 0.7)
    assert not loop.settled_at_release(t, trailing, 0.9e-9, e0, T, 0.7, single=True)
    # a bias still settling when the released edge enters (5 mV over 0.1 T), or a still one
    moving = 0.34 + 0.5 * np.exp(-t / 0.4e-9)
    still = np.full_like(t, 0.34)
    assert not loop.settled_at_release(t, v8, 0.9e-9, e0, T, 0.7, (still, moving))
    assert loop.settled_at_release(t, v8, 0.9e-9, e0, T, 0.7, (still, still))
    # the released edge's own kick on a bias, after its reference edge, is no power-up
    kicked = np.where((t > 1.13e-9) & (t < 1.3e-9), 0.345, 0.34)
    assert not loop.settled_at_release(t, v8, 0.9e-9, e0, T, 0.7, (still, kicked))
    assert loop.settled_at_release(t, v8, 0.9e-9, e0, T, 0.7, (still, kicked),
                                   quiet_until=1.1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_quarter_summary_picks_both_ends(order):
    runs = [dict(bw_mhz=14.0, lock_err_ps=4.0), dict(bw_mhz=26.0, lock_err_ps=1.5)][::order]
    s = loop.quarter_summary(runs)
    assert (s["bw_mhz_low"], s["bw_mhz_high"], s["lock_err_ps_worst"]) == (14.0, 26.0, 4.0)
    with pytest.raises(loop.BenchError):
        loop.quarter_summary([])


# --- the lock run's stops ----------------------------------------------------------------------

STATUS = """ngspice 1357 -> status
1    save xtop.t0
2    save xtop.t8
3    save xtop.vctrl
4    save clk_out
5    save xtop.p0
9    stop when time > 1.3950000e-08
"""


def test_debug_number_of_the_stop():
    assert loop.debug_number(STATUS, 1.395e-8, 5) == 9
    # status prints six digits: a stop set at 1.0015375e-07 reads 1.00154e-07
    assert loop.debug_number(STATUS.replace("1.3950000e-08", "1.00154e-07"), 1.0015375e-7, 5) == 9


@pytest.mark.parametrize("status, t_stop", [
    (STATUS.replace("2    save xtop.t8\n", ""), 1.395e-8),     # a .save entry gone
    (STATUS, 2.395e-8),                                          # not the stop just set
    (STATUS + "10    stop when time > 2.3950000e-08\n", 2.395e-8),  # an old stop left
    (STATUS.replace("9    stop", "9    trace"), 1.395e-8),      # no stop
])
def test_debug_number_wrong_status_fails(status, t_stop):
    with pytest.raises(loop.BenchError):
        loop.debug_number(status, t_stop, 5)
