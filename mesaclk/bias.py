"""Bias and preset measurements"""

import numpy as np


class BiasError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BiasError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise BiasError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BiasError("time does not increase")
    return time, value


def final_value(time, value, span):
    """Mean of the last span seconds of a waveform."""
    time, value = _arrays(time, value)
    if span <= 0 or span >= time[-1] - time[0]:
        raise BiasError(f"span {span} does not fit in the waveform")
    return float(value[time >= time[-1] - span].mean())


def settle_time(time, value, start, target, band):
    """Time from start until value enters target +- band for good.

    The waveform must end inside the band and stay there for its last tenth,
    so a run too short to show settling fails rather than passing.
    """
    time, value = _arrays(time, value)
    if band <= 0:
        raise BiasError(f"band {band} is not positive")
    if not time[0] <= start < time[-1]:
        raise BiasError(f"start {start} lies outside the waveform")
    after = time >= start
    outside = np.abs(value - target) > band
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(outside & tail):
        raise BiasError(f"not within {band:g} of {target:g} at the end of the run")
    late = np.flatnonzero(outside & after)
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the last entry into the band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    edge = target + band if v0 > target else target - band
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(entry - start)


def output_resistance(v_plus, v_minus, current):
    """Small-signal resistance from the voltages at +current and -current injected."""
    values = np.array([v_plus, v_minus, current], dtype=float)
    if not np.all(np.isfinite(values)) or current <= 0:
        raise BiasError("resistance needs finite voltages and a positive current")
    resistance = (v_plus - v_minus) / (2 * current)
    if resistance <= 0:
        raise BiasError(f"voltage falls as current is injected ({v_plus:g} V, {v_minus:g} V)")
    return float(resistance)


def figure(name, value, run):
    """One figure line as the benches print it."""
    if not np.isfinite(value):
        raise BiasError(f"{name} is not finite")
    return f"{name} = {value:.6g} ({run}, transistors)"
