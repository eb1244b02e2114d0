"""Waveform arithmetic shared by the benches"""
import os

import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def time_nonneg(tt, h):
    """Time during which the piecewise-linear h(tt) is at or above zero."""
    total = 0.0
    for j in range(len(tt) - 1):
        h0, h1, dt = h[j], h[j + 1], tt[j + 1] - tt[j]
        if h0 >= 0 and h1 >= 0:
            total += dt
        elif h0 >= 0 or h1 >= 0:
            total += dt * max(h0, h1) / abs(h1 - h0)
    return total


def as_file(value, folder, name):
    """$SIGNOFF_HEADER / $SIGNOFF_NETLIST: a path, or else the text itself written to
    folder/name."""
    if os.path.isfile(value):
        return os.path.abspath(value)
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(value)
    return path
