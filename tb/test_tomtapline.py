"""Logic bench: tomtapline_ctrl closed around the edge-level model"""
import dataclasses
import os
import traceback

import cocotb
import numpy as np
from cocotb.triggers import Timer

import closed_loop as cl
from model import edges, lms

# Where the RTL's sequencer differs from the one in model/edges.py: its lock test sees slip
# and the detector code, not the PFD's pulse widths; slip passes a synchroniser and is
# cleared after each read that shows it, so a rail is 16 such reads in a row; a failed
# attempt runs the band search again on the side the code gives instead of stepping one
# band; the lock is watched for as long as it holds, not for 64 cycles; trim_range ends
# the calibration with the codes held, where the model runs its schedule out.
HALF_NS = 2
TRACE = int(os.environ.get("LOGIC_TRACE", "0"))   # print every TRACE-th cycle
OUTPUTS = ("band", "vc_sel", "vc_en", "arm", "run", "pfd_en", "slip_clr", "fl_en", "cal_en", "k",
           "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "r", "rc", "trim_range", "locked",
           "reg_rdata")
CTRL, STATUS, COUNT = 0x0, 0x1, 0x2
LOCKED_STATE = 5
# the RTL's decision latency: the BBPD flag's two-flop synchroniser (rtl/lms.sv)
LATENCY = 2
BOUND_LOCK = 1000            # logic cycles to a declared lock
BOUND_CAL = 1800             # more, to frozen codes (1,671 with the schedule of rtl/lms.sv)
PERIOD_ERR_MAX = 1.0e-12     # the calibration budget's peak period error
# the lock rules of the plan (Start-up), in logic cycles
QUIET = 64                   # no slip for 64 cycles before a lock
TIMEOUT = 512                # an attempt that neither locks nor rails ends here
PRESET = 64                  # vctrl settling on a preset
# a rail is 16 slip reads, one every four cycles: 64 cycles and the synchroniser's few,
# so an attempt that lasts a quarter of the timeout was not ended by the rail test
RAIL_BOUND = TIMEOUT // 4
# a first attempt that times out ends PRESET + TIMEOUT cycles after the start at the
# earliest: a lock within TIMEOUT cycles of the start came through another path
LOCK_BOUND_NO_TIMEOUT = TIMEOUT
# a cold start: preset, search (bisection, preset, check), preset, 64 quiet cycles
COLD_BOUND = 400
# an attempt starts from vctrl settled on the fast quarter: 64 cycles are 15 preset time
# constants at 0.7 GHz, so the bench allows 2 mV
PRESET_TOL_V = 2e-3
FLAGS = {"trim_flag_raised": 0}   # figures the cases raise


