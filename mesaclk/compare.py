"""Model against the ten-cycle run"""

from dataclasses import replace

import numpy as np

from mesaclk import model
from mesaclk.model import ModelError

# start state and edges that the ten-cycle run hands over
SCALARS = ("open_vctrl", "open_frequency", "start_time", "vctrl0", "vc1_0", "icp0", "icp_end", "first_error")
EDGES = ("ref_edges", "fb_edges")
CYCLES = 10

# The model starts this long before the earlier first edge. With 20 ps, the XSPICE detector lost
# its first ref edge and dn stayed on.
LEAD = 100e-12

# The model's first fb edge must land this close to the run's after it is placed again.
PLACEMENT = 0.2e-12

# Edge times and the first error read from the run must agree this closely.
EDGE_MATCH = 1e-12

BACK_STEPS = 50

# A model pump branch turns on this long after its input edge: the flop's clock delay and half
# the switch's ramp.
PUMP_DELAY = model.CLOCK_DELAY + model.EDGE_RISE / 2


def model_error_pct(measured, predicted, step):
    """Largest difference of the two phase-error sequences, as a share of the phase step."""
    try:
        measured = np.asarray(measured, dtype=float)
        predicted = np.asarray(predicted, dtype=float)
        step = float(step)
    except (TypeError, ValueError) as err:
        raise ModelError(f"phase errors are garbled: {err}") from None
    if measured.ndim != 1 or measured.size == 0 or measured.shape != predicted.shape:
        raise ModelError(f"{measured.size} measured and {predicted.size} predicted errors do not pair up")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ModelError("a phase error is not finite")
    if not np.isfinite(step) or step == 0:
        raise ModelError(f"phase step {step!r} is not a finite, non-zero time")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def baseline(core, vdd, cycles=CYCLES):
    """Start state, edges and errors of the ten-cycle run, checked; a missing or garbled one fails."""
    found = {}
    for name in SCALARS:
        value = core.get(name)
        if value is None:
            raise ModelError(f"the ten-cycle run gives no {name}")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"{name} = {value!r} is not a number")
        found[name] = float(value)
        if not np.isfinite(found[name]):
            raise ModelError(f"{name} is not finite")
    for name in EDGES + ("errors",):
        value = core.get(name)
        if value is None:
            raise ModelError(f"the ten-cycle run gives no {name}")
        try:
            found[name] = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is garbled") from None
        if np.asarray(value).dtype.kind not in "iuf":
            raise ModelError(f"{name} holds something other than numbers")
        if found[name].ndim != 1 or not np.all(np.isfinite(found[name])):
            raise ModelError(f"{name} is not a list of finite times")

    # sizes
    errors, ref, fb = found["errors"], found["ref_edges"], found["fb_edges"]
    if errors.size < cycles:
        raise ModelError(f"the ten-cycle run gives {errors.size} phase errors, fewer than {cycles}")
    if ref.size < errors.size or fb.size < errors.size:
        raise ModelError(f"{ref.size} ref and {fb.size} fb edges for {errors.size} cycles")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ModelError("edge times must rise")

    # the state and the edges must belong together
    if found["open_frequency"] <= 0 or found["icp0"] <= 0 or found["icp_end"] <= 0:
        raise ModelError("open-loop frequency and Icp must be positive")
    for name in ("open_vctrl", "vctrl0", "vc1_0"):
        if not 0 < found[name] < vdd:
            raise ModelError(f"{name} = {found[name]:.4f} V lies outside the supply")
    first_error = found["first_error"]
    if abs(first_error) >= model.TREF / 2:
        raise ModelError(f"first error {first_error * 1e12:.1f} ps is not within half a period")
    if abs(errors[0] - first_error) > EDGE_MATCH:
        raise ModelError(f"first error {first_error * 1e12:.2f} ps is not the first of the errors "
                         f"({errors[0] * 1e12:.2f} ps)")
    paired = model.phase_errors(ref[:errors.size], fb, model.TREF)
    if np.max(np.abs(paired - errors)) > EDGE_MATCH:
        raise ModelError("the errors are not those of the ref and fb edges, cycle by cycle")
    return found


def anchored(params, open_vctrl, open_frequency):
    """The fitted tuning curve shifted through the open-loop point, and its residual there before."""
    residual = float(params.frequency(open_vctrl)) / open_frequency - 1
    shifted = replace(params, f0=params.f0 + open_frequency - float(params.frequency(open_vctrl)))
    return shifted.check(), residual


def scaled_icp(params, icp):
    """The fitted pump currents scaled together so that their mean is icp."""
    scale = icp / ((params.i_up + params.i_down) / 2)
    return replace(params, i_up=params.i_up * scale, i_down=params.i_down * scale,
                   i_unit=params.i_unit * scale).check(), scale


