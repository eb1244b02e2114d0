"""Edge-level start-up of the DLL"""
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

BANDS = 16
WINDOW = (0.20, 0.50)


class BandCurves:
    """Line delay D(band, vctrl) from measured points, held at the window's rails.

    The rate 1/D (about the starving current) is interpolated linearly in vctrl. An edge
    in flight advances by the line phase dPhi = dt / D(vctrl(t)) and leaves t8 when it
    has gained one; G(v) = integral of 1/D dv gives that phase in closed form while
    vctrl ramps.
    """

    GRID = 601

    def __init__(self, vctrl, delays):
        v = np.asarray(vctrl, dtype=float)
        d = np.asarray(delays, dtype=float)
        if v.ndim != 1 or len(v) < 2 or np.any(np.diff(v) <= 0):
            raise ValueError("control points must rise, at least two")
        if d.shape != (BANDS, len(v)):
            raise ValueError(f"delays must be {BANDS} bands x {len(v)} points, not {d.shape}")
        if not np.all(np.isfinite(d)) or np.any(d <= 0):
            raise ValueError("every delay must be finite and positive")
        self.v = v
        self.d = d
        self.lo, self.hi = float(v[0]), float(v[-1])
        self.grid = np.linspace(self.lo, self.hi, self.GRID)
        self.rate = np.array([np.interp(self.grid, v, 1 / d[k]) for k in range(BANDS)])
        step = np.diff(self.grid)
        self.G = np.zeros_like(self.rate)
        self.G[:, 1:] = np.cumsum(0.5 * (self.rate[:, 1:] + self.rate[:, :-1]) * step, axis=1)

    def clamp(self, v):
        return min(max(v, self.lo), self.hi)

    def delay(self, band, v):
        return 1 / np.interp(self.clamp(v), self.v, 1 / self.d[band])

    def phase(self, band, v):
        """G(v) of a band."""
        return np.interp(self.clamp(v), self.grid, self.G[band])

    def control_for_phase(self, band, g):
        """The vctrl at which G reaches g (the inverse of phase)."""
        return np.interp(g, self.G[band], self.grid)

    def lock_point(self, band, tref):
        """vctrl where D = T in a band, or None outside its reach."""
        d = np.array([self.delay(band, x) for x in self.grid])
        if not d.min() <= tref <= d.max():
            return None
        return float(np.interp(-tref, -d, self.grid)) if d[0] > d[-1] else None


# fl_detect's sampling law (spice/fl_detect.sp): an edge's index is its delay after the
# ref edge that launched it, in line stages of D/8; tap tm has index m + 1 (t0 is one
# stage after ref), the sampling clock is ref through two stages, e2 and e4 are t8
# through two and four more. Each level is set by one rising edge and reset by another.
FL_SAMPLE = 2
FL_LEVELS = ((5, 7), (7, 9), (9, 11), (11, 13))    # (set, reset) of q0..q3
FL_TRUE = 0b0100
FL_SHORT = (0b0000, 0b1000)


def fl_code(delay, tref):
    """The detector's code q3..q0 for a line running at delay D: a level reads 1 when
    its set edge came after its reset edge, ages taken back from the sampling instant,
    age_j = frac((FL_SAMPLE - j) D / 8 T). 0000 with no edge in the line."""
    if delay is None:
        return 0
    if not (math.isfinite(delay) and math.isfinite(tref) and delay > 0 and tref > 0):
        raise ValueError(f"no code for a line delay of {delay} at a period of {tref}")
    x = delay / tref

    def age(j):
        a = (FL_SAMPLE - j) * x / 8
        return a - math.floor(a)

    code = 0
    for i, (set_j, reset_j) in enumerate(FL_LEVELS):
        code |= int(age(set_j) < age(reset_j)) << i
    return code


def decode(delay, tref):
    """The false-lock detector's reading: true lock, harmonic (line long) or stuck (line
    short, or no edge)."""
    code = fl_code(delay, tref)
    if code == FL_TRUE:
        return "true"
    return "stuck" if code in FL_SHORT else "harmonic"