class Bench:
    """The DUT, clocked by hand so that the reference (and so clk_div4) can stop."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.file_blocks = blocks
        self.blocks = blocks
        self.model = None
        self.trim = None
        self.cycles = 0
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.req = dict(req=0, we=0, addr=0, wdata=0)
        self.tamper = None       # (ins, out) -> ins: what the bench forces on the inputs
        self.hist = []           # a History row a cycle
        self.starts = []         # (cycle, vctrl) as each lock attempt begins
        self.pfd_prev = 0
        self.driven = {}         # input values last written

    def read(self):
        try:
            return {name: cl.port_value(name, str(h.value)) for name, h in self.handles.items()}
        except cl.BenchError as e:
            raise cl.BenchError(f"{e} at cycle {self.cycles}") from e

    def drive(self, early=0, slip=0, fl_q=0, bbpd_q=0):
        """Set the inputs; only those that change are written (a write costs more than
        the comparison)."""
        want = dict(early=early, slip=slip, fl_q=fl_q, bbpd_q=bbpd_q, reg_req=self.req["req"],
                    reg_we=self.req["we"], reg_addr=self.req["addr"], reg_wdata=self.req["wdata"])
        for name, v in want.items():
            if self.driven.get(name) != v:
                getattr(self.dut, name).value = v
                self.driven[name] = v

    async def step(self):
        """One logic cycle: the clock edge, the model over four reference periods, then
        early, slip, fl_q and the BBPD flag for the next edge."""
        self.dut.clk_div4.value = 1
        await Timer(HALF_NS, "ns")
        out = self.read()
        self.cycles += 1
        if TRACE and self.cycles % TRACE == 0:
            lp = self.model.loop
            print(f"# cycle {self.cycles}: " + " ".join(f"{k} {v}" for k, v in out.items())
                  + f" | D/T {self.model.ratio():.3f} vctrl {lp.v:.3f} early {lp.early} "
                  f"slip {lp.slip}", flush=True)
        m = self.model
        if out["pfd_en"] and not self.pfd_prev:
            # an attempt begins: where vctrl stands as the PFD comes on
            self.starts.append((self.cycles, m.loop.v))
        self.pfd_prev = out["pfd_en"]
        m.cycle(out)
        ins = m.inputs(out)
        if self.tamper is not None:
            ins = self.tamper(ins, out)
        bbpd = 0
        if out["cal_en"] and self.trim is not None:
            codes = [out[f"d{i}"] for i in range(lms.TAPS)]
            bbpd = int(self.trim.decision(codes, out["r"], out["rc"], out["k"], m.loop.T))
        self.hist.append(cl.History(self.cycles, out["band"], out["arm"], out["pfd_en"],
                                 out["locked"], out["cal_en"], ins["slip"], ins["fl_q"]))
        self.drive(bbpd_q=bbpd, **ins)
        self.dut.clk_div4.value = 0
        await Timer(HALF_NS, "ns")
        return out

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        self.bus()
        self.drive()
        outs = []
        for _ in range(cycles):
            outs.append(await self.step())
        self.dut.rst_n.value = 1
        return outs

    def bus(self, req=0, we=0, addr=0, wdata=0):
        self.req = dict(req=req, we=we, addr=addr, wdata=wdata)
        for name, v in (("reg_req", req), ("reg_we", we), ("reg_addr", addr), ("reg_wdata", wdata)):
            getattr(self.dut, name).value = v
            self.driven[name] = v

    async def write(self, addr, data):
        self.bus(1, 1, addr, data)
        self.last = await self.step()
        self.bus()

    async def read_reg(self, addr):
        self.bus(1, 0, addr)
        self.last = await self.step()
        self.bus()
        return self.last["reg_rdata"]

    async def run(self, cycles, until=None):
        """Step until `until(out)` holds; the cycles taken, or None past the bound."""
        for n in range(cycles):
            self.last = await self.step()
            if until is not None and until(self.last):
                return n + 1
        return None

    async def start(self, fref, band, vctrl, trim=None, ctrl=None, blocks=None):
        """A fresh model at (band, vctrl), the RTL reset, and its control register."""
        self.blocks = blocks or self.file_blocks
        self.model = cl.ModelSide(self.blocks, fref, band, vctrl)
        self.trim = trim
        self.tamper = None
        self.hist = []
        self.starts = []
        outs = await self.reset()
        self.last = outs[-1]
        # past the reset synchroniser
        await self.run(3)
        if ctrl is not None:
            # restart with the new control word; the search it starts, if any, is counted
            await self.write(CTRL, ctrl | 0x100)
            await self.run(2)
        self.start_cycle = self.cycles
        self.searches0 = (await self.read_reg(COUNT)) >> 8

    async def searches(self):
        """Band searches since the start."""
        return ((await self.read_reg(COUNT)) >> 8) - self.searches0

    async def lost_count(self):
        return (await self.read_reg(COUNT)) & 0xFF


def ctrl_word(enable=1, cal=1, band_override=0, code_override=0, band=0):
    return enable | cal << 1 | band_override << 2 | code_override << 3 | band << 4


def lock_checks(b, fref, bands=None):
    """Problems with the lock the RTL declared: the line off D = T, a PFD error past the
    model's lock window, a band that can't reach T, the band not the one expected."""
    bad = []
    ratio = b.model.ratio()
    if edges.classify(ratio) != "true":
        bad.append(f"line at D/T {ratio:.3f}")
    errors = b.model.loop.errors
    if not errors or abs(errors[-1]) > b.blocks.lock_window:
        bad.append("PFD error " + (f"{errors[-1] * 1e12:.1f} ps" if errors else "never paired"))
    band = b.last["band"]
    if not cl.reaches(b.blocks.curves, band, 1 / fref):
        bad.append(f"band {band} does not reach T")
    if bands is not None and band not in bands:
        bad.append(f"band {band}, expected {sorted(bands)}")
    return bad


async def lock_and_trim(b, fref, expect_band, name, with_cal=True, bound=BOUND_LOCK,
                        searches=None):
    """Run to a declared lock within `bound` cycles and check it: the line, the band, 64
    quiet cycles before it, `searches` band searches since the start if given; then the
    calibration, and the lock held with the status to show it."""
    n = await b.run(bound, lambda o: o["locked"])
    if n is None:
        return cl.Outcome(name, False, f"no lock in {bound} cycles, band {b.last['band']}, "
                                       f"D/T {b.model.ratio():.3f}")
    t_lock = b.model.loop.t
    bad = lock_checks(b, fref, None if expect_band is None else {expect_band})
    quiet = cl.quiet_run(b.hist, b.cycles)
    if quiet < QUIET:
        bad.append(f"lock after {quiet} quiet cycles")
    far = [(c, v) for c, v in b.starts
           if abs(v - b.blocks.presets["fast_quarter"]) > PRESET_TOL_V]
    if far:
        c, v = far[0]
        bad.append(f"an attempt began at cycle {c} with vctrl {v * 1e3:.1f} mV, "
                   f"{(v - b.blocks.presets['fast_quarter']) * 1e3:+.1f} mV off the fast quarter")
    since = b.cycles - b.start_cycle
    detail = f"lock after {n} cycles ({since} from the start, {t_lock * 1e6:.2f} us), " \
             f"band {b.last['band']}, D/T {b.model.ratio():.4f}, {quiet} quiet"
    if searches is not None:
        seen = await b.searches()
        detail += f", {seen} searches"
        if seen != searches:
            bad.append(f"{seen} band searches, expected {searches}")
    if with_cal:
        m = await b.run(BOUND_CAL, lambda o: not o["cal_en"])
        if m is None:
            return cl.Outcome(name, False, detail + f"; calibration still running after {BOUND_CAL}")
        codes = [b.last[f"d{i}"] for i in range(lms.TAPS)]
        err = b.trim.period_error(codes, 1 / fref)
        detail += f"; trimmed in {m} cycles, period error {err * 1e12:.3f} ps"
        if b.last["trim_range"]:
            bad.append("trim_range raised")
        if err > PERIOD_ERR_MAX:
            bad.append(f"period error {err * 1e12:.3f} ps after trim")
    # the lock holds, and the status says so
    if await b.run(64, lambda o: not o["locked"]) is not None:
        bad.append("lock dropped after it was declared")
    status = await b.read_reg(STATUS)
    if status & 0x7 != LOCKED_STATE or not status & 0x8:
        bad.append(f"status {status:#06x}")
    if with_cal and not status & 0x20:
        bad.append("status shows no frozen codes")
    return cl.Outcome(name, not bad, detail + ("; " + ", ".join(bad) if bad else ""))


def fail(name, why):
    return cl.Outcome(name, False, why)


# --- cold starts ------------------------------------------------------------------------------

def cold_start(fref, seed):
    """From reset: one search, one attempt, a lock within COLD_BOUND cycles, trimmed."""
    async def case(b):
        name = f"cold_{fref / 1e9:.2f}GHz"
        tref = 1 / fref
        await b.start(fref, 15, 0.35, trim=cl.make_trim(tref, seed))
        want = cl.expected_band(b.blocks.curves, b.blocks.presets, tref)
        o = await lock_and_trim(b, fref, want, name, bound=COLD_BOUND, searches=0)
        lost = await b.lost_count()
        return cl.Outcome(name, o.passed and not lost,
                          o.detail + (f"; {lost} losses of lock counted" if lost else ""))
    return case


# --- recovery from a false start ----------------------------------------------------------------

async def first_attempt(b, name, band):
    """Run to the end of the first lock attempt: (start cycle, end cycle, the code driven
    over its last eight cycles) or an Outcome when it goes wrong."""
    if await b.run(PRESET + 64, lambda o: o["pfd_en"]) is None:
        return fail(name, "no lock attempt began")
    if b.last["band"] != band:
        return fail(name, f"the first attempt runs in band {b.last['band']}, not the "
                          f"override's {band}")
    begin = b.cycles
    if await b.run(TIMEOUT + 64, lambda o: not o["pfd_en"]) is None:
        return fail(name, f"the first attempt in band {band} never ended")
    end = b.cycles
    codes = {h.fl_q for h in b.hist[-9:-1]}
    return begin, end, codes


def retry(name, fref, band, side, via):
    """A lock attempt forced into `band`, which ends by `via` (a rail, or 64 quiet
    cycles) with a code that says `side` (faster or slower); the search after it must
    probe only bands on that side, and the loop lock in the band the search gives."""
    async def case(b):
        tref = 1 / fref
        await b.start(fref, band, b.blocks.presets["fast_quarter"],
                      ctrl=ctrl_word(cal=0, band_override=1, band=band))
        first = await first_attempt(b, name, band)
        if isinstance(first, cl.Outcome):
            return first
        begin, end, codes = first
        kinds = {cl.fl_kind(c) for c in codes}
        want_kind = "long" if side == "faster" else "short"
        shown = "/".join(f"{c:04b}" for c in sorted(codes))
        if kinds != {want_kind}:
            return fail(name, f"the first attempt ended with code {shown}, not a {want_kind} "
                              f"line: the case does not test the way back")
        bad = []
        took = end - begin
        if any(h.locked for h in b.hist if begin <= h.cycle <= end):
            bad.append(f"lock declared in band {band} before the attempt ended")
        if via == "rail" and took > RAIL_BOUND:
            bad.append(f"the rail took {took} cycles to end the attempt (bound {RAIL_BOUND})")
        if via == "quiet" and cl.quiet_run(b.hist, end) < QUIET:
            bad.append("the attempt did not end on the quiet test")
        lo, hi = (0, band - 1) if side == "faster" else (band + 1, edges.BANDS - 1)
        want = cl.expected_band(b.blocks.curves, b.blocks.presets, tref, lo=lo, hi=hi)
        o = await lock_and_trim(b, fref, want, name, with_cal=False,
                                bound=LOCK_BOUND_NO_TIMEOUT, searches=1)
        if await b.lost_count():
            bad.append("a loss of lock counted")
        seen = cl.probes(b.hist, end, b.cycles)
        wrong = [p for p in seen if not lo <= p <= hi]
        if wrong or not seen:
            bad.append(f"probes {seen} after the attempt, expected bands {lo}..{hi}")
        detail = (f"band {band}: attempt ended after {took} cycles with code {shown} "
                  f"({want_kind}); probes {seen}; " + o.detail)
        return cl.Outcome(name, o.passed and not bad, detail + ("; " + ", ".join(bad) if bad else ""))
    return case


async def timeout(b):
    """A slip flag that sets once every 8 cycles: the attempt neither rails nor stays quiet
    for 64 cycles, so only the timeout ends it; a true code then asks for a whole search."""
    name = "timeout"
    fref = 1.0e9
    band = cl.expected_band(b.blocks.curves, b.blocks.presets, 1 / fref)
    await b.start(fref, band, b.blocks.presets["fast_quarter"],
                  ctrl=ctrl_word(cal=0, band_override=1, band=band))
    flag = {"on": 0}

    def chatter(ins, out):
        # set every 8th cycle, held until the logic clears it, as the PFD's flag is
        if b.cycles % 8 == 0:
            flag["on"] = 1
        if out["slip_clr"]:
            flag["on"] = 0
        return {**ins, "slip": ins["slip"] | flag["on"]}

    b.tamper = chatter
    first = await first_attempt(b, name, band)
    b.tamper = None
    if isinstance(first, cl.Outcome):
        return first
    begin, end, codes = first
    took = end - begin
    o = await lock_and_trim(b, fref, band, name, with_cal=False, bound=COLD_BOUND, searches=1)
    bad = []
    if not TIMEOUT <= took <= TIMEOUT + 16:
        bad.append(f"the attempt ended after {took} cycles, not at the {TIMEOUT}-cycle timeout")
    detail = f"attempt with chattering slip ended after {took} cycles; " + o.detail
    return cl.Outcome(name, o.passed and not bad, detail + ("; " + ", ".join(bad) if bad else ""))


def flat_blocks(blocks):
    """Bands 9 % apart with 15 % of delay over the control window: overlap well under
    the plan's 50 %, so the slowest band early at the fast quarter can still be early at
    the slow quarter."""
    v = np.array([edges.WINDOW[0], edges.WINDOW[1]])
    a = 0.6e-9 * 1.09 ** np.arange(edges.BANDS)
    d = np.array([[x * 1.15 ** 0.5, x / 1.15 ** 0.5] for x in a])
    return dataclasses.replace(blocks, curves=edges.BandCurves(v, d))


async def late_check(b):
    """Flat bands, T = 890 ps: band 4 is the slowest early at the fast quarter and still
    early at the slow quarter, so the check must move the search's answer to band 5."""
    name = "late_check"
    fref = 1 / 890e-12
    flat = flat_blocks(b.file_blocks)
    fast = max(k for k in range(edges.BANDS)
               if flat.curves.delay(k, flat.presets["fast_quarter"]) < 1 / fref)
    want = cl.expected_band(flat.curves, flat.presets, 1 / fref)
    if want == fast:
        return fail(name, f"the flat bands give band {want} with or without the check")
    await b.start(fref, 15, 0.35, ctrl=ctrl_word(cal=0), blocks=flat)
    o = await lock_and_trim(b, fref, want, name, with_cal=False, bound=COLD_BOUND, searches=0)
    return cl.Outcome(name, o.passed, f"band {fast} early at both quarters, expected {want}; "
                                      + o.detail)


