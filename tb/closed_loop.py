"""Model side of the logic bench"""
import json
import math
import numbers
import os
from dataclasses import dataclass, field

import numpy as np

from model import edges, lms

# vc_sel1 vc_sel0 of bias
PRESETS = {0: "fast_rail", 1: "fast_quarter", 2: "slow_quarter", 3: "slow_rail"}

# fl_detect's codes, from its sampling law in model/edges.py
FL_TRUE = edges.FL_TRUE
FL_SHORT = edges.FL_SHORT

RESET_VALUES = {
    "band": 0, "vc_sel": 1, "vc_en": 1, "arm": 0, "run": 0, "pfd_en": 0, "slip_clr": 1,
    "fl_en": 0, "cal_en": 0, "k": 0, "d0": 128, "d1": 128, "d2": 128, "d3": 128, "d4": 128,
    "d5": 128, "d6": 128, "d7": 128, "r": 128, "rc": lms.RC_START, "trim_range": 0, "locked": 0,
}


class BenchError(RuntimeError):
    pass


# --- block figures ----------------------------------------------------------------------

BLOCK_FIELDS = ("vctrl_v", "delay_s", "icp_up_a", "icp_dn_a", "v_icp_v", "band_icp", "cloop_f",
                "presets_v", "preset_tau_s", "overlap_s", "slip_s", "charge_offset_c",
                "pfd_sense", "lock_window_s")


def blocks_from_dict(data):
    """edges.Blocks from the case file's `blocks` table; a missing field fails."""
    b = data.get("blocks") if isinstance(data, dict) else None
    if not isinstance(b, dict):
        raise BenchError("the case file has no blocks table")
    missing = [k for k in BLOCK_FIELDS if k not in b]
    if missing:
        raise BenchError(f"the case file lacks {', '.join(missing)}")
    presets = b["presets_v"]
    for point in PRESETS.values():
        if point not in presets:
            raise BenchError(f"the case file has no preset {point}")
    curves = edges.BandCurves(b["vctrl_v"], b["delay_s"])
    return edges.Blocks(curves=curves, icp_up=b["icp_up_a"], icp_dn=b["icp_dn_a"],
                        v_icp=b["v_icp_v"], band_icp=int(b["band_icp"]), cloop=b["cloop_f"],
                        presets=dict(presets), preset_tau=b["preset_tau_s"],
                        overlap=b["overlap_s"], slip=b["slip_s"],
                        charge_offset=b["charge_offset_c"], pfd_sense=int(b["pfd_sense"]),
                        lock_window=b["lock_window_s"])


def load_blocks(path):
    with open(path) as f:
        try:
            data = json.load(f)
        except json.JSONDecodeError as e:
            raise BenchError(f"{path}: {e}") from e
    return blocks_from_dict(data)


# --- what the detectors read -----------------------------------------------------------

def fl_code(delay, tref, en=True):
    """fl_detect's code q3..q0 for a line running at delay D, by the detector's sampling
    law (model/edges.py, fl_code). 0000 while off or with no edge in the line."""
    if not en or delay is None:
        return 0
    if not all(isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v)
               and v > 0 for v in (delay, tref)):
        raise BenchError(f"no code for a line delay of {delay!r} at a period of {tref!r}")
    return edges.fl_code(delay, tref)


def fl_kind(code):
    """How rtl/fl_decode.sv reads a code: true, short (stuck side) or long (harmonic)."""
    if not isinstance(code, int) or not 0 <= code <= 0b1111:
        raise BenchError(f"no detector code {code!r}")
    if code == FL_TRUE:
        return "true"
    return "short" if code in FL_SHORT else "long"


