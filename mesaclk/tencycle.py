"""Whole transistor core, open loop and ten reference cycles"""

import re
from pathlib import Path

import numpy as np

from mesaclk import pump, spice, wave

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "core.sp"
CORE_CELL = ROOT / "cells" / "core.sp"
TREF = 4e-9
ICP_TOLERANCE = 0.01

# Each run starts from the end of a short run from uic with the ring off, with every node
# held for its operating point (see bench/core.sp), so Icp is settled at once. Each run
# releases the divider half a nanosecond after its ring starts.
RING_START = 0.3e-9
RELEASE_DELAY = 0.5e-9
START_RUN = 0.5e-9

# The open-loop run reads the ring's frequency from this many edges after its first
# nanosecond, and must hold the divider's first fb edge, which comes within one divider
# period of its release. Both are sized with two ring periods to spare.
RING_SETTLE = 1e-9
RING_EDGES = 10
EDGE_MARGIN = 2

# Nodes that the deck sets itself, left out of the start state
DECK_NODES = {"vdd", "bias_en", "clr", "tsign", "band0", "band1", "band2", "band3",
              "s0", "s1", "s2", "vctrl", "vc1", "xcore.ivco"}

# A core run goes this far past the time that it is measured over
RUN_ON = 0.1e-9

# wrdata columns of bench/core.sp
OSC = "v(xcore.p0)"
SUPPLY = "vdd#branch"
SOURCE = "@n.xcore.xcp.npsrc[ids]"
SINK = "@n.xcore.xcp.nsk8[ids]"
COLUMNS = ("time", OSC, "v(fb)", "v(ref)", "v(vctrl)", "v(vc1)", SUPPLY, SOURCE, SINK)

# Nodes of the pump-only state deck that the core holds under other names
RENAMED = {"ibias": "icp"}
OWN_NODES = ("xcp.", "xbias.", "xpfd.")
DETECTOR_PINS = ("up", "upb", "dn", "dnb")


class LockError(RuntimeError):
    pass


