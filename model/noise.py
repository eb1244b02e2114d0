"""Random jitter of the output edges"""
import math

import numpy as np

STAGES = 8
GROUPS = ("line", "pi", "comb", "cp")


def _curve(name, *arrays, positive=()):
    """Finite 1-D arrays of one length (at least two points), as float arrays."""
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    for i, a in enumerate(out):
        if a.ndim != 1 or len(a) != n or n < 2:
            raise ValueError(f"{name}: arrays must be 1-D, of one length and at least 2 long")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: non-finite value")
        if i in positive and np.any(a < 0):
            raise ValueError(f"{name}: negative noise density")
    return out


def fit_flicker_white(f, s):
    """S(f) = a / f + b, fitted in relative error: (a, b), neither negative."""
    f, s = _curve("fit_flicker_white", f, s, positive=(0, 1))
    if np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("fit_flicker_white: frequencies and densities must be positive")
    m = np.column_stack([1 / f, np.ones_like(f)]) / s[:, None]
    a, b = np.linalg.lstsq(m, np.ones_like(f), rcond=None)[0]
    if a < 0:
        a, b = 0.0, 1 / np.mean(1 / s)
    if b < 0:
        a, b = 1 / np.mean(1 / (s * f)), 0.0
    return float(a), float(b)


# Edge of one block

def white_variance(tau, h, b):
    """sigma^2 = 1/2 int h(tau)^2 b(tau) dtau.

    h is the edge's shift per charge injected at tau (s/C), b the one-sided white density
    of the current into the node at that bias point (A^2/Hz).
    """
    tau, h, b = _curve("white_variance", tau, h, b, positive=(2,))
    return 0.5 * float(np.trapezoid(h * h * b, tau))


def flicker_coefficient(tau, h, a):
    """c = (int h(tau) sqrt(a(tau)) dtau)^2: the edge error's one-sided density is c / f.

    a(tau) / f is the flicker density into the node at the bias point tau; flicker is
    slow against the edge, so one sample of it moves the whole edge.
    """
    tau, h, a = _curve("flicker_coefficient", tau, h, a, positive=(2,))
    return float(np.trapezoid(h * np.sqrt(a), tau)) ** 2


def edge_psd(f, var, c, f_ref):
    """One-sided density of a per-cycle error: white var a sample, flicker c / f."""
    return 2 * var / f_ref + c / np.asarray(f, dtype=float)


# The loop: the line restarts every reference cycle, so nothing builds up from one cycle
# to the next; the loop takes the slow part of the whole line's error out of vctrl, and
# with vctrl every stage and every PI (r stages' worth) moves.

def loop_lowpass(f, f_ref, beta):
    """L(z) = beta z^-1 / (1 - (1 - beta) z^-1): the correction per unit line error."""
    z1 = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return beta * z1 / (1 - (1 - beta) * z1)


def line_gain2(f, f_ref, beta, k, r):
    """Tap k from eight alike stages: sum_j |[j <= k] - (k + r)/8 L|^2."""
    g = (k + r) / STAGES * loop_lowpass(f, f_ref, beta)
    return k * np.abs(1 - g) ** 2 + (STAGES - k) * np.abs(g) ** 2


def cp_gain2(f, f_ref, beta, k, r):
    """Tap k from an error referred to the PFD input (charge / Icp): |(k + r)/8 L|^2."""
    f_all = np.asarray(f, dtype=float)
    if f_all.size == 0 or not np.all(np.isfinite(f_all)):
        raise ValueError(f"cp_gain2: frequencies f {f} are empty or not finite")
    if not 0 < f_ref < math.inf:
        raise ValueError(f"cp_gain2: reference rate f_ref {f_ref} is not positive and finite")
    if not 0 < beta < 2:
        raise ValueError(f"cp_gain2: beta {beta} is outside (0, 2), where the loop is stable")
    return np.abs((k + r) / STAGES * loop_lowpass(f, f_ref, beta)) ** 2


def window(f, length, start):
    """int over [start, start + length] of e^(j 2 pi f u) du / length."""
    f = np.asarray(f, dtype=float)
    return np.sinc(f * length) * np.exp(1j * np.pi * f * (2 * start + length))


def bias_gain(f, f_ref, beta, k, r, pi_delay):
    """Tap k from a continuous delay error b(t) common to all stages (s a stage): the
    edge averages b over its k stages, T/8 each, then over the PI; the loop takes
    out the slow part. Relative to the time the edge leaves tap k."""
    line = k * window(f, k / (STAGES * f_ref), -k / (STAGES * f_ref)) if k else 0
    return (line + r * window(f, pi_delay, 0.0)) * (1 - loop_lowpass(f, f_ref, beta))


def band_variance(f, psd):
    f, psd = _curve("band_variance", f, psd, positive=(1,))
    return float(np.trapezoid(psd, f))


def resample(f_new, f, s):
    """A density on another frequency grid, log-log, held flat past its ends."""
    f, s = _curve("resample", f, s, positive=(1,))
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("resample: frequencies must be positive and rising")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, 1e-300))))


