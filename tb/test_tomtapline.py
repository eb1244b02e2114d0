"""Logic bench: tomtapline_ctrl closed around the edge-level model"""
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
           "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "r", "trim_range", "locked",
           "reg_rdata")
CTRL, STATUS, COUNT = 0x0, 0x1, 0x2
LOCKED_STATE = 5
# the RTL's decision latency: the BBPD flag's two-flop synchroniser (rtl/lms.sv)
LATENCY = 2
BOUND_LOCK = 3000            # logic cycles to a declared lock
BOUND_CAL = 2000             # more, to frozen codes
PERIOD_ERR_MAX = 1.0e-12     # the calibration budget's peak period error


class Bench:
    """The DUT, clocked by hand so that the reference (and so clk_div4) can stop."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.blocks = blocks
        self.model = None
        self.trim = None
        self.cycles = 0
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.req = dict(req=0, we=0, addr=0, wdata=0)

    def read(self):
        try:
            return {name: cl.port_value(name, str(h.value)) for name, h in self.handles.items()}
        except cl.BenchError as e:
            raise cl.BenchError(f"{e} at cycle {self.cycles}") from e

    def drive(self, early=0, slip=0, fl_q=0, bbpd_q=0):
        d = self.dut
        d.early.value = early
        d.slip.value = slip
        d.fl_q.value = fl_q
        d.bbpd_q.value = bbpd_q
        d.reg_req.value = self.req["req"]
        d.reg_we.value = self.req["we"]
        d.reg_addr.value = self.req["addr"]
        d.reg_wdata.value = self.req["wdata"]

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
        m.cycle(out)
        ins = m.inputs(out)
        bbpd = 0
        if out["cal_en"] and self.trim is not None:
            codes = [out[f"d{i}"] for i in range(lms.TAPS)]
            bbpd = int(self.trim.decision(codes, out["r"], out["k"], m.loop.T))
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
        d = self.dut
        d.reg_req.value = req
        d.reg_we.value = we
        d.reg_addr.value = addr
        d.reg_wdata.value = wdata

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

    async def start(self, fref, band, vctrl, trim=None, ctrl=None):
        """A fresh model at (band, vctrl), the RTL reset, and its control register."""
        self.model = cl.ModelSide(self.blocks, fref, band, vctrl)
        self.trim = trim
        outs = await self.reset()
        self.last = outs[-1]
        # past the reset synchroniser
        await self.run(3)
        if ctrl is not None:
            # restart with the new control word
            await self.write(CTRL, ctrl | 0x100)
        self.searches0 = (await self.read_reg(COUNT)) >> 8

    async def searches(self):
        """Band searches since the start."""
        return ((await self.read_reg(COUNT)) >> 8) - self.searches0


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


async def lock_and_trim(b, fref, expect_band, name, with_cal=True):
    n = await b.run(BOUND_LOCK, lambda o: o["locked"])
    if n is None:
        return cl.Outcome(name, False, f"no lock in {BOUND_LOCK} cycles, band {b.last['band']}, "
                                       f"D/T {b.model.ratio():.3f}")
    t_lock = b.model.loop.t
    bad = lock_checks(b, fref, None if expect_band is None else {expect_band})
    detail = f"lock after {n} cycles ({t_lock * 1e6:.2f} us), band {b.last['band']}, " \
             f"D/T {b.model.ratio():.4f}"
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


# --- cases ----------------------------------------------------------------------------------

def cold_start(fref, seed):
    async def case(b):
        name = f"cold_{fref / 1e9:.2f}GHz"
        tref = 1 / fref
        await b.start(fref, 15, 0.35, trim=cl.make_trim(tref, seed))
        want = cl.expected_band(b.blocks.curves, b.blocks.presets, tref)
        return await lock_and_trim(b, fref, want, name)
    return case


async def harmonic(b):
    """Band 15 at 1.2 GHz puts D near 2T at the fast quarter: an attempt there must be
    refused and the band moved faster."""
    fref = 1.2e9
    v = b.blocks.presets["fast_quarter"]
    await b.start(fref, 15, v, ctrl=ctrl_word(cal=0, band_override=1, band=15))
    await b.run(200, lambda o: o["pfd_en"])
    start_ratio = b.model.ratio()
    o = await lock_and_trim(b, fref, None, "harmonic", with_cal=False)
    searches = await b.searches()
    extra = f"; started at D/T {start_ratio:.2f}, {searches} searches after the first attempt"
    ok = o.passed and searches >= 1 and start_ratio >= 1.5
    return cl.Outcome("harmonic", ok, o.detail + extra)


def rail(kind):
    """A first band that drives vctrl onto a rail with slip every cycle: band 12 at 1 GHz
    (fast rail, up held) or band 0 at 0.8 GHz (slow rail, dn held)."""
    async def case(b):
        fref, band, v = (1.0e9, 12, edges.WINDOW[1]) if kind == "fast" else (0.8e9, 0, edges.WINDOW[0])
        await b.start(fref, band, v, ctrl=ctrl_word(cal=0, band_override=1, band=band))
        o = await lock_and_trim(b, fref, None, f"{kind}_rail", with_cal=False)
        searches = await b.searches()
        return cl.Outcome(o.name, o.passed and searches >= 1,
                          o.detail + f"; {searches} searches after the rail")
    return case


async def past_reach(b):
    """T 10 ps shorter than band 6's delay at the fast rail, the line starting there."""
    tref = b.blocks.curves.delay(6, edges.WINDOW[1]) - 10e-12
    fref = 1 / tref
    await b.start(fref, 6, edges.WINDOW[1], ctrl=ctrl_word(cal=0))
    want = cl.expected_band(b.blocks.curves, b.blocks.presets, tref)
    o = await lock_and_trim(b, fref, want, "past_reach", with_cal=False)
    return cl.Outcome(o.name, o.passed, f"T {tref * 1e12:.1f} ps; " + o.detail)


