"""The jitter bench's measurement pieces (benches/jitter.py) on known waveforms and files."""
import re

import numpy as np
import pytest

import jitter

VDD = 0.7


def ramp_wave(t, t_mid, width, rising=True):
    """A linear edge through vdd/2 at t_mid, 0 to vdd in `width` (10-90 % in 0.8 width)."""
    v = np.clip((t - t_mid) / width + 0.5, 0, 1) * VDD
    return v if rising else VDD - v


def test_crossings_both_ways():
    t = np.linspace(0, 4e-9, 40001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (t - 0.123e-9))
    up = jitter.crossings(t, v, 0.35)
    down = jitter.crossings(t, v, 0.35, rising=False)
    assert np.allclose(up, 0.123e-9 + np.arange(len(up)) * 1e-9, atol=1e-15)
    assert np.allclose(down - up[:len(down)], 0.5e-9, atol=1e-15)


def test_per_cycle_takes_one_crossing_a_cycle_and_fails_otherwise():
    times = jitter.T0 + np.arange(4) * jitter.T + 0.3e-9
    assert np.allclose(jitter.per_cycle(times, 4), times)
    with pytest.raises(SystemExit):
        jitter.per_cycle(times[[0, 1, 3]], 4)          # cycle 2 has none
    with pytest.raises(SystemExit):
        jitter.per_cycle(np.sort(np.append(times, times[1] + 1e-12)), 4)   # two in cycle 1


def test_edge_in_finds_time_direction_and_width():
    t = np.linspace(0, 1e-9, 100001)
    v = ramp_wave(t, 0.4e-9, 50e-12, rising=False)
    c, rising, width = jitter.edge_in(t, v, VDD, 0.3e-9, 0.5e-9)
    assert c == pytest.approx(0.4e-9, abs=1e-15) and not rising
    assert width == pytest.approx(40e-12, rel=1e-3, abs=0)
    assert jitter.edge_in(t, v, VDD, 0.45e-9, 0.5e-9) is None
    # falls, then rises again for the next event: the later edge is this event's
    two = np.clip(v + ramp_wave(t, 0.45e-9, 10e-12), 0, VDD)
    c, rising, width = jitter.edge_in(t, two, VDD, 0.3e-9, 0.5e-9)
    assert c == pytest.approx(0.45e-9, abs=1e-15) and rising
    assert width == pytest.approx(8e-12, rel=1e-3, abs=0)


def test_shifts_against_the_reference_cycle():
    edges = 0.4e-9 + np.arange(6) * jitter.T + np.array([0.3, 0, 0.5, -0.25, 0, 0]) * 1e-12
    assert np.allclose(jitter.shifts(edges, [2, 3, 4]), np.array([0.5, -0.25, 0]) * 1e-12,
                       atol=1e-18)


def test_kick_carries_its_charge():
    """The Gaussian kick integrates to q (its peak factor 1/(sqrt(2 pi) sigma))."""
    line = jitter.kick_source("k0", "n", 2e-9, 0.05e-15)
    a, tk, sigma = (float(x) for x in
                    re.match(r"Bk0 0 n I = (\S+)\*exp\(-0\.5\*\(\(time-(\S+)\)/(\S+)\)\^2\)",
                             line).groups())
    t = np.linspace(tk - 10 * sigma, tk + 10 * sigma, 4001)
    q = np.trapezoid(a * np.exp(-0.5 * ((t - tk) / sigma) ** 2), t)
    assert q == pytest.approx(0.05e-15, rel=1e-4, abs=0)
    assert tk == pytest.approx(2e-9, abs=1e-16)


def test_kick_window_reaches_the_next_node():
    own = jitter.kick_offsets(10e-12, 3, None, 1e-9)
    assert own[0] == pytest.approx(jitter.KICK_SPAN[0] * 10e-12, abs=1e-18)
    assert own[1] == pytest.approx(0, abs=1e-18)
    assert own[-1] == pytest.approx(jitter.KICK_SPAN[1] * 10e-12, abs=1e-18)
    five = jitter.kick_offsets(100e-12, 5, None, 1e-9)
    assert np.all(np.diff(five) > 0)
    assert five[3] == pytest.approx(five[4] * 0.5 ** 1.5, abs=1e-18)   # closer near the crossing
    longer = jitter.kick_offsets(10e-12, 3, (1e-9 + 40e-12, 20e-12), 1e-9)
    assert longer[-1] == pytest.approx(50e-12, abs=1e-18)