def unreachable(name, band, fref=None):
    """`band` forced where it cannot reach T: at `fref`, or with T 10 ps shorter than
    its delay at the fast rail (T just past its reach). The attempt must not end in a
    lock in that band."""
    async def case(b):
        tref = 1 / fref if fref else b.blocks.curves.delay(band, edges.WINDOW[1]) - 10e-12
        await b.start(1 / tref, band, b.blocks.presets["fast_quarter"],
                      ctrl=ctrl_word(cal=0, band_override=1, band=band))
        want = cl.expected_band(b.blocks.curves, b.blocks.presets, tref)
        o = await lock_and_trim(b, 1 / tref, want, name, with_cal=False, bound=BOUND_LOCK)
        return cl.Outcome(name, o.passed, f"T {tref * 1e12:.1f} ps, band {band} from the "
                                          f"override; " + o.detail)
    return case


# --- loss of lock ---------------------------------------------------------------------------------

async def locked_at(b, fref, name, trim=None, cal=0):
    """A cold start to a declared lock; None, or the failed Outcome."""
    await b.start(fref, 15, 0.35, trim=trim, ctrl=ctrl_word(cal=cal))
    if await b.run(COLD_BOUND, lambda o: o["locked"]) is None:
        return fail(name, f"no first lock in {COLD_BOUND} cycles")
    await b.run(32)
    return None