@dataclass
class Blocks:
    """What the loop takes from the block simulations at one corner."""
    curves: BandCurves
    icp_up: float                 # A, at v_icp in band_icp
    icp_dn: float
    v_icp: float                  # V
    band_icp: int
    cloop: float                  # F, all capacitance on vctrl
    presets: dict                 # point -> V
    preset_tau: float             # s, preset ladder onto Cloop
    overlap: float = 40e-12       # s, up/dn overlap at zero error (pfd reset delay)
    slip: float = 140e-12         # s, pulse width that sets slip
    charge_offset: float = 0.0    # C a pulse pair adds beyond Iup w_up - Idn w_dn
    pfd_sense: int = 1            # -1: ref edges set dn and line edges up
    lock_window: float = 20e-12   # s, phase error the lock test allows


@dataclass
class Logic:
    """The sequencer's counts, in logic cycles (four reference cycles each)."""
    preset_wait: int = 64
    band_wait: int = 1
    probe_wait: int = 1
    empty_wait: int = 2
    lock_cycles: int = 64
    rail_cycles: int = 64
    lock_timeout: int = 512
    hold_cycles: int = 64
    max_attempts: int = 16
    max_searches: int = 2
    start_mask: bool = True


@dataclass
class Indicators:
    pulses: int = 0
    wide_up: int = 0
    wide_dn: int = 0
    last_error: float = 0.0


