"""Calibration's frozen error, sign gain and comb loop gain with known answers"""
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import lms  # noqa: E402

T = 1e-9
LSB = T / 4096
NAN = float("nan")
NU16 = np.exp(2j * np.pi / 16)       # z at 1/16 cycle an edge: z^-8 = -1


# worst_frozen_error
# With no stage error the taps form a ramp k L / 8 from the lock error L, and a period
# error is p(2m+2) - p(2m) with p = tap + LSB code. At L = 2 LSB the even taps step by
# LSB / 2 (and by -3 LSB / 2 back to tap 0), so no code set does better than LSB / 2; at
# L = 4 LSB they step by whole LSBs and codes cancel them.

def frozen(seeds, lock_error, noise=0.0, tref=T, freezes=2, stage_sigma=0.0, lsb=LSB):
    return lms.worst_frozen_error(seeds, stage_sigma, lsb, tref, noise, freezes=freezes,
                                  lock_error=lock_error)


def test_frozen_error_known_answers():
    worst, per_seed = frozen(range(4), 2 * LSB)
    assert per_seed == pytest.approx([LSB / 2] * 4, rel=1e-9)     # 1/2 + integer at best
    assert worst == pytest.approx(LSB / 2, rel=1e-9)
    worst, _ = frozen(range(4), 2 * LSB, noise=0.3e-12)
    assert worst == pytest.approx(LSB / 2, rel=1e-9)                # R5's decision noise


def test_frozen_error_factor_of_two():
    worst, _ = frozen(range(4), 4 * LSB)
    assert worst == pytest.approx(0, abs=1e-24)                     # steps of 1 LSB: cancelled
    # T / 8 cancels in S_k - T_rep and T / 4 in S_2m + S_2m+1 - T / 4
    _, one = frozen([0, 1], 0.0, noise=0.3e-12, stage_sigma=2.6e-12)
    _, two = frozen([0, 1], 0.0, noise=0.3e-12, stage_sigma=2.6e-12, tref=2 * T)
    assert two == pytest.approx(one, rel=0, abs=1e-24)
    # twice the freeze instants: the first ones are the same draws, so no seed's worst falls
    runs = [frozen([0, 1], 0.0, noise=0.3e-12, stage_sigma=2.6e-12, freezes=f)[1]
            for f in (1, 2, 4)]
    assert np.all(np.diff(runs, axis=0) >= 0)


def test_frozen_error_sign_and_order():
    # the ramp the other way: 1.5 LSB in period 3 uncalibrated, and still LSB / 2 calibrated
    worst, _ = frozen(range(4), -2 * LSB)
    assert worst == pytest.approx(LSB / 2, rel=1e-9)                # -1/2 + integer at best
    # no taps: every period error is a whole number of LSB; two seeds, either order
    worst, ab = frozen([0, 3], 0.0, freezes=3)
    _, ba = frozen([3, 0], 0.0, freezes=3)
    assert ab[0] != pytest.approx(ab[1], abs=0.1 * LSB)             # unequal, so order shows
    assert ba == pytest.approx(ab[::-1], rel=0, abs=1e-24)
    assert worst == max(ab)
    assert np.array(ab) / LSB == pytest.approx(np.round(np.array(ab) / LSB), abs=1e-6)
    assert frozen([3], 0.0, freezes=3)[1] == pytest.approx([ab[1]], rel=0, abs=1e-24)