def bbpd_long(tap_error, codes, replica, coarse, k, lsb, tref, offset=0.0, noise=0.0):
    """The BBPD flag for half-period k: S_k longer than the replica's T_rep (q = 1), with
    the replica code r and its coarse step rc (an ideal step of lms.COARSE codes)."""
    if not 0 <= k < lms.TAPS:
        raise BenchError(f"edge select {k} outside 0..{lms.TAPS - 1}")
    if not 0 <= coarse <= lms.RC_TOP:
        raise BenchError(f"coarse step {coarse} outside 0..{lms.RC_TOP}")
    s = lms.half_periods(tap_error, codes, lsb, tref)
    t_rep = lms.replica_time(tref, offset, lsb, replica, coarse)
    return bool(s[k] - t_rep + noise > 0)


def expected_band(curves, presets, tref, lo=0, hi=edges.BANDS - 1):
    """The band search's answer: the slowest band early at the fast quarter preset, then
    up while still early at the slow quarter."""
    if not 0 <= lo <= hi < edges.BANDS:
        raise BenchError(f"no band search over bands {lo}..{hi}")
    if not (isinstance(tref, numbers.Real) and math.isfinite(tref) and tref > 0):
        raise BenchError(f"no band search at a period of {tref!r}")
    early = [b for b in range(lo, hi + 1) if curves.delay(b, presets["fast_quarter"]) < tref]
    band = max(early) if early else lo
    while band < hi and curves.delay(band, presets["slow_quarter"]) < tref:
        band += 1
    return band


def reaches(curves, band, tref):
    """Whether a band's delay spans T over the control window."""
    if not 0 <= band < edges.BANDS:
        raise BenchError(f"no band {band}")
    return curves.lock_point(band, tref) is not None


# --- the model loop under the RTL's controls -------------------------------------------

@dataclass
class ModelSide:
    """edges.Loop with the RTL's outputs as its controls, one logic cycle at a time."""
    blocks: edges.Blocks
    fref: float
    band: int
    vctrl: float
    loop: edges.Loop = None
    arm_prev: int = 0

    def __post_init__(self):
        self.loop = edges.Loop(self.blocks, 1 / self.fref, self.band, self.vctrl, start_mask=True)
        # logic edges half a reference period after a reference edge
        self.loop.run_until(0.5 / self.fref)

    def apply(self, out):
        """Set the loop's controls from the RTL's outputs (a dict of ints)."""
        lp = self.loop
        lp.band = int(out["band"])
        if out["vc_en"]:
            point = PRESETS[int(out["vc_sel"])]
            if lp.preset != point:
                lp.set_preset(point)
        elif lp.preset is not None:
            lp.set_preset(None)
        lp.gate_open = bool(out["run"])
        lp.set_en(bool(out["pfd_en"]))
        if out["arm"] and not self.arm_prev:
            lp.arm()
        self.arm_prev = int(out["arm"])
        if out["slip_clr"]:
            lp.clear_slip()

    def cycle(self, out):
        """One logic cycle: four reference edges, then half a period; slip_clr is a level,
        so a slip inside a cycle with it high is cleared too."""
        self.apply(out)
        lp = self.loop
        lp.run_until(lp.next_ref + 3.5 * lp.T)
        if out["slip_clr"]:
            lp.clear_slip()
        lp.read()

    def stop_reference(self, seconds):
        """No reference edge (and no logic clock) for a while."""
        lp = self.loop
        lp.next_ref += seconds
        lp.run_until(lp.next_ref - 0.5 * lp.T)

    def set_frequency(self, fref):
        self.fref = fref
        self.loop.T = 1 / fref

    def inputs(self, out):
        """early, slip and fl_q for the next logic edge."""
        lp = self.loop
        running = bool(out["run"])
        code = fl_code(lp.line_delay() if running else None, lp.T, bool(out["fl_en"]))
        return {"early": int(bool(lp.early)), "slip": int(lp.slip), "fl_q": code}

    def ratio(self):
        return self.loop.line_delay() / self.loop.T


# --- calibration stimulus ---------------------------------------------------------------

