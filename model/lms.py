"""Per-edge sign-sign LMS calibration"""
import math
import numbers
from collections import deque
from dataclasses import dataclass, field

import numpy as np

TAPS = 8
FRAC = 3                      # fractional accumulator bits
ONE = 1 << FRAC               # one code LSB in accumulator units
MID = 128
TOP = 255
AVERAGE = 16                  # rotations in the frozen mean
# the replica's coarse step rc (two bits): a higher rc lengthens T_rep as a higher r does,
# by COARSE codes of r; r at a rail moves rc one step toward it and r back by COARSE
RC_START = 2                  # one step up, two down (doc/replica-mismatch.md: too few up)
RC_TOP = 3
COARSE = 128


@dataclass
class Gear:
    mu: float                 # step in code LSB
    rotations: int


SCHEDULE = (Gear(2.0, 64), Gear(1.0, 32), Gear(0.5, 32), Gear(0.25, 64))


def schedule_rotations(schedule=SCHEDULE):
    """Rotations from the start of calibration to the frozen codes."""
    return sum(g.rotations for g in schedule) + AVERAGE


def calibration_time(tref, schedule=SCHEDULE, latency=2):
    """One decision a logic cycle (four reference periods), eight a rotation."""
    return (schedule_rotations(schedule) * TAPS + latency) * 4 * tref


def _real(where, **values):
    """Each value a finite real number."""
    for name, x in values.items():
        if not isinstance(x, numbers.Real):
            raise TypeError(f"{where}: {name} {x!r} is not a number")
        if not math.isfinite(x):
            raise ValueError(f"{where}: {name} is {x}")


# --- the edges --------------------------------------------------------------------------

def half_periods(tap_error, codes, lsb, tref):
    """S_k = t_k+1 - t_k at the PI outputs; tap 8 is tap 0 one period on."""
    p = np.asarray(tap_error, dtype=float) + lsb * np.asarray(codes, dtype=float)
    return tref / TAPS + np.roll(p, -1) - p


def period_errors(tap_error, codes, lsb, tref):
    """Output period error S_2m + S_2m+1 - T/4, m = 0..3."""
    s = half_periods(tap_error, codes, lsb, tref)
    return s[0::2] + s[1::2] - tref / 4


def bridge(stage_error, lock_error=0.0):
    """Tap errors of a locked line from its stages' delay errors: the line's end is held
    at T plus the lock error, so the taps form a Brownian bridge plus a ramp."""
    d = np.asarray(stage_error, dtype=float)
    if d.shape != (TAPS,):
        raise ValueError(f"need {TAPS} stage errors")
    t = np.concatenate(([0.0], np.cumsum(d)))
    k = np.arange(TAPS + 1) / TAPS
    t = t - k * t[-1] + k * lock_error
    return t[:TAPS]


# --- the loop ---------------------------------------------------------------------------

@dataclass
class Result:
    codes: np.ndarray
    replica: int
    coarse: int                      # the replica's coarse step rc
    frozen_error: float              # s, largest |period error| with the frozen codes
    trim_range: bool
    decisions: int
    trace: list = field(default_factory=list)


def replica_time(tref, offset, replica_lsb, code, coarse, coarse_lsb=None):
    """T_rep: T/8 plus its offset, r's codes about mid and rc's steps about RC_START."""
    coarse_lsb = COARSE * replica_lsb if coarse_lsb is None else coarse_lsb
    return tref / TAPS + offset + replica_lsb * (code - MID) + coarse_lsb * (coarse - RC_START)


def coarse_carry(rep, rc):
    """r at a rail with a coarse step left: rc one step toward the rail, r back by COARSE
    codes (the accumulator in its units); else unchanged."""
    code = rep >> FRAC
    if code == TOP and rc < RC_TOP:
        return rep - COARSE * ONE, rc + 1
    if code == 0 and rc > 0:
        return rep + COARSE * ONE, rc - 1
    return rep, rc