@pytest.mark.parametrize("change", [
    pytest.param(dict(seeds=[]), id="no-seeds"),
    pytest.param(dict(seeds=None), id="seeds-none"),
    pytest.param(dict(stage_sigma=NAN), id="nan-stage-sigma"),
    pytest.param(dict(lsb=NAN), id="nan-lsb"),
    pytest.param(dict(lock_error=NAN), id="nan-lock-error"),
    pytest.param(dict(freezes=0), id="no-freezes"),
    pytest.param(dict(noise=NAN), id="nan-noise"),
    pytest.param(dict(tref=-T), id="negative-period"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_frozen_error_garbled_input_fails(change):
    args = dict(seeds=[0], stage_sigma=2.6e-12, lsb=LSB, tref=T, noise=0.3e-12, freezes=2,
                lock_error=5e-12)
    args.update(change)
    with pytest.raises((ValueError, TypeError)):
        lms.worst_frozen_error(args["seeds"], args["stage_sigma"], args["lsb"], args["tref"],
                               args["noise"], freezes=args["freezes"],
                               lock_error=args["lock_error"])


# sign_gain

def test_sign_gain_known_answers():
    assert lms.sign_gain(1.0, 1e-12, 1e-12) == pytest.approx(0.7978845608, rel=1e-9)  # sqrt(2/pi)
    k = lms.sign_gain(0.25, LSB, 0.3e-12)
    assert k == pytest.approx(0.162330, rel=1e-5)                  # 0.25 0.2441 0.7979 / 0.3
    # E[sign(x + n)] = erf(x / sigma sqrt 2), slope at x = 0
    x = 1e-3 * 0.3e-12
    slope = 0.25 * LSB * math.erf(x / (0.3e-12 * math.sqrt(2))) / x
    assert k == pytest.approx(slope, rel=1e-6)


def test_sign_gain_factor_of_two():
    assert lms.sign_gain(2.0, 1e-12, 1e-12) == pytest.approx(2 * 0.7978845608, rel=1e-9)  # mu 2x
    assert lms.sign_gain(1.0, 1e-12, 2e-12) == pytest.approx(0.7978845608 / 2, rel=1e-9)  # sigma 2x


def test_sign_gain_sign_and_order():
    # lsb over sigma, not sigma over lsb
    assert lms.sign_gain(1.0, 2e-12, 1e-12) == pytest.approx(1.5957691216, rel=1e-9)  # 2 sqrt(2/pi)
    assert lms.sign_gain(1.0, 1e-12, 2e-12) == pytest.approx(0.3989422804, rel=1e-9)  # sqrt(2/pi)/2
    # K is minus the gain: stable with it, unstable with the sign swapped
    k = lms.sign_gain(0.25, LSB, 0.3e-12)
    assert np.max(np.abs(lms.comb_poles(-k))) < 1
    assert np.max(np.abs(lms.comb_poles(+k))) > 1


@pytest.mark.parametrize("mu, lsb, sigma", [
    pytest.param(1.0, 1e-12, None, id="no-sigma"),
    pytest.param(1.0, 1e-12, 0.0, id="zero-sigma"),
    pytest.param(1.0, 1e-12, np.float64(0.0), id="zero-sigma-numpy"),
    pytest.param(1.0, 1e-12, -1e-12, id="negative-sigma"),
    pytest.param(1.0, 1e-12, NAN, id="nan-sigma"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_sign_gain_garbled_input_fails(mu, lsb, sigma):
    with pytest.raises((ValueError, TypeError, ZeroDivisionError)):
        lms.sign_gain(mu, lsb, sigma)


# loop_gain

def test_loop_gain_known_answers():
    assert lms.loop_gain(1.0, 1, 2.0) == pytest.approx(32 / 255, rel=1e-12)  # 1/2 1/4 / (255/256)
    assert lms.loop_gain(1.0, 7, 2.0) == pytest.approx(1 / 510, rel=1e-12)   # 1/128 1/4 256/255
    # at 1/16: (1 - z^-1)^2 = -4 sin^2(pi/16) z^-1, z^-8 = -1, so beta = 2 K sin^2(pi/16)
    assert lms.loop_gain(-0.25, 7, NU16) == pytest.approx(-0.25 * (1 - math.cos(math.pi / 8)),
                                                          rel=1e-12, abs=1e-15)
    assert lms.comb(-0.25, 1 / 16)[0] == pytest.approx(1 / (1 - 0.25 * 0.0761204675), rel=1e-9)


def test_loop_gain_factor_of_two():
    assert lms.loop_gain(2.0, 1, 2.0) == pytest.approx(64 / 255, rel=1e-12)  # K 2x
    assert lms.loop_gain(1.0, 2, 2.0) == pytest.approx(16 / 255, rel=1e-12)  # one more z^-1 = 1/2
    z_twice = lms.loop_gain(1.0, 1, 4.0)
    assert z_twice == pytest.approx(9216 / 65535, rel=1e-12)       # 1/4 9/16 / (1 - 4^-8)


def test_loop_gain_sign_and_order():
    # z and 1 / z are not interchangeable; (1 - z^-1), not (1 + z^-1)
    assert lms.loop_gain(1.0, 1, 0.5) == pytest.approx(-2 / 255, rel=1e-12)  # 2 (1 - 2)^2 / -255
    assert lms.loop_gain(1.0, 1, 2.0) == pytest.approx(32 / 255, rel=1e-12)
    # K and L swapped
    assert lms.loop_gain(3.0, 1, 2.0) == pytest.approx(96 / 255, rel=1e-12)  # 3 1/2 1/4 256/255
    assert lms.loop_gain(1.0, 3, 2.0) == pytest.approx(8 / 255, rel=1e-12)   # 1/8 1/4 256/255
    assert lms.loop_gain(-1.0, 1, 2.0) == pytest.approx(-32 / 255, rel=1e-12)
    # beta and comb agree away from the notches: G = 1 / (1 + beta)
    nu = np.array([0.03, 0.1, 0.2, 0.45])
    g = 1 / (1 + lms.loop_gain(-0.2, lms.LOOP_DELAY, np.exp(2j * np.pi * nu)))
    assert lms.comb(-0.2, nu) == pytest.approx(g, rel=1e-9)


@pytest.mark.parametrize("K, L, z", [
    pytest.param(None, 7, 2.0, id="no-gain"),
    pytest.param(1.0, None, 2.0, id="no-delay"),
    pytest.param(NAN, 7, 2.0, id="nan-gain"),
    pytest.param(1.0, 7, None, id="no-z"),
    pytest.param(1.0, 7, [], id="empty-z"),
    pytest.param(1.0, 7.5, 2.0, id="fractional-delay"),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_loop_gain_garbled_input_fails(K, L, z):
    with pytest.raises((ValueError, TypeError)):
        lms.loop_gain(K, L, z)


# --- the replica's coarse step --------------------------------------------------------------

def test_coarse_carry_known_answers():
    top = lms.TOP * lms.ONE
    # r at the top with a step left: rc up one, r back by COARSE codes
    assert lms.coarse_carry(top, 1) == (top - lms.COARSE * lms.ONE, 2)
    # at the bottom: rc down one, r up by COARSE codes
    assert lms.coarse_carry(0, 2) == (lms.COARSE * lms.ONE, 1)
    # no step left that way: unchanged (the rail that trim_range counts)
    assert lms.coarse_carry(top, lms.RC_TOP) == (top, lms.RC_TOP)
    assert lms.coarse_carry(0, 0) == (0, 0)
    # inside the range: unchanged, both orders of a swapped pair differ
    assert lms.coarse_carry(100 * lms.ONE, 1) == (100 * lms.ONE, 1)
    assert lms.coarse_carry(1 * lms.ONE, 0) != lms.coarse_carry(0, 1)


def test_replica_time_known_answers():
    t, lsb = 1e-9, 1e-9 / 4096
    assert lms.replica_time(t, 0.0, lsb, lms.MID, lms.RC_START) == pytest.approx(t / 8)
    # a coarse step is COARSE codes of r: one step down and COARSE codes up is T/8 again
    assert lms.replica_time(t, 0.0, lsb, lms.MID + lms.COARSE, lms.RC_START - 1) == pytest.approx(t / 8)
    # a factor of two in the lsb doubles the code's share
    a = lms.replica_time(t, 0.0, lsb, lms.MID + 10, lms.RC_START) - t / 8
    b = lms.replica_time(t, 0.0, 2 * lsb, lms.MID + 10, lms.RC_START) - t / 8
    assert b == pytest.approx(2 * a)
    # an unequal coarse step, as the replica's own: given explicitly
    assert lms.replica_time(t, 0.0, lsb, lms.MID, lms.RC_START + 1, coarse_lsb=30e-12) == \
        pytest.approx(t / 8 + 30e-12)


def test_calibrate_reaches_through_the_coarse_step():
    t, lsb = 1e-9, 1e-9 / 4096
    tap = np.zeros(8)
    # 80 ps long: past r's own 31 ps, inside the 93.75 ps r and rc reach below their start
    r = lms.calibrate(tap, lsb, t, replica_offset=80e-12)
    assert not r.trim_range and r.coarse == 0
    # 110 ps: past the reach, the flag rises with r and rc at the bottom
    r = lms.calibrate(tap, lsb, t, replica_offset=110e-12)
    assert r.trim_range and r.coarse == 0 and r.replica == 0
