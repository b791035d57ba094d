"""Edge arithmetic on simulated waveforms"""

import numpy as np


class WaveformError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time runs backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _checked(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising crossings after the first `skip`."""
    edges = crossings(t, v, level, rising=True)[skip:]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, skip=2):
    """Mean high time over period, from whole periods after the first `skip` rising edges."""
    rises = crossings(t, v, level, rising=True)[skip:]
    falls = crossings(t, v, level, rising=False)
    if rises.size < 2:
        raise WaveformError(f"only {rises.size} rising edges after skipping {skip}")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges in the period from {start:.4g} s")
        highs.append(inside[0] - start)
    return float(np.sum(highs) / (rises[-1] - rises[0]))