def test_combiner_paths():
    assert [jitter.comb_node("r0", k) for k in ("q", "w", "x", "root")] == \
        ["q0", "w0", "x01", "xroot.n_m0_d"]
    assert [jitter.comb_node("f1", k) for k in ("q", "r", "w", "x")] == ["q3", "r3", "w1", "x01"]
    assert [jitter.comb_node("f3", k) for k in ("q", "r", "w", "x", "y")] == \
        ["q7", "r7", "w3", "x23", "y"]


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    t = np.linspace(0, 1e-9, 5)
    np.savetxt(path, np.column_stack([t, t * 2, t, t * 3]))
    (tmp_path / "w.dat.names").write_text("v(a) v(b)\n")
    d = jitter.read_wrdata(str(path))
    assert np.allclose(d["v(b)"], 3 * t)
    np.savetxt(path, np.column_stack([t, t * 2, t]))               # a column short
    with pytest.raises(SystemExit):
        jitter.read_wrdata(str(path))
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")                   # garbled number
    with pytest.raises(SystemExit):
        jitter.read_wrdata(str(path))
    with pytest.raises(SystemExit):
        jitter.read_wrdata(str(tmp_path / "missing.dat"))


def test_log_errors_catch_failed_runs():
    ok = "Circuit: x\nDoing analysis at TEMP = 25\nNo. of Data Rows : 33\n"
    assert jitter.log_errors(ok) == []
    for bad in ("Error: no such vector v(xb.mix)", "doAnalyses: TRAN:  Timestep too small",
                "run simulation(s) aborted", "Error on line 42"):
        assert jitter.log_errors(ok + bad + "\n")


NET = """* two cells
.subckt stage in out vbn vdd vss
Np1 mid in sp vdd pmos_slvt nfin=6 l=21n asej=5508a  $ switch
Nn1 mid in sn vss nmos_slvt nfin=6
+ l=21n
Nn2 out mid vss vss nmos_rvt nfin=3 l=42n
Cm mid vss 1f
.ends stage
.subckt other in out vdd vss
Xa in out vdd vss stage
.ends other
"""


def test_input_load_takes_the_gates_on_the_port():
    got = jitter.input_load(NET, "stage", "in")
    assert got == [("Np1", "vdd", "pmos_slvt", 6, "21n"), ("Nn1", "vss", "nmos_slvt", 6, "21n")]
    lines = jitter.load_lines(got, "lx", "t1", "nx").splitlines()
    assert lines[0].split()[:8] == ["NlxNp1", "nx", "t1", "vdd", "vdd", "pmos_slvt",
                                    "nfin=6", "l=21n"]
    assert "asej=5508a" in lines[0] and "pdej=570n" in lines[1]      # the junction rule
    assert lines[-1].startswith("Clxnx nx vss")
    with pytest.raises(SystemExit):
        jitter.input_load(NET, "stage", "vbn")                       # nothing on that gate
    with pytest.raises(SystemExit):
        jitter.input_load(NET, "nocell", "in")


def test_missing_nodes_of_a_cell():
    assert jitter.missing_nodes(NET, "stage", ["mid", "sn", "out", "in"]) == []
    assert jitter.missing_nodes(NET, "stage", ["mid", "a1", "o1"]) == ["a1", "o1"]
    assert jitter.missing_nodes(NET, "other", ["in", "xa"]) == ["xa"]


def test_pi_nodes_are_in_the_reworked_pi():
    """Every kicked PI node is a net of spice/pi.sp; the first cut's a1 and o1 are not."""
    import os
    text = open(os.path.join(os.path.dirname(__file__), "..", "spice", "pi.sp")).read()
    kicked = [n for n, _, _ in jitter.BLOCKS["pi"]["nodes"]]
    assert jitter.missing_nodes(text, "pi", kicked) == []
    assert "mix" in kicked and "out" in kicked
    assert jitter.missing_nodes(text, "pi", ["a1", "o1"]) == ["a1", "o1"]


def test_a_deck_with_a_node_the_block_lacks_fails():
    class B:
        text = NET
    ok = jitter.KickDeck(B(), "s", None, events={}, blocks={"stage": ("xs", {
        "in": "v(t1)", "mid": "v(xs.mid)"})}, vectors=[])
    assert ok.entries == []
    with pytest.raises(SystemExit):
        jitter.KickDeck(B(), "s", None, events={}, blocks={"stage": ("xs", {
            "mid": "v(xs.mid)", "a1": "v(xs.a1)"})}, vectors=[])


