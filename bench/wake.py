#!/usr/bin/env python3
# pump servo wake bench

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import pump, spice  # noqa: E402

WAKE = 20e-9
RELEASE = 330e-9
TAIL = 50e-9

# Settings tried in turn: the largest time step and any option added to the deck's own. These
# models cannot recover from a Newton failure, and the run has stopped on its step at the wake
# edge, in the bias's enable inverter, under trap at ss and -40 C and under gear at tt.
ATTEMPTS = ((0.5e-9, ""), (0.5e-9, "method=gear"), (0.2e-9, "method=gear"), (0.2e-9, ""))

CODE = 12
SIGN = +1

# settling band about the level at the end of the run
BAND = 3e-3

# The level at the end of the run is the mean of its last 10 ns, and the error may move by no
# more than DRIFT over the tail after the release, or the run is too short to show a level.
FINAL_SPAN = 10e-9
DRIFT = 1e-3

# The deck's own measures at the release must agree with the waveform this closely.
AGREE = 0.1e-3

OPTIONS = ".options abstol=1e-9\n"

NODES = {"tdummy": "v(xcp.tdummy)", "dummy": "v(xcp.dummy)"}


class WakeError(ValueError):
    pass


def interpolate(times, values, at):
    times = np.asarray(times, dtype=float)
    if not times[0] <= at <= times[-1]:
        raise WakeError(f"{at:g} s lies outside the run")
    return float(np.interp(at, times, values))


def settle(times, error, start, band=BAND, final_span=FINAL_SPAN):
    """Time (s) from start after which error stays within band of its final level, or None."""
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.ndim != 1 or times.shape != error.shape or times.size < 2:
        raise WakeError("time and error must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise WakeError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise WakeError("time does not increase")
    if not times[0] <= start < times[-1] - final_span:
        raise WakeError(f"start {start:g} s leaves no final span in the run")
    final = error[times >= times[-1] - final_span].mean()
    outside = np.flatnonzero((np.abs(error - final) > band) & (times >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        return None

    # interpolate the last entry into the band
    edge = final + band if error[last] > final else final - band
    t0, t1 = times[last], times[last + 1]
    v0, v1 = error[last], error[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def measure(data, wake=WAKE, release=RELEASE):
    """Errors at the release (V), settling times after wake (s) and drifts over the tail (V)."""
    for column in ("time", "v(vctrl)", *NODES.values()):
        if column not in data:
            raise WakeError(f"the run wrote no column {column}")
    times = data["time"]
    at = wake + release
    if times[-1] <= at:
        raise WakeError(f"the run ends at {times[-1]:g} s, before the release at {at:g} s")
    figures = {}
    for name, column in NODES.items():
        error = data[column] - data["v(vctrl)"]
        figures[f"{name}_offset"] = interpolate(times, error, at)
        figures[f"{name}_settle"] = settle(times, error, wake)
        figures[f"{name}_drift"] = interpolate(times, error, times[-1]) - figures[f"{name}_offset"]
    return figures


def report(figures, run):
    """Figure lines, in mV and ns, and whether each servo settled before the release."""
    lines = []
    for name in NODES:
        lines.append(f"{name}_offset_mv = {figures[f'{name}_offset'] * 1e3:.4g} ({run}, transistors)")
        lines.append(f"{name}_drift_mv = {figures[f'{name}_drift'] * 1e3:.4g} ({run}, transistors)")
        settled = figures[f"{name}_settle"]
        steady = abs(figures[f"{name}_drift"]) <= DRIFT
        if settled is not None and steady:
            lines.append(f"{name}_settle_ns = {settled * 1e9:.4g} ({run}, transistors)")
        within = settled is not None and steady and settled <= RELEASE
        lines.append(f"{name}_settled = {int(within)} ({run}, transistors)")
    return lines


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    start = time.time()
    params = {"code": CODE, "sign": int(SIGN > 0), "twake": WAKE, "release": RELEASE, "tstop": WAKE + RELEASE + TAIL}

    # run the wake from standby
    print(f"wake: {corner}, code {CODE} {'up' if SIGN > 0 else 'down'}, bias and pump enabled at "
          f"{WAKE * 1e9:g} ns, release {RELEASE * 1e9:g} ns later", flush=True)
    cpu = 0.0
    for index, (step, option) in enumerate(ATTEMPTS):
        text = pump.stage("wake.sp", folder, header, netlist, dict(params, maxstep=step))
        if option:
            if OPTIONS not in text:
                raise WakeError(f"the deck has no line '{OPTIONS.strip()}' to add {option} to")
            text = text.replace(OPTIONS, f"{OPTIONS.rstrip()} {option}\n", 1)
        try:
            log = spice.run(text, folder, "wake")
            cpu += spice.last_cpu()
            break
        except spice.SimError:
            cpu += spice.last_cpu()
            if not spice.stopped_on_step(Path(folder) / "wake.log") or index == len(ATTEMPTS) - 1:
                raise
            step, option = ATTEMPTS[index + 1]
            print(f"retry: the run stopped on its time step, next at {step * 1e9:g} ns {option}", flush=True)

    # measure and check against the deck's own measures
    figures = measure(spice.read_wrdata(Path(folder) / "wake.txt"))
    printed = spice.measures(log, [f"{name}_offset_mv" for name in NODES])
    for name in NODES:
        if abs(printed[f"{name}_offset_mv"] * 1e-3 - figures[f"{name}_offset"]) > AGREE:
            raise WakeError(f"the deck's {name}_offset_mv reads {printed[f'{name}_offset_mv']:.4g}, "
                            f"the waveform {figures[f'{name}_offset'] * 1e3:.4g}")

    print("\n".join(report(figures, "wake")), flush=True)
    print(f"cpu_s = {cpu:.4g} (wake, ngspice)", flush=True)
    print(f"done: {corner} in {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, pump.PumpError, WakeError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)