async def reference_stop(b):
    """Locked at 1 GHz, then no reference (and so no logic clock) for 1 us: the lock must
    be seen lost, counted, and taken again."""
    name = "reference_stop"
    fref = 1.0e9
    o = await locked_at(b, fref, name)
    if o:
        return o
    b.model.stop_reference(1e-6)
    lost = await b.run(64, lambda o: not o["locked"])
    count = await b.lost_count()
    o = await lock_and_trim(b, fref, None, name, with_cal=False)
    bad = []
    if lost is None:
        bad.append("no loss of lock within 64 cycles of the stop")
    if count != 1:
        bad.append(f"{count} losses counted")
    return cl.Outcome(name, o.passed and not bad,
                      f"lost {lost} cycles after the stop ({count} counted); " + o.detail
                      + ("; " + ", ".join(bad) if bad else ""))


def step_seen_by(path):
    """Locked at 0.7 GHz, the reference steps to 1.2 GHz. `slip`: the code is held at
    true lock until the loss, so only slip can show it; `code`: slip is held low until
    the loss, so only the detector code can."""
    async def case(b):
        name = f"step_{path}_only"
        f0, f1 = 0.7e9, 1.2e9
        o = await locked_at(b, f0, name)
        if o:
            return o
        if path == "slip":
            b.tamper = lambda ins, out: {**ins, "fl_q": cl.FL_TRUE}
        else:
            b.tamper = lambda ins, out: {**ins, "slip": 0}
        b.model.set_frequency(f1)
        lost = await b.run(64, lambda o: not o["locked"])
        b.tamper = None
        if lost is None:
            return fail(name, "no loss of lock within 64 cycles of the step")
        count = await b.lost_count()
        want = cl.expected_band(b.blocks.curves, b.blocks.presets, 1 / f1)
        o = await lock_and_trim(b, f1, want, name, with_cal=False)
        ok = o.passed and count == 1
        return cl.Outcome(name, ok, f"lost {lost} cycles after the step ({count} counted); "
                                    + o.detail)
    return case