def test_operating_point_as_nodeset():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "b0 = 7.349999e-01\nxp.mix = 7.349914e-01\nn.x1.nhm0#t = 7.349328e-01\n"
           "vdd#branch = -1.234e-05\nvbn = 4.617760e-01\nNo. of Data Rows : 1\n")
    got = jitter.op_values(log)
    assert got == {"b0": 0.7349999, "xp.mix": 0.7349914, "vbn": 0.461776}
    text = jitter.nodeset(got, per_line=2)
    assert text.splitlines() == [".nodeset v(b0)=0.735 v(xp.mix)=0.734991", "+ v(vbn)=0.461776"]
    with pytest.raises(SystemExit):
        jitter.op_values("Error: no convergence\n")
    assert jitter.OP_FAILED.search("Error: Transient op failed, timestep too small")
    assert not jitter.OP_FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 4.8e-10")


def scripted_bench(logs):
    """A Bench whose ngspice answers from a list of (code, log) and records its decks."""
    b = jitter.Bench.__new__(jitter.Bench)
    b.decks = []

    def ngspice(name, body):
        b.decks.append((name, body))
        return logs.pop(0)
    b.ngspice = ngspice
    return b


BODY = "V1 a 0 1\n.options method=trap\n.control\ntran 1p 1n 0 5p\n.endc"
OP_FAIL_LOG = (0, "Error: Transient op failed, timestep too small\n"
                  "Error: The operating point could not be simulated successfully.\n")


def test_transient_without_operating_point_reruns_from_the_op():
    b = scripted_bench([OP_FAIL_LOG, (0, "a = 1.000000e+00\nxp.mix = 7.0e-01\n"),
                        (0, "No. of Data Rows : 222\n")])
    assert "222" in b.run("pi_ref", BODY)
    names = [n for n, _ in b.decks]
    assert names == ["pi_ref", "pi_ref_op", "pi_ref"]
    assert b.decks[1][1].endswith(".control\nop\nprint all\n.endc")
    assert b.decks[2][1].startswith(".nodeset v(a)=1 v(xp.mix)=0.7\n") and BODY in b.decks[2][1]


def test_no_operating_point_at_all_fails():
    b = scripted_bench([OP_FAIL_LOG, (0, "Error: no convergence in op\n")])
    with pytest.raises(SystemExit):
        b.run("pi_ref", BODY)
    b = scripted_bench([OP_FAIL_LOG, (0, "a = 1.0\n"), OP_FAIL_LOG])       # rerun fails too
    with pytest.raises(SystemExit):
        b.run("pi_ref", BODY)
    b = scripted_bench([(0, "Error: no such vector v(xp.a1)\n")])          # no retry for this
    with pytest.raises(SystemExit):
        b.run("pi_ref", BODY)
    assert len(b.decks) == 1


class _FakeBench:
    corner = "ff"


def _fake_search(law):
    """search_run on a synthetic line: stage delay law(band, vctrl), settled biases."""
    def run(b, band, vlist, tag):
        vs = [vlist[0]] + list(vlist)
        d = np.array([law(band, v) for v in vs])[1:]
        return d, np.full(len(d), 0.45), np.full(len(d), 0.30)
    return run


def test_lock_point_keeps_a_band_measured_late(monkeypatch):
    # band k's delay grows faster than the load ratio (C0 + k) says, so the ratio calls
    # band 7 early at the fast quarter point while its own run finds it late (126 ps):
    # the search must settle on band 6 and not swing between 6 and 7
    def law(k, v):
        return 115e-12 * (6 + k) / 12 * (1 + 0.012 * (k - 6)) * (1 - 1.2 * (v - 0.425))
    monkeypatch.setattr(jitter, "search_run", _fake_search(law))
    monkeypatch.setattr(jitter, "say", lambda msg: None)
    assert law(7, jitter.Q_FAST) > jitter.T / 8 > law(6, jitter.Q_FAST)
    got = jitter.lock_point(_FakeBench())
    assert got["band"] == 6
    assert law(6, got["vctrl"]) == pytest.approx(jitter.T / 8, rel=1e-3)