def calibrate(tap_error, lsb, tref, noise=0.0, latency=2, schedule=SCHEDULE, seed=0,
              replica_offset=0.0, replica_lsb=None, extra=0, trace=False, coarse_lsb=None):
    """Sign-sign LMS on the eight PI codes and the replica code.

    Decision n measures half-period k = n mod 8 against the replica, s_k = sign(S_k -
    T_rep + noise), with the codes of `latency` logic cycles before; then
    d_k += mu (s_k - s_k-1) and the replica code += mu s_k, r carried into its coarse
    step rc at a rail (coarse_carry). A tap code at a rail, or r at a rail with rc at
    that end, for AVERAGE rotations raises trim_range and every code holds. `extra`
    rotations of the last gear run before the frozen mean (the freeze instant).
    """
    if not 0 <= latency < TAPS:
        raise ValueError("a decision must be applied before its edge is measured again")
    rng = np.random.default_rng(seed)
    tap = np.asarray(tap_error, dtype=float)
    replica_lsb = lsb if replica_lsb is None else replica_lsb
    acc = np.full(TAPS, MID * ONE, dtype=np.int64)
    rep = MID * ONE
    rc = RC_START
    sign = np.zeros(TAPS)
    past = deque([(acc.copy(), rep, rc)] * (latency + 1), maxlen=latency + 1)
    at_rail = np.zeros(TAPS, dtype=int)
    rep_rail = 0
    flag = False
    gears = list(schedule)
    gears[-1] = Gear(gears[-1].mu, gears[-1].rotations + extra + AVERAGE)
    total = sum(g.rotations for g in gears)
    snapshots = deque(maxlen=AVERAGE)
    log = []
    n = 0
    rotation = 0
    for gear in gears:
        step = int(round(gear.mu * ONE))
        if step < 1:
            raise ValueError(f"step {gear.mu} LSB is under the accumulator's resolution")
        for _ in range(gear.rotations):
            for k in range(TAPS):
                seen_acc, seen_rep, seen_rc = past[0]
                s = half_periods(tap, seen_acc >> FRAC, lsb, tref)
                t_rep = replica_time(tref, replica_offset, replica_lsb, seen_rep >> FRAC, seen_rc,
                                     coarse_lsb)
                sign[k] = 1.0 if s[k] - t_rep + noise * rng.standard_normal() > 0 else -1.0
                if not flag:
                    acc[k] += step * int(sign[k] - sign[k - 1])
                    rep += step * int(sign[k])
                    acc[k] = min(max(acc[k], 0), TOP * ONE + ONE - 1)
                    rep = min(max(rep, 0), TOP * ONE + ONE - 1)
                    rep, rc = coarse_carry(rep, rc)
                past.append((acc.copy(), rep, rc))
                n += 1
            rotation += 1
            codes = acc >> FRAC
            at_rail = np.where((codes == 0) | (codes == TOP), at_rail + 1, 0)
            r = rep >> FRAC
            rep_rail = rep_rail + 1 if (r == 0 and rc == 0) or (r == TOP and rc == RC_TOP) else 0
            if np.any(at_rail >= AVERAGE) or rep_rail >= AVERAGE:
                flag = True
            snapshots.append(acc.copy())
            if trace:
                err = period_errors(tap, codes, lsb, tref)
                log.append((rotation, float(np.max(np.abs(err)))))
    frozen = np.rint(np.mean(snapshots, axis=0) / ONE).astype(int)
    err = period_errors(tap, frozen, lsb, tref)
    return Result(frozen, int(rep >> FRAC), rc, float(np.max(np.abs(err))), flag, n, log)