async def code_glitch(b):
    """In lock, one detector bit read wrong for a single sample every 16 cycles (a bit
    caught mid-change by the synchroniser): a code counts only when two samples agree, so
    the lock holds; a false code held for two samples then ends it."""
    name = "code_glitch"
    fref = 1.0e9
    o = await locked_at(b, fref, name)
    if o:
        return o

    def flip(ins, out):
        if b.cycles % 16 == 0:
            return {**ins, "fl_q": ins["fl_q"] ^ (1 << (b.cycles // 16 % 4))}
        return ins

    b.tamper = flip
    dropped = await b.run(256, lambda o: not o["locked"])
    b.tamper = None
    if dropped is not None:
        return fail(name, f"lock dropped {dropped} cycles into single-sample glitches")
    b.tamper = lambda ins, out: {**ins, "fl_q": 0}
    await b.run(2)
    b.tamper = None
    lost = await b.run(16, lambda o: not o["locked"])
    if lost is None:
        return fail(name, "a line-short code held for two samples did not end the lock")
    o = await lock_and_trim(b, fref, None, name, with_cal=False)
    return cl.Outcome(name, o.passed, "16 single-sample glitches ignored, a two-sample code "
                                      f"seen after {lost + 2} cycles; " + o.detail)


async def cal_loss(b):
    """Reference stopped 200 cycles into calibration: cal_en drops, the loop locks again,
    calibration runs again from the start, and the frozen codes meet the budget."""
    name = "cal_loss"
    fref = 1.0e9
    await b.start(fref, 15, 0.35, trim=cl.make_trim(1 / fref, 7))
    if await b.run(COLD_BOUND, lambda o: o["cal_en"]) is None:
        return fail(name, "calibration never started")
    await b.run(200)
    if not b.last["cal_en"]:
        return fail(name, "calibration ended within 200 cycles")
    b.model.stop_reference(1e-6)
    stop = b.cycles
    dropped = await b.run(64, lambda o: not o["cal_en"] and not o["locked"])
    if dropped is None:
        return fail(name, "cal_en and locked still high 64 cycles after the stop")
    b.start_cycle = b.cycles
    o = await lock_and_trim(b, fref, None, name)
    count = await b.lost_count()
    runs = sum(1 for h0, h1 in zip(b.hist, b.hist[1:]) if h1.cycle > stop and h1.cal_en
               and not h0.cal_en)
    bad = []
    if count != 1:
        bad.append(f"{count} losses counted")
    if runs != 1:
        bad.append(f"calibration started {runs} times after the loss")
    return cl.Outcome(name, o.passed and not bad,
                      f"cal_en and locked low {dropped} cycles after the stop ({count} counted); "
                      + o.detail + ("; " + ", ".join(bad) if bad else ""))


# --- calibration ------------------------------------------------------------------------------------

async def reset_in_calibration(b):
    """Reset 200 cycles into calibration: reset values while it is low, then a clean start."""
    fref = 1.0e9
    await b.start(fref, 15, 0.35, trim=cl.make_trim(1 / fref, 11))
    if await b.run(BOUND_LOCK, lambda o: o["cal_en"]) is None:
        return cl.Outcome("reset_in_calibration", False, "calibration never started")
    await b.run(200)
    outs = await b.reset(4)
    wrong = sorted({k for o in outs for k, v in cl.RESET_VALUES.items() if o[k] != v})
    b.last = outs[-1]
    b.trim = cl.make_trim(1 / fref, 11)
    want = cl.expected_band(b.blocks.curves, b.blocks.presets, 1 / fref)
    o = await lock_and_trim(b, fref, want, "reset_in_calibration")
    if wrong:
        return cl.Outcome(o.name, False, "not at reset values: " + ", ".join(wrong) + "; " + o.detail)
    return o


async def trim_beyond(b):
    """A sine of 200 LSB peak over the taps: past the +-128 LSB the codes can reach."""
    fref = 1.0e9
    await b.start(fref, 15, 0.35, trim=cl.make_trim(1 / fref, 5, peak_lsb=200))
    if await b.run(BOUND_LOCK, lambda o: o["cal_en"]) is None:
        return cl.Outcome("trim_beyond_range", False, "calibration never started")
    n = await b.run(BOUND_CAL, lambda o: o["trim_range"])
    if n is None:
        return cl.Outcome("trim_beyond_range", False, f"no trim_range in {BOUND_CAL} cycles")
    FLAGS["trim_flag_raised"] = 1
    held = [b.last[f"d{i}"] for i in range(lms.TAPS)]
    await b.run(16)
    bad = []
    if [b.last[f"d{i}"] for i in range(lms.TAPS)] != held:
        bad.append("codes moved after the flag")
    if b.last["cal_en"]:
        bad.append("cal_en still high")
    if not (0 in held or 255 in held):
        bad.append(f"no code at a rail: {held}")
    return cl.Outcome("trim_beyond_range", not bad,
                      f"trim_range after {n} calibration cycles, codes {held}"
                      + ("; " + ", ".join(bad) if bad else ""))


# the replica's reach below its start at 1 GHz: r from mid to 0 and rc from RC_START to 0,
# (MID + RC_START * COARSE) codes of T / 4096
REPLICA_REACH_1G = (lms.MID + lms.RC_START * lms.COARSE) * 1e-9 / 4096


async def replica_beyond(b):
    """The replica 110 ps long, past the 93.75 ps that r and its coarse step reach below
    their start at 1 GHz: every decision reads short, the tap codes stay, r and rc run to
    0, and r held there with no coarse step left raises trim_range."""
    name = "replica_beyond_range"
    fref = 1.0e9
    trim = cl.make_trim(1 / fref, 13, offset=110e-12)
    assert trim.offset > REPLICA_REACH_1G
    await b.start(fref, 15, 0.35, trim=trim)
    if await b.run(BOUND_LOCK, lambda o: o["cal_en"]) is None:
        return fail(name, "calibration never started")
    n = await b.run(BOUND_CAL, lambda o: o["trim_range"])
    if n is None:
        return fail(name, f"no trim_range in {BOUND_CAL} cycles, r {b.last['r']} rc {b.last['rc']}")
    await b.run(16)
    bad = []
    if b.last["r"] != 0 or b.last["rc"] != 0:
        bad.append(f"r {b.last['r']} rc {b.last['rc']}, not at the bottom of the reach")
    if b.last["cal_en"]:
        bad.append("cal_en still high")
    return cl.Outcome(name, not bad, f"trim_range after {n} calibration cycles, r {b.last['r']} "
                      f"rc {b.last['rc']}" + ("; " + ", ".join(bad) if bad else ""))


async def replica_inside(b):
    """The replica 85 ps long, inside the 93.75 ps its codes reach below their start at
    1 GHz: r runs down through two coarse steps, trim_range stays low and the codes trim
    the period error under 1 ps."""
    name = "replica_inside_range"
    fref = 1.0e9
    trim = cl.make_trim(1 / fref, 17, offset=85e-12)
    assert trim.offset < REPLICA_REACH_1G
    await b.start(fref, 15, 0.35, trim=trim)
    o = await lock_and_trim(b, fref, None, name)
    bad = [] if b.last["rc"] == 0 else [f"rc {b.last['rc']}, where two steps down were needed"]
    return cl.Outcome(name, o.passed and not bad, f"r {b.last['r']} rc {b.last['rc']}; " + o.detail
                      + ("; " + ", ".join(bad) if bad else ""))


async def model_match(b):
    """Noiseless decisions: the frozen codes against model/lms.py at the RTL's latency."""
    fref = 1.0e9
    trim = cl.make_trim(1 / fref, 23, noise=0.0)
    await b.start(fref, 15, 0.35, trim=trim)
    o = await lock_and_trim(b, fref, None, "lms_matches_model")
    codes = np.array([b.last[f"d{i}"] for i in range(lms.TAPS)])
    ref = lms.calibrate(trim.tap, trim.lsb, 1 / fref, 0.0, LATENCY, replica_offset=trim.offset)
    diff = int(np.max(np.abs(codes - ref.codes)))
    ok = o.passed and diff == 0 and b.last["r"] == ref.replica and b.last["rc"] == ref.coarse
    return cl.Outcome(o.name, ok, f"codes {codes.tolist()} replica {b.last['r']} rc {b.last['rc']}, "
                                  f"model {ref.codes.tolist()} replica {ref.replica} rc {ref.coarse} "
                                  f"(latency {LATENCY}); "
                                  + o.detail)


CASES = [
    ("cold_0.70GHz", cold_start(0.70e9, 1)),
    ("cold_1.00GHz", cold_start(1.00e9, 2)),
    ("cold_1.20GHz", cold_start(1.20e9, 3)),
    # band 15 at 1.2 GHz locks near 2T: refused on the quiet test's code
    ("harmonic_lock", retry("harmonic_lock", 1.2e9, 15, "faster", "quiet")),
    # band 8 at 1.2 GHz (D/T 1.50 at the fast quarter) rails fast with a long code
    ("harmonic_mid", retry("harmonic_mid", 1.2e9, 8, "faster", "rail")),
    # band 1 at 0.7 GHz (D/T 0.46) rails slow with a short code (D/T 0.83); within the
    # reference range only bands 0 and 1 reach a short code at the slow rail
    ("stuck_mid", retry("stuck_mid", 0.7e9, 1, "slower", "rail")),
    ("fast_rail", retry("fast_rail", 1.0e9, 12, "faster", "rail")),
    ("slow_rail", retry("slow_rail", 0.8e9, 0, "slower", "rail")),
    ("timeout", timeout),
    ("late_check", late_check),
    ("past_reach", unreachable("past_reach", 6)),
    # band 2 at 0.7 GHz: the slow rail leaves the line 88 ps short, under slip, and the
    # code reads true there (D/T 0.94)
    ("slow_rail_lock", unreachable("slow_rail_lock", 2, 0.7e9)),
    ("reference_stop", reference_stop),
    ("step_slip_only", step_seen_by("slip")),
    ("step_code_only", step_seen_by("code")),
    ("code_glitch", code_glitch),
    ("cal_loss", cal_loss),
    ("reset_in_calibration", reset_in_calibration),
    ("trim_beyond_range", trim_beyond),
    ("replica_beyond_range", replica_beyond),
    ("replica_inside_range", replica_inside),
    ("lms_matches_model", model_match),
]


@cocotb.test()
async def closed_loop_cases(dut):
    blocks = cl.load_blocks(os.environ["LOGIC_BLOCKS"])
    b = Bench(dut, blocks)
    dut.rst_n.value = 0
    dut.clk_div4.value = 0
    FLAGS["trim_flag_raised"] = 0
    only = os.environ.get("LOGIC_CASES")
    outcomes = []
    for name, case in CASES:
        if only and name not in only.split(","):
            continue
        b.cycles = 0
        b.blocks = b.file_blocks
        try:
            o = await case(b)
        except Exception as e:  # a case that can't finish is a failed case
            traceback.print_exc()
            o = cl.Outcome(name, False, f"stopped: {e}")
        o = cl.Outcome(name, o.passed, o.detail + f" [{b.cycles} cycles]")
        print(cl.outcome_line(o), flush=True)
        outcomes.append(o)
    cl.write_outcomes(os.environ["LOGIC_RESULTS"], outcomes, FLAGS)