class Loop:
    """Line, oneshot, PFD with its start control, charge pump and presets, edge by edge.

    Control inputs are set by the logic between calls to run_until: band, gate_open, en,
    preset (a point name while vc_en is high, else None), arm, clear_slip.
    """

    def __init__(self, blocks, tref, band, vctrl, start_mask=True, t_ref0=0.0):
        self.b = blocks
        self.c = blocks.curves
        self.T = tref
        self.band = band
        self.v = self.c.clamp(vctrl)
        self.t = 0.0
        self.start_mask = start_mask
        self.next_ref = t_ref0
        # line: phase of each rising edge in flight when it entered
        self.phi = 0.0
        self.fifo = deque()
        # controls
        self.gate_open = False
        self.en = False
        self.preset = None
        self.p_t0 = 0.0
        self.p_v0 = self.v
        # oneshot
        self.armed = False
        self.probing = False
        self.t8_seen = False
        self.early = None
        # pfd
        self.started = False
        self.up = self.dn = False
        self.up_t = self.dn_t = 0.0
        self.reset_at = None
        self.slip = False
        self.ind = Indicators()
        self.errors = []

    # --- controls -------------------------------------------------------------------
    def set_preset(self, point):
        self.preset = point
        self.p_t0, self.p_v0 = self.t, self.v

    def set_en(self, on):
        if on and not self.en:
            self.started = not self.start_mask
        if not on:
            self.up = self.dn = False
            self.reset_at = None
        self.en = on

    def arm(self):
        self.armed = True
        self.early = None

    def clear_slip(self):
        self.slip = False

    def read(self):
        ind, self.ind = self.ind, Indicators()
        # a pulse still high counts as wide
        if self.up and not self.dn and self.t - self.up_t > self.b.lock_window:
            ind.wide_up += 1
        if self.dn and not self.up and self.t - self.dn_t > self.b.lock_window:
            ind.wide_dn += 1
        return ind

    def line_delay(self):
        return self.c.delay(self.band, self.v)

    # --- currents and vctrl ---------------------------------------------------------
    def _slope(self):
        if self.preset is not None:
            return 0.0
        up = self.up and self.en
        dn = self.dn and self.en
        if not (up or dn):
            return 0.0
        # the pump mirrors the starving current, which goes as the line's rate
        scale = (1 / self.c.delay(self.band, self.v)) * self.c.delay(self.b.band_icp, self.b.v_icp)
        s = (self.b.icp_up * up - self.b.icp_dn * dn) * scale / self.b.cloop
        if (s > 0 and self.v >= self.c.hi) or (s < 0 and self.v <= self.c.lo):
            return 0.0
        return s

    def _preset_v(self, t):
        target = self.b.presets[self.preset]
        return target + (self.p_v0 - target) * math.exp(-(t - self.p_t0) / self.b.preset_tau)

    def _advance(self, t1, s):
        """Move vctrl and the line phase from self.t to t1 at slope s."""
        dt = t1 - self.t
        if dt <= 0:
            return
        if self.preset is not None:
            v1 = self._preset_v(t1)
            vm = self._preset_v(self.t + dt / 2)
            self.phi += dt / self.c.delay(self.band, vm)
            self.v = v1
        elif s == 0:
            self.phi += dt / self.c.delay(self.band, self.v)
        else:
            v1 = self.c.clamp(self.v + s * dt)
            self.phi += (self.c.phase(self.band, v1) - self.c.phase(self.band, self.v)) / s
            self.v = v1
        self.t = t1

    def _exit_time(self, s):
        """When the oldest edge in flight reaches t8, with vctrl at slope s."""
        need = self.fifo[0][0] + 1 - self.phi
        if need <= 0:
            return self.t
        if self.preset is not None or s == 0:
            return self.t + need * self.c.delay(self.band, self.v)
        g = self.c.phase(self.band, self.v) + s * need
        rail = self.c.hi if s > 0 else self.c.lo
        if (s > 0 and g > self.c.phase(self.band, rail)) or (s < 0 and g < self.c.phase(self.band, rail)):
            return math.inf  # the rail comes first
        return self.t + (self.c.control_for_phase(self.band, g) - self.v) / s

    # --- events -----------------------------------------------------------------------
    def run_until(self, t_end):
        while True:
            s = self._slope()
            cand = [(t_end, "end"), (self.next_ref, "ref")]
            if self.fifo:
                cand.append((self._exit_time(s), "fb"))
            if self.reset_at is not None:
                cand.append((self.reset_at, "reset"))
            if not self.slip and self.en:
                for on, since in ((self.up, self.up_t), (self.dn, self.dn_t)):
                    ts = since + self.b.slip
                    if on and (self.reset_at is None or ts < self.reset_at):
                        cand.append((ts, "slip"))
            if s > 0:
                cand.append((self.t + (self.c.hi - self.v) / s, "rail"))
            elif s < 0:
                cand.append((self.t + (self.c.lo - self.v) / s, "rail"))
            t1, kind = min(cand, key=lambda x: x[0])
            t1 = max(t1, self.t)
            if t1 > t_end:
                t1, kind = t_end, "end"
            self._advance(t1, s)
            if kind == "end":
                return
            if kind == "ref":
                self._ref_edge()
            elif kind == "fb":
                self._fb_edge()
            elif kind == "reset":
                self._reset()
            elif kind == "slip":
                self.slip = True
            elif kind == "rail":
                self.v = self.c.hi if s > 0 else self.c.lo

    def _ref_edge(self):
        t = self.t
        self.next_ref += self.T
        # oneshot: latch whether t8 rose since the released edge, then release
        if self.probing:
            self.early = self.t8_seen
            self.probing = False
        release = self.armed and not self.gate_open
        if release:
            self.armed = False
            self.probing = True
            self.t8_seen = False
        if not (self.gate_open or release):
            return
        self.fifo.append((self.phi, t))
        if not self.en:
            return
        # start flop: the first t0 edge after en only arms the PFD
        if not self.started:
            self.started = True
            return
        self._set("up" if self.b.pfd_sense > 0 else "dn", t)

    def _fb_edge(self):
        self.fifo.popleft()
        t = self.t
        self.t8_seen = True
        if not (self.en and self.started):
            return
        self._set("dn" if self.b.pfd_sense > 0 else "up", t)

    def _set(self, which, t):
        """Set the up or dn flop; when both are set, the reset follows after the overlap."""
        if self.reset_at is not None or getattr(self, which):
            return
        setattr(self, which, True)
        setattr(self, which + "_t", t)
        if self.up and self.dn:
            self.reset_at = t + self.b.overlap

    def _reset(self):
        e = self.dn_t - self.up_t  # positive: the line edge came late
        self.errors.append(e)
        self.ind.pulses += 1
        self.ind.last_error = e
        if abs(e) > self.b.lock_window:
            if e > 0:
                self.ind.wide_up += 1
            else:
                self.ind.wide_dn += 1
        self.up = self.dn = False
        self.reset_at = None
        if self.b.charge_offset:
            self.v = self.c.clamp(self.v + self.b.charge_offset / self.b.cloop)