def worst_frozen_error(seeds, stage_sigma, lsb, tref, noise, latency=2, freezes=8,
                       lock_error=5e-12, schedule=SCHEDULE):
    """Worst period error over random freeze instants and seeds: (worst, per seed)."""
    if seeds is None or len(seeds) == 0:
        raise ValueError(f"worst_frozen_error: no seeds ({seeds!r})")
    if not isinstance(freezes, numbers.Integral):
        raise TypeError(f"worst_frozen_error: freezes {freezes!r} is not a whole number")
    if freezes < 1:
        raise ValueError(f"worst_frozen_error: freezes {freezes}, no freeze instant to run")
    _real("worst_frozen_error", stage_sigma=stage_sigma, lsb=lsb, tref=tref, noise=noise,
          lock_error=lock_error)
    if stage_sigma < 0 or noise < 0:
        raise ValueError(f"worst_frozen_error: stage_sigma {stage_sigma}, noise {noise} negative")
    if lsb <= 0 or tref <= 0:
        raise ValueError(f"worst_frozen_error: lsb {lsb}, tref {tref} must be positive")
    per_seed = []
    for seed in seeds:
        rng = np.random.default_rng(1000 + seed)
        tap = bridge(stage_sigma * rng.standard_normal(TAPS), lock_error)
        offset = 5e-12 * rng.standard_normal()
        worst = 0.0
        for extra in rng.integers(0, 64, freezes):
            r = calibrate(tap, lsb, tref, noise, latency, schedule, seed=seed * 97 + int(extra),
                          replica_offset=offset, extra=int(extra))
            worst = max(worst, r.frozen_error)
        per_seed.append(worst)
    return max(per_seed), per_seed


# --- the comb response --------------------------------------------------------------------
# Per edge n (tap k = n mod 8), e_n = (S_k - S_k-1) = x_n+1 - 2 x_n + x_n-1 and each code
# moves once a rotation, so c = mu z^-8 / (1 - z^-8) e. Then x = d / (1 + beta) with
# beta(z) = K z^-L (1 - z^-1)^2 / (1 - z^-8), K = -mu (the second difference is negative
# at low frequency) and L = 7 (a rotation less the look-ahead of edge k+1), for any logic
# latency from one to six decisions.

LOOP_DELAY = 7


def sign_gain(mu, lsb, sigma):
    """Linear gain of a sign decision with Gaussian noise, E[sign(x + n)] = sqrt(2 / pi)
    x / sigma for small x, times a step of mu LSB: the loop's K is minus this."""
    _real("sign_gain", mu=mu, lsb=lsb, sigma=sigma)
    if mu <= 0 or lsb <= 0 or sigma <= 0:
        raise ValueError(f"sign_gain: mu {mu}, lsb {lsb} and sigma {sigma} must be positive")
    return mu * lsb * math.sqrt(2 / math.pi) / sigma


def loop_gain(K, L, z):
    """beta(z) = K z^-L (1 - z^-1)^2 / (1 - z^-8), per edge."""
    _real("loop_gain", K=K)
    if not isinstance(L, numbers.Integral):
        raise TypeError(f"loop_gain: delay L {L!r} is not a whole number of edges")
    if L < 0:
        raise ValueError(f"loop_gain: delay L {L} is negative")
    z = np.asarray(z, dtype=complex)
    if z.size == 0 or not np.all(np.isfinite(z) & (z != 0)):
        raise ValueError(f"loop_gain: z {z} is empty, zero or not finite")
    beta = K * z ** (-L) * (1 - 1 / z) ** 2 / (1 - z ** (-TAPS))
    if not np.all(np.isfinite(beta)):
        raise ValueError("loop_gain: z on a notch (z^8 = 1), where beta is infinite: use comb")
    return beta


def comb(K, nu, L=LOOP_DELAY):
    """G = 1 / (1 + beta) at nu cycles per edge (the reference harmonics are at m / 8).
    Written as (1 - z^-8) / (1 - z^-8 + K z^-L (1 - z^-1)^2), finite at the notches;
    G(1) = 1, the common mode, which no code moves."""
    nu = np.atleast_1d(np.asarray(nu, dtype=float))
    z = np.exp(2j * np.pi * nu)
    num = 1 - z ** (-TAPS)
    den = num + K * z ** (-L) * (1 - 1 / z) ** 2
    g = np.ones_like(z)
    dc = np.isclose(np.mod(nu + 0.5, 1.0) - 0.5, 0.0, atol=1e-12)
    g[~dc] = num[~dc] / den[~dc]
    return g


def comb_poles(K, L=LOOP_DELAY):
    """Closed-loop poles in z, less the common-mode root at z = 1.
    With w = z^-1 the denominator is 1 - w^8 + K w^L (1 - w)^2."""
    P = np.polynomial.Polynomial
    den = P([1] + [0] * 7 + [-1]) + K * P([0] * L + [1]) * P([1, -1]) ** 2
    quotient, _ = divmod(den, P([1, -1]))
    return 1 / quotient.roots()