async def reference_stop(b):
    """Locked at 1 GHz, then no reference (and so no logic clock) for 1 us."""
    fref = 1.0e9
    await b.start(fref, 15, 0.35, ctrl=ctrl_word(cal=0))
    first = await lock_and_trim(b, fref, None, "reference_stop", with_cal=False)
    if not first.passed:
        return first
    b.model.stop_reference(1e-6)
    lost = await b.run(200, lambda o: not o["locked"])
    o = await lock_and_trim(b, fref, None, "reference_stop", with_cal=False)
    count = (await b.read_reg(COUNT)) & 0xFF
    seen = "loss of lock seen" if lost is not None else "no loss of lock seen"
    return cl.Outcome(o.name, o.passed, f"{seen} ({count} counted); after the stop: " + o.detail)


async def reference_step(b):
    """Locked at 1.0 GHz, the reference steps to 0.7 GHz: loss of lock, then lock again."""
    await b.start(1.0e9, 15, 0.35, ctrl=ctrl_word(cal=0))
    first = await lock_and_trim(b, 1.0e9, None, "reference_step", with_cal=False)
    if not first.passed:
        return first
    b.model.set_frequency(0.7e9)
    lost = await b.run(200, lambda o: not o["locked"])
    if lost is None:
        return cl.Outcome("reference_step", False, "no loss of lock within 200 cycles of the step")
    want = cl.expected_band(b.blocks.curves, b.blocks.presets, 1 / 0.7e9)
    o = await lock_and_trim(b, 0.7e9, want, "reference_step", with_cal=False)
    count = (await b.read_reg(COUNT)) & 0xFF
    ok = o.passed and count >= 1
    return cl.Outcome(o.name, ok, f"lost {lost} cycles after the step ({count} counted); " + o.detail)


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


async def trim_beyond(b, flags):
    """A sine of 200 LSB peak over the taps: past the +-128 LSB the codes can reach."""
    fref = 1.0e9
    await b.start(fref, 15, 0.35, trim=cl.make_trim(1 / fref, 5, peak_lsb=200))
    if await b.run(BOUND_LOCK, lambda o: o["cal_en"]) is None:
        return cl.Outcome("trim_beyond_range", False, "calibration never started")
    n = await b.run(BOUND_CAL, lambda o: o["trim_range"])
    if n is None:
        return cl.Outcome("trim_beyond_range", False, f"no trim_range in {BOUND_CAL} cycles")
    flags["trim_flag_raised"] = 1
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


async def model_match(b):
    """Noiseless decisions: the frozen codes against model/lms.py at the RTL's latency."""
    fref = 1.0e9
    trim = cl.make_trim(1 / fref, 23, noise=0.0)
    await b.start(fref, 15, 0.35, trim=trim)
    o = await lock_and_trim(b, fref, None, "lms_matches_model")
    codes = np.array([b.last[f"d{i}"] for i in range(lms.TAPS)])
    ref = lms.calibrate(trim.tap, trim.lsb, 1 / fref, 0.0, LATENCY, replica_offset=trim.offset)
    diff = int(np.max(np.abs(codes - ref.codes)))
    ok = o.passed and diff == 0 and b.last["r"] == ref.replica
    return cl.Outcome(o.name, ok, f"codes {codes.tolist()} replica {b.last['r']}, model "
                                  f"{ref.codes.tolist()} replica {ref.replica} (latency {LATENCY}); "
                                  + o.detail)


@cocotb.test()
async def closed_loop_cases(dut):
    blocks = cl.load_blocks(os.environ["LOGIC_BLOCKS"])
    b = Bench(dut, blocks)
    dut.rst_n.value = 0
    dut.clk_div4.value = 0
    flags = {"trim_flag_raised": 0}
    cases = [
        ("cold_0.70GHz", cold_start(0.70e9, 1)),
        ("cold_1.00GHz", cold_start(1.00e9, 2)),
        ("cold_1.20GHz", cold_start(1.20e9, 3)),
        ("harmonic", harmonic),
        ("fast_rail", rail("fast")),
        ("slow_rail", rail("slow")),
        ("past_reach", past_reach),
        ("reference_stop", reference_stop),
        ("reference_step", reference_step),
        ("reset_in_calibration", reset_in_calibration),
        ("trim_beyond_range", lambda bench: trim_beyond(bench, flags)),
        ("lms_matches_model", model_match),
    ]
    only = os.environ.get("LOGIC_CASES")
    outcomes = []
    for name, case in cases:
        if only and name not in only.split(","):
            continue
        b.cycles = 0
        try:
            o = await case(b)
        except Exception as e:  # a case that can't finish is a failed case
            traceback.print_exc()
            o = cl.Outcome(name, False, f"stopped: {e}")
        o = cl.Outcome(name, o.passed, o.detail + f" [{b.cycles} cycles]")
        print(cl.outcome_line(o), flush=True)
        outcomes.append(o)
    cl.write_outcomes(os.environ["LOGIC_RESULTS"], outcomes, flags)