# --- the sequencer -----------------------------------------------------------------------
# Each step yields the logic cycles it waits; the runner moves the loop on meanwhile.

def probe(loop, logic, band):
    """One edge through the empty line: early when D < T."""
    loop.band = band
    yield logic.band_wait
    loop.arm()
    yield logic.probe_wait
    early = bool(loop.early)
    yield logic.empty_wait
    return early


def band_search(loop, logic, log):
    loop.set_preset("fast_quarter")
    yield logic.preset_wait
    lo, hi, found = 0, BANDS - 1, None
    while lo <= hi:
        k = (lo + hi) // 2
        early = yield from probe(loop, logic, k)
        log.append(("probe fast quarter", k, early))
        if early:
            found, lo = k, k + 1
        else:
            hi = k - 1
    band = 0 if found is None else found
    # check it late at the slow quarter point; a band still early there is too fast
    loop.set_preset("slow_quarter")
    yield logic.preset_wait
    while band < BANDS - 1:
        early = yield from probe(loop, logic, band)
        log.append(("probe slow quarter", band, early))
        if not early:
            break
        band += 1
    return band


def lock_attempt(loop, logic, band, log, preset=True):
    """Enable the PFD on an empty, early line; 'locked', or the way to step the band.
    With preset False vctrl stays where it is (a start from a rail)."""
    loop.band = band
    loop.set_en(False)
    loop.gate_open = False
    if preset:
        loop.set_preset("fast_quarter")
        yield logic.preset_wait
    else:
        yield logic.empty_wait
    loop.set_preset(None)
    loop.gate_open = True
    loop.set_en(True)
    loop.clear_slip()
    quiet = rail_up = rail_dn = 0
    last = 0.0
    for _ in range(logic.lock_timeout):
        yield 1
        ind = loop.read()
        slip = loop.slip
        loop.clear_slip()
        if ind.pulses:
            last = ind.last_error
        wide = ind.wide_up or ind.wide_dn
        quiet = 0 if (slip or wide or not ind.pulses) else quiet + 1
        rail_up = rail_up + 1 if ind.wide_up and not ind.wide_dn else 0
        rail_dn = rail_dn + 1 if ind.wide_dn and not ind.wide_up else 0
        if rail_up >= logic.rail_cycles:
            log.append(("up held", band))
            return "faster"
        if rail_dn >= logic.rail_cycles:
            log.append(("dn held", band))
            return "slower"
        if quiet >= logic.lock_cycles:
            code = decode(loop.line_delay(), loop.T)
            log.append(("lock test", band, code))
            if code == "true":
                return "locked"
            return "faster" if code == "harmonic" else "slower"
    log.append(("timeout", band))
    code = decode(loop.line_delay(), loop.T)
    if code != "true":
        return "faster" if code == "harmonic" else "slower"
    return "faster" if last > 0 else "slower"


def hold(loop, logic):
    """Watch the lock: slip or a false-lock code is a loss of lock."""
    for _ in range(logic.hold_cycles):
        yield 1
        loop.read()
        if loop.slip or decode(loop.line_delay(), loop.T) != "true":
            return False
    return True


def attempts(loop, logic, band, log):
    """Lock attempts from a band, stepping it the way each failure gives; returns
    ('locked', band, t_lock), or (None, band, t) when the steps or the bands run out."""
    for _ in range(logic.max_attempts):
        result = yield from lock_attempt(loop, logic, band, log)
        if result == "locked":
            t_lock = loop.t
            if (yield from hold(loop, logic)):
                return "locked", band, t_lock
            log.append(("lost lock", band))
            return None, band, loop.t
        step = -1 if result == "faster" else 1
        if not 0 <= band + step < BANDS:
            log.append(("no band left", band))
            return None, band, loop.t
        band += step
    return None, band, loop.t