# Output clock

def tap_variances(src, bias, f_ref, beta, r, pi_delay, f_lo, points=2000):
    """In-band variance of every tap's output edge (k = 0..7), by group.

    src maps each per-cycle source to (white variance a sample, flicker c): `stage` (one
    line stage), `refbuf`, `pi`, `comb_even`, `comb_odd` (the combiner's path of a rising
    and of a falling output edge), `cp` (charge noise / Icp). bias = (f, S): the one-sided
    density of one stage's delay error from the bias block, continuous in time. Even
    taps make the rising output edges, odd taps the falling ones. Every edge is a
    sequence at the reference rate, taken from f_lo up.
    """
    for key in ("stage", "refbuf", "pi", "comb_even", "comb_odd", "cp"):
        var, c = src[key]
        if not (np.isfinite(var) and np.isfinite(c)) or var < 0 or c < 0:
            raise ValueError(f"tap_variances: source {key} has {var}, {c}")
    if not 0 < beta < 1 or not 0 < f_lo < f_ref / 2:
        raise ValueError(f"tap_variances: beta {beta}, f_lo {f_lo}")
    f = np.geomspace(f_lo, f_ref / 2, points)
    psd = {key: edge_psd(f, *src[key], f_ref) for key in src}
    fb = np.geomspace(f_lo, bias[0][-1], points)
    sb = resample(fb, *bias)
    out = {g: np.zeros(STAGES) for g in GROUPS}
    for k in range(STAGES):
        comb = psd["comb_even"] if k % 2 == 0 else psd["comb_odd"]
        out["line"][k] = band_variance(f, line_gain2(f, f_ref, beta, k, r) * psd["stage"]
                                       + psd["refbuf"])
        out["pi"][k] = band_variance(f, psd["pi"])
        out["comb"][k] = band_variance(f, comb)
        out["cp"][k] = (band_variance(f, cp_gain2(f, f_ref, beta, k, r) * psd["cp"])
                        + band_variance(fb, np.abs(bias_gain(fb, f_ref, beta, k, r, pi_delay))
                                        ** 2 * sb))
    return out


def clock_jitter(taps):
    """rms jitter of the output clock, rising edges (even taps) or falling edges (odd
    taps), whichever is worse: (total, {group: share}, polarity). The shares add in
    squares to the total."""
    worst = None
    for name, ks in (("rising", slice(0, None, 2)), ("falling", slice(1, None, 2))):
        share = {g: float(np.sqrt(np.mean(taps[g][ks]))) for g in GROUPS}
        total = float(np.sqrt(sum(s * s for s in share.values())))
        if worst is None or total > worst[0]:
            worst = (total, share, name)
    return worst


def clock_psd(nu, f_ref, cycle_terms=(), continuous_terms=(), aliases=40):
    """One-sided density (s^2/Hz) of the timing error of one polarity's output edges,
    four a reference cycle (m = 0..3, T/4 apart), at offsets nu up to 2 f_ref.

    A per-cycle term (gains, var, c) reaches edge m with gains[m](f):
        S(nu) = 2/16 |sum_m e^(-j 2 pi nu m T/4) A_m(nu)|^2 S2(nu),
    S2 the two-sided density, periodic in f_ref (flicker skirts at every multiple).
    A continuous term (gains, density) reaches edge m through gains[m](f), relative to
    that edge's own time; its aliases l f_ref add up:
        S(nu) = 2/16 sum_l S(|nu - l f_ref|)/2 |sum_m e^(-j pi l m/2) G_m(nu - l f_ref)|^2.
    """
    nu = np.asarray(nu, dtype=float)
    fold = np.abs(nu - f_ref * np.round(nu / f_ref))
    total = np.zeros_like(nu)
    m = np.arange(4)
    for gains, var, c in cycle_terms:
        s2 = var / f_ref + c / (2 * np.maximum(fold, 1e-30))
        a = np.array([g(nu) for g in gains]) * np.exp(-2j * np.pi * np.outer(m, nu) / (4 * f_ref))
        total += 2 / 16 * np.abs(a.sum(axis=0)) ** 2 * s2
    for gains, density in continuous_terms:
        for l in range(-aliases, aliases + 1):
            f = nu - l * f_ref
            g = sum(np.exp(-1j * np.pi * l * i / 2) * gains[i](f) for i in m)
            total += 2 / 16 * density(np.maximum(np.abs(f), 1e-3)) / 2 * np.abs(g) ** 2
    return total


def phase_noise_dbc(psd, f_out):
    """L(f) in dBc/Hz from a one-sided timing-error density."""
    s, f = np.asarray(psd, dtype=float), np.asarray(f_out, dtype=float)
    if s.size == 0 or not np.all((s >= 0) & (s < math.inf)):
        raise ValueError(f"phase_noise_dbc: density psd {psd} is empty, negative or not finite")
    if f.size == 0 or not np.all((f > 0) & (f < math.inf)):
        raise ValueError(f"phase_noise_dbc: carrier f_out {f_out} is not positive and finite")
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(psd) / 2)
