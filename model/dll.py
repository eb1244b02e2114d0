"""Sampled first-order DLL"""
import math

import numpy as np


def loop_beta(kdl_s_per_v, icp_a, cloop_f):
    """beta = K_DL Icp / Cloop: the share of the line error removed each reference cycle."""
    if kdl_s_per_v <= 0 or icp_a <= 0 or cloop_f <= 0:
        raise ValueError(f"K_DL, Icp and Cloop must be positive: {kdl_s_per_v}, {icp_a}, {cloop_f}")
    return kdl_s_per_v * icp_a / cloop_f


def bandwidth(beta, fref):
    """f_bw = -ln(1 - beta) f_ref / 2 pi."""
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} is outside (0, 1): the loop does not settle monotonically")
    return -math.log(1 - beta) * fref / (2 * math.pi)


def beta_for_bandwidth(f_bw, fref):
    return 1 - math.exp(-2 * math.pi * f_bw / fref)


def settle(e0, beta, n):
    """e[n+1] = (1 - beta) e[n], from e[0] = e0, n values."""
    return e0 * (1 - beta) ** np.arange(n)


def step_response(beta, dT, n):
    """Line error after a reference period step dT, at lock: e[n] = -dT (1 - beta)^n."""
    return settle(-dT, beta, n)


def fit_beta(err, floor=0.05):
    """beta from a settling response e[n] = e0 (1 - beta)^n.

    Uses the samples from the first until |e| falls under `floor` of |e0|, by a
    least-squares line through log|e|; a sign change before that is not first-order.
    """
    if not 0 < floor < 1:
        raise ValueError(f"fit_beta: floor {floor} is outside (0, 1), a share of the first sample")
    e = np.asarray(err, dtype=float)
    if e.ndim != 1 or len(e) < 3 or not np.all(np.isfinite(e)):
        raise ValueError("a response needs at least three finite samples")
    if e[0] == 0:
        raise ValueError("the response starts at zero")
    rel = e / e[0]
    under = np.abs(rel) < floor
    end = np.argmax(under) if np.any(under) else len(e)
    if np.any(rel[:end] <= 0):
        raise ValueError("fit_beta: the response err changes sign before it falls under the "
                         f"floor {floor}: not first-order")
    if end < 3:
        raise ValueError(f"only {end} samples above {floor:.0%} of the first")
    n = np.arange(end)
    slope = np.polyfit(n, np.log(rel[:end]), 1)[0]
    return 1 - math.exp(slope)


def model_error_pct(err, beta, dT):
    """Largest gap between a measured step response and e[n] = -dT (1 - beta)^n, in % of
    the step."""
    e = np.asarray(err, dtype=float)
    if len(e) == 0 or not np.all(np.isfinite(e)) or dT == 0:
        raise ValueError("an empty or garbled response, or no step")
    return float(np.max(np.abs(e - step_response(beta, dT, len(e)))) / abs(dT) * 100)


def settled(err, window=5, tol=0.5e-12):
    """The stated settling test: the mean of the last `window` cycles lies within `tol` of
    the mean of the `window` before."""
    e = np.asarray(err, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"settled: err has shape {e.shape}, not one error a cycle")
    if len(e) < 2 * window:
        return False
    return abs(e[-window:].mean() - e[-2 * window:-window].mean()) <= tol