def core_state(pump_lines):
    """The pump's, bias's and detector's node voltages from a pump-only deck, moved into the core.

    Every value is absolute, because the core's supply is at vdd from the start.
    """
    lines = []
    for line in pump_lines.splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line.strip())
        if not match:
            raise LockError(f"unreadable pump state line: {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise LockError(f"unreadable pump state line: {line!r}") from None
        if name.startswith(OWN_NODES) or name in DETECTOR_PINS:
            lines.append(f".ic v(xcore.{name})={value:.6e}")
        elif name in RENAMED:
            lines.append(f".ic v(xcore.{RENAMED[name]})={value:.6e}")
    for prefix in OWN_NODES:
        if not any(f"(xcore.{prefix}" in line for line in lines):
            raise LockError(f"the pump state holds no node of {prefix[1:-1]}")
    if not any("(xcore.icp)" in line for line in lines):
        raise LockError("the pump state holds no Icp node")
    return "\n".join(lines) + "\n"


def deck_params(band, ratio, vstart, tstop, max_step, sign, reference=None, loop_at=None,
                ring_start=RING_START):
    """Parameters of bench/core.sp; the loop and reference stay off unless given."""
    values = {
        "band": band, "ratio": ratio, "sign": int(sign > 0), "vstart": vstart,
        "ringon": ring_start, "release": ring_start + RELEASE_DELAY, "period": TREF, "tstop": tstop,
        "maxstep": max_step, "refon": 0, "reffirst": TREF, "loopon": 0, "loopat": tstop + TREF,
        "prerun": 0, "tstart": 0,
    }
    if reference is not None:
        values.update(refon=1, reffirst=reference)
    if loop_at is not None:
        values.update(loopon=1, loopat=loop_at)
    if not 0 <= band <= 15 or not 12 <= ratio <= 19:
        raise LockError(f"band {band} or ratio {ratio} is not a setting of the core")
    return values


def stage(folder, header, netlist, values, state, cells=None):
    """bench/core.sp with its parameters set, and its includes placed beside it.

    cells, when given, is the leaf cells' text to run in place of the netlist's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(Path(header).read_text())
    if cells is None:
        cells = pump.with_bias(Path(netlist).read_text())
    (folder / "cells.sp").write_text(cells.rstrip("\n") + "\n\n" + CORE_CELL.read_text())
    (folder / "core_state.sp").write_text(state)
    return pump.set_params(DECK.read_text(), values)


class StepError(LockError):
    pass


def start_lines(end_state, pump_ic):
    """.ic on every node of the core from a run's end state, the pump's own nodes from pump_ic.

    end_state maps wrdata names to values. Internal device nodes (a '#' in the name) and the
    nodes the deck sets itself are left out.
    """
    held = {}
    for line in pump_ic.splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line.strip())
        if not match:
            raise LockError(f"unreadable state line: {line!r}")
        held[match.group(1)] = float(match.group(2))
    nodes = {name: value for name, value in end_state.items()
             if name != "time" and "#" not in name and not name.startswith("@")
             and name not in DECK_NODES}
    missing = [name for name in held if name not in nodes]
    if missing:
        raise LockError(f"the start run has no node {missing[0]}")
    if not all(np.isfinite(value) for value in nodes.values()):
        raise LockError("the start run ends on a value that is not finite")
    nodes.update(held)
    return "".join(f".ic v({name})={value:.6e}\n" for name, value in sorted(nodes.items()))


def start_state(folder, header, netlist, band, ratio, vstart, max_step, sign, pump_ic, cells=None):
    """Every node of the core at the end of a short run from uic with the ring off."""
    folder = Path(folder)
    values = deck_params(band, ratio, vstart, START_RUN, max_step, sign, ring_start=1.0)
    values.update(prerun=1, tstart=0.98 * START_RUN)
    text = stage(folder, header, netlist, values, pump_ic, cells)
    (folder / "start.txt").unlink(missing_ok=True)
    spice.run(text, folder, "start", timeout=600)
    data = spice.read_wrdata(folder / "start.txt")
    if data["time"][-1] < 0.999 * START_RUN:
        raise LockError(f"the start run stopped at {data['time'][-1] * 1e9:.3f} ns")
    return start_lines({name: float(column[-1]) for name, column in data.items()}, pump_ic)


def mean_supply(data, start):
    """Mean current (A) drawn from the supply from start to the end of a core run."""
    t = data["time"]
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise LockError("fewer than two supply points to average")
    return float(-np.trapezoid(data[SUPPLY][window], t[window]) / (t[window][-1] - t[window][0]))


def run_core(folder, name, text, needed):
    """Run a staged core deck and return its columns up to needed (s) and its CPU (s).

    A run that stops on its time step before needed raises StepError, so that the bench can
    run it again at a shorter maximum step. ngspice can also stop on its last step, with every
    point already in place, so the deck runs a little past needed and a stop after needed
    keeps the run.
    """
    (Path(folder) / "core.txt").unlink(missing_ok=True)
    try:
        spice.run(text, folder, name, timeout=3600)
    except spice.SimError as error:
        log = Path(folder) / f"{name}.log"
        if not spice.stopped_on_step(log):
            raise
        reached = _last_time(Path(folder) / "core.txt")
        if reached < needed:
            raise StepError(f"{name} stopped on its time step at {reached * 1e9:.3f} ns after "
                            f"{spice.last_cpu():.0f} s of CPU") from error
        print(f"spice: {name} stopped on its time step at {reached * 1e9:.3f} ns, after the "
              f"{needed * 1e9:.3f} ns that it is measured over", flush=True)
    data = spice.read_wrdata(Path(folder) / "core.txt")
    missing = [column for column in COLUMNS if column not in data]
    if missing:
        raise LockError(f"{name}: core.txt lacks {missing}")
    if data["time"][-1] < needed:
        raise LockError(f"{name} ended at {data['time'][-1] * 1e9:.3f} ns, before {needed * 1e9:.3f} ns")
    keep = data["time"] <= needed
    return {column: values[keep] for column, values in data.items()}, spice.last_cpu()


def _last_time(path):
    try:
        return float(spice.read_wrdata(path)["time"][-1])
    except (spice.SimError, KeyError):
        return 0.0


def icp(data, at):
    """Mean of the pump's main source and sink currents (A) at the given times."""
    t = data["time"]
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise LockError("an Icp sample lies outside the run")
    source = np.abs(np.interp(at, t, data[SOURCE]))
    sink = np.abs(np.interp(at, t, data[SINK]))
    return 0.5 * (source + sink)


def icp_off(measured, expected, tolerance=ICP_TOLERANCE):
    """Share by which measured Icp is off expected; raises when it is more than tolerance."""
    if not (np.isfinite(measured) and np.isfinite(expected) and expected > 0):
        raise LockError(f"Icp {measured!r} against {expected!r} A cannot be judged")
    off = measured / expected - 1
    if abs(off) > tolerance:
        raise LockError(f"Icp {measured * 1e6:.2f} uA is {off * 100:+.2f}% off the pump bench's "
                        f"{expected * 1e6:.2f} uA")
    return float(off)


def open_run(ring_period, ratio):
    """Length (s) of the open-loop run after the ring starts, from the ring's period and N."""
    if not (np.isfinite(ring_period) and 0 < ring_period < TREF / 4):
        raise LockError(f"a ring period of {ring_period!r} s is not one the loop can divide")
    if not 12 <= ratio <= 19 or int(ratio) != ratio:
        raise LockError(f"N = {ratio!r} is not a setting of the divider")
    frequency = RING_SETTLE + (RING_EDGES + EDGE_MARGIN) * ring_period
    divider = RELEASE_DELAY + (ratio + EDGE_MARGIN) * ring_period
    return max(frequency, divider)


def ring_edges(data, vdd, start=0.0):
    edges = wave.crossings(data["time"], data[OSC], vdd / 2, +1)
    return edges[edges >= start]


def ring_frequency(edges, start):
    """Mean frequency of the ring edges after start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < RING_EDGES:
        raise LockError(f"only {edges.size} ring edges after {start * 1e9:.2f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_per_period(osc_edges, fb_edges):
    """Oscillator edges in each feedback period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise LockError("fewer than two feedback edges")
    return wave.count_between(osc_edges, fb_edges[:-1], fb_edges[1:])


def phase_errors(ref_edges, fb_edges):
    """fb minus ref at each reference edge that has a feedback edge near it."""
    errors = wave.pair_edges(ref_edges, fb_edges)
    return errors[np.abs(errors) < TREF / 4]


def correction_ok(errors, vctrl_start, vctrl_end):
    """The loop pulls fb toward ref: a lagging fb raises vctrl and the error shrinks.

    vctrl_start and vctrl_end bracket the first reaction (the bench reads the integrating
    plate before the step and two cycles after it), because a type II loop returns vctrl to
    where it started once the phase error is gone.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3:
        raise LockError("too few phase errors to judge the correction")
    if abs(errors[-1]) >= abs(errors[0]):
        return False
    return np.sign(vctrl_end - vctrl_start) == np.sign(errors[0])