def state_before(params, vctrl, vc1, at, up_from, down_from, origin):
    """Filter plates at origin, carried back from at with the model's own pump and filter.

    A pump branch runs from its edge time to at; an edge at or before origin is not allowed.
    """
    p = params
    r, c1, c2 = p.r * p.rspread, p.c1 * p.cspread, p.c2 * p.cspread
    if min(up_from, down_from) <= origin:
        raise ModelError("a pump branch runs from before the model's start")

    def slope(state, current):
        through = (state[0] - state[1]) / r
        return np.array([(current - through) / c2, through / c1])

    # constant current between the edges, four-stage Runge-Kutta backwards in each piece
    bounds = sorted({at, origin} | {edge for edge in (up_from, down_from) if origin < edge < at}, reverse=True)
    state = np.array([vctrl, vc1], dtype=float)
    for later, earlier in zip(bounds[:-1], bounds[1:]):
        middle = (later + earlier) / 2
        current = (p.i_up if up_from <= middle else 0.0) - (p.i_down if down_from <= middle else 0.0)
        h = -(later - earlier) / BACK_STEPS
        for _ in range(BACK_STEPS):
            k1 = slope(state, current)
            k2 = slope(state + h / 2 * k1, current)
            k3 = slope(state + h / 2 * k2, current)
            k4 = slope(state + h * k3, current)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return float(state[0]), float(state[1])


def run_from(params, folder, ref_edges, vctrl0, vc1_0, start_time, first_error, name="compare"):
    """Model errors fb - ref at each given ref edge, from a filter state at start_time.

    The first fb edge falls first_error after the first ref edge. The model's detector must
    see both first edges, so the state is carried back to LEAD before the earlier of them.
    Its first fb edge is then placed again by what the first run missed, because the fb
    threshold lags the divided phase by a few ps.
    """
    params = params.check()
    ref_edges = np.asarray(ref_edges, dtype=float)
    first_ref = float(ref_edges[0])
    first_fb = first_ref + first_error
    if max(first_ref, first_fb) < start_time:
        raise ModelError("the start state is taken after both first edges")
    origin = min(first_ref, first_fb, start_time) - LEAD
    up_from = first_ref + PUMP_DELAY if first_ref + PUMP_DELAY < start_time else np.inf
    down_from = first_fb + PUMP_DELAY if first_fb + PUMP_DELAY < start_time else np.inf
    vctrl, vc1 = state_before(params, vctrl0, vc1_0, start_time, up_from, down_from, origin)

    # run, then place the first fb edge again by what the first run missed
    edges = ref_edges - origin
    stop = edges[-1] + 0.5 / params.fref
    target = first_fb - origin
    for attempt in range(2):
        fb, _, _ = model.run_behavioural(params, folder, f"{name}{attempt}", edges, vctrl, target, stop,
                                         vc1_start=vc1)
        errors = model.phase_errors(edges, fb, 1 / params.fref)
        missed = errors[0] - first_error
        target -= missed
    if abs(missed) > PLACEMENT:
        raise ModelError(f"the model's first fb edge lands {missed * 1e12:.2f} ps off the run's")
    return errors


def model_from_core(params, core, folder, cycles=CYCLES, say=print):
    """Model started as the ten-cycle run starts, and its phase errors at the run's ref edges.

    The tuning curve is shifted through the run's open-loop point and the pump currents scaled
    to the run's Icp at the start. No lead cycles run ahead of the start.
    """
    params = params.check()
    base = baseline(core, params.vdd, cycles)
    shifted, residual = anchored(params, base["open_vctrl"], base["open_frequency"])
    scaled, scale = scaled_icp(shifted, base["icp0"])
    say(f"compare: fitted curve {residual * 100:+.3f}% off the open-loop run at {base['open_vctrl']:.4f} V, "
        f"shifted through it")
    say(f"compare: Icp {base['icp0'] * 1e6:.1f} uA at the start and {base['icp_end'] * 1e6:.1f} uA at the end, "
        f"fitted currents scaled by {scale:.3f}")
    say(f"compare: start at {base['start_time'] * 1e9:.3f} ns, vctrl {base['vctrl0']:.4f} V, "
        f"vc1 {base['vc1_0']:.4f} V, first error {base['first_error'] * 1e12:.1f} ps")
    count = base["errors"].size
    errors = run_from(scaled, folder, base["ref_edges"][:count], base["vctrl0"], base["vc1_0"],
                      base["start_time"], base["first_error"])
    return {"errors": errors, "measured": base["errors"], "residual": residual, "scale": scale,
            "params": scaled}