@dataclass
class Trim:
    """Tap errors, replica offset and decision noise of one case, from a fixed seed."""
    tap: np.ndarray
    lsb: float
    offset: float
    noise: float
    rng: np.random.Generator = field(repr=False, default=None)

    def decision(self, codes, replica, coarse, k, tref):
        n = self.noise * self.rng.standard_normal() if self.noise else 0.0
        return bbpd_long(self.tap, codes, replica, coarse, k, self.lsb, tref, self.offset, n)

    def period_error(self, codes, tref):
        return float(np.max(np.abs(lms.period_errors(self.tap, codes, self.lsb, tref))))


def make_trim(tref, seed, stage_sigma=2e-12, offset=3e-12, noise=0.3e-12, peak_lsb=None):
    """A locked line's tap errors (a bridge of stage errors), or a sine of peak_lsb."""
    rng = np.random.default_rng(seed)
    lsb = tref / 4096
    if peak_lsb is None:
        tap = lms.bridge(stage_sigma * rng.standard_normal(lms.TAPS))
    else:
        tap = peak_lsb * lsb * np.sin(2 * np.pi * np.arange(lms.TAPS) / lms.TAPS)
    return Trim(tap, lsb, offset, noise, rng)


# --- case bookkeeping ---------------------------------------------------------------------

@dataclass
class History:
    """One logic cycle as the bench saw it: outputs after the edge, inputs driven after."""
    cycle: int
    band: int
    arm: int
    pfd_en: int
    locked: int
    cal_en: int
    slip: int
    fl_q: int


def quiet_run(hist, cycle):
    """Cycles just before `cycle` with the PFD on and no slip driven."""
    n = 0
    for h in reversed(hist):
        if h.cycle >= cycle:
            continue
        if not h.pfd_en or h.slip:
            break
        n += 1
    return n


def probes(hist, after, before):
    """Bands probed (arm rising) strictly between two cycles."""
    out, prev = [], 1
    for h in hist:
        if after < h.cycle < before and h.arm and not prev:
            out.append(h.band)
        prev = h.arm
    return out


@dataclass
class Outcome:
    name: str
    passed: bool
    detail: str


def tally(outcomes):
    """(failures, cases); an empty list or a non-outcome fails."""
    if not outcomes:
        raise BenchError("no case ran")
    for o in outcomes:
        if not isinstance(o, Outcome):
            raise BenchError(f"not a case outcome: {o!r}")
    names = [o.name for o in outcomes]
    if len(set(names)) != len(names):
        raise BenchError(f"a case ran twice: {sorted(names)}")
    return sum(1 for o in outcomes if not o.passed), len(outcomes)


def outcome_line(o):
    return f"# case {o.name}: {'pass' if o.passed else 'FAIL'}: {o.detail}"


def write_outcomes(path, outcomes, extra):
    rows = [{"name": o.name, "passed": bool(o.passed), "detail": o.detail} for o in outcomes]
    with open(path + ".part", "w") as f:
        json.dump({"cases": rows, **{k: int(v) for k, v in extra.items()}}, f, indent=1)
    os.replace(path + ".part", path)


def read_outcomes(path):
    """Outcomes and extra figures written by the cocotb run; anything garbled fails."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise BenchError(f"no readable case results in {path}: {e}") from e
    rows = data.get("cases") if isinstance(data, dict) else None
    if not isinstance(rows, list):
        raise BenchError(f"{path} has no case list")
    out = []
    for r in rows:
        if not isinstance(r, dict) or set(r) != {"name", "passed", "detail"} \
                or not isinstance(r["passed"], bool) or not isinstance(r["name"], str):
            raise BenchError(f"garbled case result in {path}: {r!r}")
        out.append(Outcome(r["name"], r["passed"], str(r["detail"])))
    extra = {k: v for k, v in data.items() if k != "cases"}
    for k, v in extra.items():
        if not isinstance(v, int) or isinstance(v, bool):
            raise BenchError(f"garbled figure {k} in {path}: {v!r}")
    return out, extra


def port_value(name, text):
    """A port's value from its binary string; an X or Z bit is an error."""
    if not isinstance(text, str) or not text or any(c not in "01" for c in text):
        raise BenchError(f"{name} is {text!r}")
    return int(text, 2)
