#!/usr/bin/env python3
"""mesaclk model and loop benches"""

import os
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import compare, model, pump, ring, spice, tencycle, wave  # noqa: E402

N = 16
STEP = 50e-12
FREQUENCY_TOLERANCE = 2e-3


def say(text):
    print(text, flush=True)


def band_search(header, netlist, folder, target, vctrl):
    """Band nearest the target at one vctrl."""
    def frequency_of(band):
        frequency = ring.tuning(header, netlist, folder, band, [vctrl])[0]
        say(f"model: band {band} runs at {frequency / 1e9:.3f} GHz at {vctrl:.3f} V")
        return frequency

    return ring.band_search(frequency_of, target)


def fit_corner(header, netlist, folder, vdd, rspread, cspread):
    target = N * model.FREF
    points = ring.matching_points(vdd)
    band = band_search(header, netlist, folder / "search", target, (min(points) + max(points)) / 2)
    blocks = model.blocks_from_benches(header, netlist, folder / "blocks", band, N, points, vdd,
                                       rspread=rspread, cspread=cspread)
    r, c1, c2 = spice.filter_values(Path(netlist).read_text(), 1.0, 1.0)
    params = replace(model.fit(blocks), r=r, c1=c1, c2=c2)
    say(f"model: band {band}, f0 {params.f0 / 1e9:.3f} GHz at {params.v0:.3f} V, "
        f"Kvco {params.kv / 1e9:.2f} GHz/V, up {params.i_up * 1e6:.1f} uA, "
        f"down {params.i_down * 1e6:.1f} uA, reset pulse {params.reset_pulse * 1e12:.0f} ps, "
        f"divider delay {params.divider_delay * 1e12:.0f} ps, filter {r / 1e3:.2f} kOhm "
        f"{c1 * 1e12:.1f} pF {c2 * 1e12:.2f} pF")
    return params


def first_reference(first_fb, offset, step=STEP):
    """First ref edge: where lock would hold it against the first fb edge, then stepped later."""
    return first_fb - offset + step


def supply_power_mw(time, current, vdd, start):
    """Mean power (mW) drawn from the supply from start to the end, from the source's current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    window = time >= start
    if time.shape != current.shape or np.count_nonzero(window) < 2:
        raise tencycle.LockError("fewer than two supply points to average")
    if not np.all(np.isfinite(current[window])):
        raise tencycle.LockError("the supply current is not finite")
    span = time[window][-1] - time[window][0]
    if span <= 0:
        raise tencycle.LockError("the power window has no length")

    # ngspice gives a source's current flowing into its positive node, so a load reads negative
    return float(-np.trapezoid(current[window], time[window]) / span * vdd * 1e3)


def count_error(counts, n=N):
    """Largest miscount of ring edges in a feedback period."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise tencycle.LockError("no feedback periods counted")
    return int(np.max(np.abs(counts - n)))


def pump_preset(header, netlist, folder, vctrl, vdd):
    return tencycle.core_state(pump.pump_state(header, netlist, folder / "state", vctrl, 0, +1), vdd)


def free_run(header, netlist, folder, params, vctrl, name):
    """Core with the loop open: ring frequency and the feedback edges it gives.

    The pump and bias start from the same preset as in the closed run, because the bias
    sets the ring's start-up and so the time of the first feedback edge.
    """
    vdd = params.vdd
    stop = tencycle.RELEASE + 2.6 * N / (N * model.FREF) + 1e-9
    state = pump_preset(header, netlist, folder / name, vctrl, vdd)
    text = tencycle.deck(header, netlist, vdd, params.band, N, vctrl, stop, state=state)
    data = tencycle.run_core(folder / name, name, text)
    osc = tencycle.ring_edges(data, vdd, start=1e-9)
    fb = wave.crossings(data["time"], data["v(fb)"], vdd / 2, +1)
    fb = fb[fb > tencycle.RELEASE]
    if osc.size < 10 or fb.size < 2:
        raise tencycle.LockError(f"{name}: ring gave {osc.size} edges and divider {fb.size}")
    frequency = (osc.size - 1) / (osc[-1] - osc[0])
    say(f"loop: open loop at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz, first fb edge at {fb[0] * 1e9:.3f} ns")
    return frequency, fb


