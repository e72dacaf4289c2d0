"""Open-loop gain of the charge-pump loop"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParams:
    icp: float = 100e-6
    kvco: float = 2.0e9
    n: int = 16
    r: float = 4.24e3
    c1: float = 18.9e-12
    c2: float = 1.18e-12
    tref: float = 4e-9

    def check(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "tref"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopError(f"{name} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r} must be finite and positive")
        return self


def filter_impedance(f, params):
    """Z(s) of R in series with C1, shunted by C2, seen by the pump."""
    p = params.check()
    s = 2j * np.pi * np.asarray(f, dtype=float)
    total = p.c1 + p.c2
    return (1 + s * p.r * p.c1) / (s * total * (1 + s * p.r * p.c1 * p.c2 / total))


def open_loop(f, params, delay=True):
    """G(s) = Icp/2pi Z(s) 2pi Kvco/s / N, times exp(-s Tref/2) for the PFD's sampling."""
    p = params.check()
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be finite and positive")
    s = 2j * np.pi * f
    gain = p.icp / (2 * np.pi) * filter_impedance(f, p) * (2 * np.pi * p.kvco / s) / p.n
    if delay:
        gain = gain * np.exp(-s * p.tref / 2)
    return gain


def crossover(params, delay=True):
    """Crossover frequency of |G| = 1 and the phase margin there, in Hz and degrees."""
    p = params.check()

    # bracket the crossover; |G| falls monotonically for a type II loop with its pole above the zero
    low, high = 1e3, 1e11
    excess = lambda f: math.log(abs(open_loop(f, p, delay=False)))
    if excess(low) <= 0 or excess(high) >= 0:
        raise LoopError("no crossover between 1 kHz and 100 GHz")
    f_c = brentq(excess, low, high, xtol=1e-3, rtol=1e-12)

    phase = np.degrees(np.angle(open_loop(f_c, p, delay=False)))
    if delay:
        phase -= np.degrees(np.pi * f_c * p.tref)
    return f_c, 180.0 + phase


def design(params, kvco, target=8e6, hold="icp"):
    """Loop parameters for a measured Kvco with the crossover at target.

    hold="icp" keeps the pump current and scales R, C1 and C2 so that the zero and
    the pole keep their ratios to the crossover. hold="filter" keeps R, C1 and C2 and
    solves for Icp, which moves those ratios a little.
    """
    p = replace(params, kvco=kvco).check()
    if not (math.isfinite(target) and target > 0):
        raise LoopError(f"target {target!r} must be finite and positive")
    f_now, _ = crossover(replace(params).check(), delay=False)

    if hold == "icp":
        # scale time constants by 1/a and total capacitance so that |G(a s)| keeps its shape
        a = target / f_now
        scale_c = (p.icp * p.kvco) / (params.icp * params.kvco) / a**2
        c1, c2 = params.c1 * scale_c, params.c2 * scale_c
        r = params.r * params.c1 / (a * c1)
        return replace(p, r=r, c1=c1, c2=c2)

    if hold == "filter":
        def excess(icp):
            return crossover(replace(p, icp=icp), delay=False)[0] - target
        low, high = p.icp / 100, p.icp * 100
        if excess(low) * excess(high) > 0:
            raise LoopError("no pump current within a factor of 100 reaches the target")
        return replace(p, icp=brentq(excess, low, high, rtol=1e-10))

    raise LoopError(f"hold must be 'icp' or 'filter', not {hold!r}")