def sequence(loop, logic, log, direct=False):
    """Reset, band search, lock with recovery; returns (state, band, t_lock). With
    direct, one attempt first runs in the loop's own band with vctrl where it is (a
    start from a band code at a rail); the search comes after it fails."""
    loop.set_en(False)
    loop.gate_open = False
    band = loop.band
    if direct:
        log.append(("direct start", band, loop.v))
        result = yield from lock_attempt(loop, logic, band, log, preset=False)
        if result == "locked":
            t_lock = loop.t
            if (yield from hold(loop, logic)):
                return "locked", band, t_lock
            log.append(("lost lock", band))
        # the search starts on an empty line with the PFD off
        loop.set_en(False)
        loop.gate_open = False
        yield logic.empty_wait
    for _ in range(logic.max_searches):
        band = yield from band_search(loop, logic, log)
        log.append(("search", band))
        state, band, t = yield from attempts(loop, logic, band, log)
        if state:
            return state, band, t
    return "gave up", band, loop.t


def run_sequence(loop, logic, gen, log, t_logic0=None):
    """Drive a sequencer generator: logic edges every four reference periods, half a
    period after a reference edge (controls change in the reference's low phase)."""
    period = 4 * loop.T
    t = loop.next_ref + 0.5 * loop.T if t_logic0 is None else t_logic0
    loop.run_until(t)
    try:
        n = next(gen)
        while True:
            t += n * period
            loop.run_until(t)
            n = gen.send(None)
    except StopIteration as stop:
        return stop.value


# --- one start, and the sweep --------------------------------------------------------------

@dataclass
class Start:
    band: int
    vctrl: float
    fref: float
    state: str = ""
    final_band: int = -1
    t_lock: float = math.nan
    ratio: float = math.nan      # line delay / T at the end
    outcome: str = ""
    locked: bool = False         # lock declared and held
    log: list = field(default_factory=list)


def classify(ratio):
    """Where the line ends: true (D = T), harmonic (D >= 1.5 T) or stuck (anywhere else,
    a rail among them), whether or not the logic declared lock."""
    if not 0 <= ratio < math.inf:
        raise ValueError(f"classify: ratio D/T {ratio} is negative or not finite")
    if abs(ratio - 1) < 0.05:
        return "true"
    return "harmonic" if ratio >= 1.5 else "stuck"


def cold_start(blocks, fref, band, vctrl, logic=None, direct=False):
    logic = logic or Logic()
    loop = Loop(blocks, 1 / fref, band, vctrl, start_mask=logic.start_mask)
    st = Start(band, vctrl, fref)
    gen = sequence(loop, logic, st.log, direct)
    st.state, st.final_band, st.t_lock = run_sequence(loop, logic, gen, st.log)
    st.ratio = loop.line_delay() * fref
    st.outcome = classify(st.ratio)
    st.locked = st.state == "locked"
    return st


def sweep(blocks, fref, logic=None, rails=("slow_rail", "fast_rail")):
    """Starts from every band code at each control rail: the first lock attempt runs in
    that band from that rail, the search only after it fails."""
    out = []
    for point in rails:
        v = WINDOW[0] if point == "slow_rail" else WINDOW[1]
        for k in range(BANDS):
            out.append(cold_start(blocks, fref, k, v, logic, direct=True))
    return out


def acquire(blocks, fref, band, vctrl, cycles=400, start_mask=True):
    """The PFD enabled on an empty line at vctrl, no sequencer: the loop alone.
    Returns the loop after `cycles` reference periods."""
    loop = Loop(blocks, 1 / fref, band, vctrl, start_mask=start_mask)
    loop.run_until(0.5 / fref)
    loop.gate_open = True
    loop.set_en(True)
    loop.run_until((cycles + 0.5) / fref)
    return loop