def ten_cycles(header, netlist, folder, params, offset=0.0, cycles=10):
    """Whole transistor core from lock with a reference phase step.

    offset is the static phase offset fb - ref in lock, taken from the settling run, so
    that the reference lands where lock would hold it before the step moves it.
    """
    vdd = params.vdd
    target = N * model.FREF
    vctrl = model.lock_vctrl(params)
    for attempt in range(3):
        frequency, fb_open = free_run(header, netlist, folder, params, vctrl, f"open{attempt}")
        error = frequency / target - 1
        if abs(error) < FREQUENCY_TOLERANCE:
            break
        vctrl -= (frequency - target) / params.kvco(vctrl)
    else:
        raise tencycle.LockError(f"open loop stays {error * 100:.2f}% off {target / 1e9:.2f} GHz")

    first_ref = first_reference(fb_open[0], offset)
    stop = first_ref + (cycles + 0.25) * tencycle.TREF
    state = pump_preset(header, netlist, folder / "ten", vctrl, vdd)
    text = tencycle.deck(header, netlist, vdd, params.band, N, vctrl, stop,
                         ref_first=first_ref, loop_at=fb_open[0] - 1e-9, state=state)
    started = time.monotonic()
    data = tencycle.run_core(folder / "ten", "ten", text)
    run_time = time.monotonic() - started

    t = data["time"]
    ref = wave.crossings(t, data["v(ref)"], vdd / 2, +1)
    fb = wave.crossings(t, data["v(fb)"], vdd / 2, +1)
    fb = fb[fb >= fb_open[0] - 0.25 * tencycle.TREF]
    counts = tencycle.cycles_per_period(tencycle.ring_edges(data, vdd), fb)
    errors = tencycle.phase_errors(ref, fb)
    # judge the first reaction on the integrating plate: a type II loop brings vctrl back
    v_start = float(np.interp(first_ref - 0.5e-9, t, data["v(vc1)"]))
    v_end = float(np.interp(ref[min(2, ref.size - 1)], t, data["v(vc1)"]))
    power_mw = supply_power_mw(t, data["i(vdd)"], vdd, fb[0])
    say(f"loop: ten cycles took {run_time:.0f} s, {t.size} points, counts {list(counts)}")
    say("loop: phase error per cycle (ps) " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return {
        "counts": counts, "errors": errors, "v_start": v_start, "v_end": v_end,
        "power_mw": power_mw, "correction": tencycle.correction_ok(errors - offset, v_start, v_end),
    }


def model_agreement(params, core, folder):
    """Model started as the ten-cycle run starts, and its largest deviation as a share of the step (%)."""
    before = cpu_minutes()
    predicted = compare.model_from_core(params, core, folder, say=say)["errors"]
    say("loop: model phase error per cycle (ps) " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
    deviation = compare.model_error_pct(core["errors"], predicted, STEP)
    say(f"loop: comparison took {(cpu_minutes() - before) * 60:.1f} s of CPU")
    return deviation


def cpu_minutes():
    """User CPU of this process and every finished ngspice run, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return (own + children) / 60


def main(mode):
    header, netlist, folder = spice.signoff_env()
    vdd = spice.vdd()
    corner = spice.corner()
    rspread = float(os.environ.get("SIGNOFF_RSPREAD", 1.0))
    cspread = float(os.environ.get("SIGNOFF_CSPREAD", 1.0))
    say(f"{mode}: corner {corner}, vdd {vdd} V, N = {N}")

    # Fit the model from the block benches
    params = fit_corner(header, netlist, folder, vdd, rspread, cspread)
    figures = model.model_figures(params)
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f} (model fitted at {corner}, N {N})")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f} (model fitted at {corner}, N {N})")
    if mode == "model":
        say(f"model: {cpu_minutes():.1f} core-minutes of user CPU")
        return 0

    # Settle the loop with transistor detector, pump and filter
    settle = model.settling_run(header, netlist, folder / "settle", params)
    say(f"loop: settling run settled at cycle {settle['settled_cycle']} of {settle['cycles']}, "
        f"lock vctrl {settle['lock_vctrl']:.4f} V, {settle['run_time_s']:.0f} s")
    if settle["settled"]:
        print(f"hold_pp_ps = {settle['hold_pp_ps']:.2f} (settling run, transistor detector, pump and filter)")

    # Ten cycles of the whole core
    offset = (settle["final_phase_ps"] or 0.0) * 1e-12
    core = ten_cycles(header, netlist, folder, params, offset)
    miscount = count_error(core["counts"])
    print(f"count_error = {miscount} (ten-cycle run, transistors)")
    print(f"power_mw = {core['power_mw']:.3f} (ten-cycle run at {N * model.FREF / 1e9:.1f} GHz, transistors)")
    locked = settle["settled"] and miscount == 0 and core["correction"]
    print(f"locked = {int(locked)} (settling run and ten-cycle run)")

    # Compare the model with the transistors, started alike
    try:
        deviation = model_agreement(params, core, folder / "compare")
    except model.ModelError as error:
        say(f"loop: no model comparison: {error}")
        return 1
    print(f"model_error_pct = {deviation:.1f} (model against ten-cycle run, same start)")
    say(f"loop: {cpu_minutes():.1f} core-minutes of user CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "loop"))
