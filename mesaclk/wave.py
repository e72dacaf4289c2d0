"""Edges, periods and phase of simulated waveforms"""

import numpy as np


class WaveError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    return time, value


def crossings(time, value, level, direction=+1):
    """Interpolated times where value crosses level, rising (+1), falling (-1) or both (0)."""
    time, value = _arrays(time, value)
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, start=None):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, value, level, +1)
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 2:
        raise WaveError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_edges(ref, fb):
    """Each ref edge with its nearest fb edge; returns the pairs' time errors fb - ref."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise WaveError("no edges to pair")
    index = np.searchsorted(fb, ref)
    left = np.clip(index - 1, 0, fb.size - 1)
    right = np.clip(index, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    return nearest - ref


def count_between(edges, starts, stops):
    """Number of edges in each half-open interval [start, stop)."""
    edges = np.sort(np.asarray(edges, dtype=float))
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    return np.searchsorted(edges, stops, "left") - np.searchsorted(edges, starts, "left")


def worst(values):
    """Value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveError("no finite values")
    return float(values[np.argmax(np.abs(values))])
