#!/usr/bin/env python3
"""mesaclk model and loop benches"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import compare, fold, model, modeldeck, modelfit, pump, ring, spice, tencycle, wave  # noqa: E402
from mesaclk.cal import CODE0_SIGN  # noqa: E402

# Signoff's loop bench runs at N = 16. Another N comes from --n, or from --at loop_n=N
# under signoff sim, which hands it on as SIGNOFF_LOOP_N.
N = 16
RATIOS = range(12, 19)
STEP = 50e-12

# Maximum steps of the core runs, longest first. A run that stops on its time step is run
# again at the next step, and the closed run starts at the open-loop run's step. At ff and
# -40 C the closed run stops on its time step at 3 ps just after the first pump pulse.
MAX_STEPS = (3e-12, 2e-12)

# First maximum step of the core runs by corner. At ff the closed run stopped on its time step
# at 3 ps in every run of the bench with the whole TDC, 10.6 ns in and after about 230 s of CPU,
# and an abstol of 0.1 nA or ten Newton iterations more a point stopped it at the same point,
# so ff starts at 2 ps and spends nothing on the two 3 ps runs.
FIRST_STEP = {"ff": 2e-12}

# The core runs code 0 on the up sign: the pump's state deck finds no operating point on the
# down sign at ff and -40 C. The balance takes code 0 on the logic's sign, 0.1 ps or less away.
CORE_SIGN = +1

# loop enable ahead of the first feedback edge, and Icp samples ahead of an edge or the end
LOOP_LEAD = 1e-9
ICP_LEAD = 0.2e-9


def say(text):
    print(text, flush=True)


def band_search(header, netlist, folder, target, vctrl):
    """Band nearest the target at one vctrl."""
    def frequency_of(band):
        frequency = ring.tuning(header, netlist, folder, band, [vctrl])[0]
        say(f"model: band {band} runs at {frequency / 1e9:.3f} GHz at {vctrl:.3f} V")
        return frequency

    return ring.band_search(frequency_of, target)


def fit_corner(header, netlist, folder, vdd, rspread, cspread, ratio=N):
    target = ratio * model.FREF
    points = ring.matching_points(vdd)
    band = band_search(header, netlist, folder / "search", target, (min(points) + max(points)) / 2)
    blocks = model.blocks_from_benches(header, netlist, folder / "blocks", band, ratio, points, vdd,
                                       rspread=rspread, cspread=cspread)
    r, c1, c2 = spice.filter_values(Path(netlist).read_text(), 1.0, 1.0)
    params = replace(model.fit(blocks), r=r, c1=c1, c2=c2)
    say(f"model: band {band}, f0 {params.f0 / 1e9:.3f} GHz at {params.v0:.3f} V, "
        f"Kvco {params.kv / 1e9:.2f} GHz/V, up {params.i_up * 1e6:.1f} uA, "
        f"down {params.i_down * 1e6:.1f} uA, reset pulse {params.reset_pulse * 1e12:.0f} ps, "
        f"divider delay {params.divider_delay * 1e12:.0f} ps, filter {r / 1e3:.2f} kOhm "
        f"{c1 * 1e12:.1f} pF {c2 * 1e12:.2f} pF")
    return params


def loop_start(first_fb):
    """Loop enable a lead ahead of the first fb edge, and never before the ring starts."""
    return max(first_fb - LOOP_LEAD, tencycle.RING_START)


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


def pump_icp(header, netlist, folder, vctrl):
    """Icp (A) of the pump bench's operating point at vctrl, at the core's code and sign."""
    point = pump.operating_point(header, netlist, folder, vctrl, CORE_SIGN, code=0)
    return 0.5 * (point["up"] + point["down"])


def folded_cells(netlist, folder, code=0):
    """The netlist with the pump's trim units folded for one code, written into folder."""
    result = fold.fold_trim(Path(netlist).read_text(), code)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"cells_code{code}.sp"
    path.write_text(result.text)
    return path, result.describe()


def core_cells(netlist, fold_text=""):
    """Cells of the core runs, with every block of the core listed in the log as transistors."""
    cells = pump.with_bias(Path(netlist).read_text())
    core = cells.rstrip("\n") + "\n\n" + tencycle.CORE_CELL.read_text()
    try:
        blocks = fold.core_blocks(core)
    except fold.FoldError as error:
        raise tencycle.LockError(f"the core is not transistors alone: {error}") from None
    say(f"loop: the core runs are transistors, {fold.describe_blocks(blocks)}")
    if fold_text:
        say(f"loop: in the core runs' pump, {fold_text}")
    return cells


def core_state(header, netlist, folder, band, ratio, vctrl, cells=None):
    """.ic lines of every node of the core: the bias, pump and detector from the pump-only
    state deck at vctrl, the rest from a short run of the core from uic with the ring off."""
    pump_ic = tencycle.core_state(pump.pump_state(header, netlist, folder / "pump", vctrl, 0, CORE_SIGN))
    for step in MAX_STEPS:
        try:
            state = tencycle.start_state(folder / "start", header, netlist, band, ratio, vctrl, step,
                                         CORE_SIGN, pump_ic, cells)
            say(f"loop: start state of {state.count(chr(10))} nodes at a {step * 1e12:.0f} ps maximum step, "
                f"{spice.last_cpu():.1f} s of CPU")
            return state
        except spice.SimError as error:
            say(f"loop: start run stopped at a {step * 1e12:.0f} ps maximum step: {error}")
    raise tencycle.LockError("the start run stopped at every maximum step")


def static_offset(header, netlist, folder, vctrl, icp):
    """fb - ref (s) at which the nominal pump balances at code 0, from one-cycle runs."""
    with pump.BalanceSession(header, netlist, folder, vctrl, slope=icp) as session:
        offset = session.offset(0, CODE0_SIGN)
        say(f"spice: balance took {session.cpu_seconds():.1f} s of CPU in {session.runs} runs")
    say(f"loop: static offset {offset * 1e12:+.2f} ps at {vctrl:.4f} V, code 0")
    return offset


def run_stepped(folder, name, steps, stage, needed):
    """Run a core deck at the first maximum step that does not stop it; returns data, CPU, step."""
    for step in steps:
        try:
            data, cpu = tencycle.run_core(folder, name, stage(step), needed)
            return data, cpu, step
        except tencycle.StepError as error:
            say(f"loop: {error} at a {step * 1e12:.0f} ps maximum step")
    raise tencycle.LockError(f"{name} stopped on its time step at every maximum step of {steps}")


def free_run(header, netlist, folder, params, vctrl, state, steps=MAX_STEPS, cells=None):
    """Core with the loop open: ring frequency after its start, and the first feedback edge's
    delay from the ring's start."""
    vdd = params.vdd
    ring_start = tencycle.RING_START
    run = tencycle.open_run(1 / float(params.frequency(vctrl)), params.n)
    stop = ring_start + run
    say(f"loop: open loop runs {run * 1e9:.3f} ns after the ring starts, sized for N = {params.n} at "
        f"{params.frequency(vctrl) / 1e9:.3f} GHz")

    def stage(step):
        values = tencycle.deck_params(params.band, params.n, vctrl, stop + tencycle.RUN_ON, step, CORE_SIGN,
                                      ring_start=ring_start)
        return tencycle.stage(folder, header, netlist, values, state, cells)

    data, cpu, step = run_stepped(folder, "open", steps, stage, stop)
    osc = tencycle.ring_edges(data, vdd)
    frequency = tencycle.ring_frequency(osc, ring_start + tencycle.RING_SETTLE)
    fb = wave.crossings(data["time"], data["v(fb)"], vdd / 2, +1)
    fb = fb[fb > ring_start + tencycle.RELEASE_DELAY]
    if fb.size < 1:
        raise tencycle.LockError(f"open loop: the divider gave no edge by {stop * 1e9:.1f} ns")
    icp = tencycle.icp(data, [ring_start, stop - ICP_LEAD])
    residual = frequency / params.frequency(vctrl) - 1
    supply = tencycle.mean_supply(data, ring_start + tencycle.RING_SETTLE)
    say(f"loop: open loop at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz, {residual * 100:+.3f}% "
        f"off the model's tuning curve, first fb edge {(fb[0] - ring_start) * 1e9:.4f} ns after the "
        f"ring's start, Icp "
        f"{icp[0] * 1e6:.2f} uA at the ring's start and {icp[1] * 1e6:.2f} uA at the end, "
        f"supply {supply * 1e3:.4f} mA, {data['time'].size} points at a {step * 1e12:.0f} ps maximum step, {cpu:.0f} s of CPU")
    return frequency, fb[0] - ring_start, step


def first_steps(corner):
    """Maximum steps the core runs try at a corner, longest first."""
    first = FIRST_STEP.get(corner, MAX_STEPS[0])
    return [step for step in MAX_STEPS if step <= first]


def ten_cycles(header, netlist, folder, params, cycles=10, fold_units=True, corner="tt"):
    """Whole transistor core in lock with a reference phase step.

    The reference lands where the nominal pump's static offset would hold it in lock, less
    the step, and vctrl starts where the open-loop run puts the ring at N fref.
    """
    vdd = params.vdd
    ratio = params.n
    target = ratio * model.FREF
    open_vctrl = model.lock_vctrl(params)

    # The pump bench's deck reads every unit's current, so it runs on the unfolded pump. So
    # does the balance: with the folded pump at ff its operating point failed gmin and source
    # stepping, and the transient op that took over moved the offset by 0.36 ps.
    expected = pump_icp(header, netlist, folder / "icp", open_vctrl)
    say(f"loop: pump bench Icp {expected * 1e6:.2f} uA at {open_vctrl:.4f} V, code 0")
    offset = static_offset(header, netlist, folder / "balance", open_vctrl, expected)
    fold_text = "trim units not folded"
    if fold_units:
        netlist, fold_text = folded_cells(netlist, folder, 0)
    cells = core_cells(netlist, fold_text)
    state = core_state(header, netlist, folder / "state", params.band, ratio, open_vctrl, cells)

    # Run the closed loop at the open-loop run's own step, because the ring's frequency moves
    # by 0.05 to 0.1% a picosecond of step and the open-loop run sets vctrl.
    steps = first_steps(corner)
    while True:
        frequency, fb_delay, step = free_run(header, netlist, folder / "open", params, open_vctrl, state,
                                             steps, cells)
        first_fb = tencycle.RING_START + fb_delay
        vctrl = open_vctrl - (frequency - target) / params.kvco(open_vctrl)
        say(f"loop: ten cycles start at {vctrl:.4f} V, {(vctrl - open_vctrl) * 1e3:+.2f} mV from the open loop")
        first_ref = first_reference(first_fb, offset)
        stop = first_ref + (cycles + 0.25) * tencycle.TREF
        values = tencycle.deck_params(params.band, ratio, vctrl, stop + tencycle.RUN_ON, step, CORE_SIGN,
                                      reference=first_ref, loop_at=loop_start(first_fb))
        try:
            data, cpu = tencycle.run_core(folder / "ten", "ten",
                                          tencycle.stage(folder / "ten", header, netlist, values, state, cells),
                                          stop)
            break
        except tencycle.StepError as error:
            say(f"loop: {error} at a {step * 1e12:.0f} ps maximum step")
            steps = [s for s in steps if s < step]
            if not steps:
                raise tencycle.LockError(f"ten cycles stopped on the time step at every step of {MAX_STEPS}") from error

    t = data["time"]
    ref = wave.crossings(t, data["v(ref)"], vdd / 2, +1)
    fb = wave.crossings(t, data["v(fb)"], vdd / 2, +1)
    ref = ref[ref > first_ref - 0.25 * tencycle.TREF]
    fb = fb[fb >= first_fb - 0.25 * tencycle.TREF]
    if ref.size < cycles + 1 or fb.size < 2:
        raise tencycle.LockError(f"ten cycles: {ref.size} reference and {fb.size} feedback edges")
    say(f"loop: first fb edge {(fb[0] - first_fb) * 1e12:+.2f} ps from where the open-loop run put it")
    counts = tencycle.cycles_per_period(tencycle.ring_edges(data, vdd), fb)
    errors = tencycle.phase_errors(ref, fb)
    start = float(ref[0])

    # judge Icp where the pump idles, before the first edge and after the last pulse
    icp_start, icp_end = tencycle.icp(data, [start - ICP_LEAD, stop - ICP_LEAD])
    say(f"loop: Icp {icp_start * 1e6:.2f} uA at the start and {icp_end * 1e6:.2f} uA at the end, "
        f"pump bench {expected * 1e6:.2f} uA")
    tencycle.icp_off(icp_start, expected)
    tencycle.icp_off(icp_end, expected)

    # judge the first reaction on the integrating plate: a type II loop brings vctrl back
    v_start = float(np.interp(start - 0.5e-9, t, data["v(vc1)"]))
    v_end = float(np.interp(ref[min(2, ref.size - 1)], t, data["v(vc1)"]))
    power_mw = supply_power_mw(t, data[tencycle.SUPPLY], vdd, fb[0])
    say(f"loop: ten cycles took {cpu:.0f} s of CPU, {t.size} points at a {step * 1e12:.0f} ps maximum step, "
        f"counts {[int(c) for c in counts]}")
    say("loop: phase error per cycle (ps) " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return {
        "counts": counts, "errors": errors, "v_start": v_start, "v_end": v_end,
        "power_mw": power_mw, "correction": tencycle.correction_ok(errors - offset, v_start, v_end),
        "offset": offset, "open_vctrl": open_vctrl, "open_frequency": frequency,
        "start_time": start, "vctrl0": float(np.interp(start, t, data["v(vctrl)"])),
        "vc1_0": float(np.interp(start, t, data["v(vc1)"])), "icp0": float(icp_start),
        "icp_end": float(icp_end), "first_error": float(wave.pair_edges(ref[:1], fb)[0]),
        "ref_edges": ref, "fb_edges": fb, "max_step": step,
    }


def model_agreement(params, core, folder):
    """Model started as the ten-cycle run starts, and its largest deviation as a share of the step (%)."""
    before = cpu_minutes()
    predicted = compare.model_from_core(params, core, folder, say=say)["errors"]
    say("loop: model phase error per cycle (ps) " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
    deviation = compare.model_error_pct(core["errors"], predicted, STEP)
    say(f"loop: comparison took {(cpu_minutes() - before) * 60:.1f} s of CPU")
    return deviation


def model_bench(header, netlist, folder, corner, ratio, rspread, cspread):
    """Every band, the pump, bias, detector, divider and TDC fitted at the corner, and the loop's figures."""
    # The loop's figures come out as soon as they are known, so that a later run that fails
    # cannot hide a pump fault from them.
    def loop_figures(params):
        figures = model.model_figures(params)
        run = f"model fitted at {corner}, N {ratio}, band {params.band}"
        print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f} ({run})", flush=True)
        print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f} ({run})", flush=True)

    values, extra = modelfit.fit_corner(header, netlist, folder / "fit", ratio, rspread, cspread, loop_figures)
    written = modelfit.write_values(values, folder / "model_params.txt")
    say(f"model: {len(values)} parameters written to {written}")
    for name in modelfit.NAMES:
        say(f"model: {name} {values[name]:.6g}")
    print(f"fit_held_out_pct = {extra['held_out_pct']:.3f} (band {extra['band']} at a vctrl outside the fit, "
          f"transistors against the fit)")
    print(f"fit_core_minutes = {extra['ledger'].total() / 60:.2f} (ngspice CPU of the fit's runs at {corner})")
    # A run that fails prints no figure, so its rows fail, but the bench ends well so that
    # the rows it did measure stand.
    if model_runs(values, folder, corner, ratio):
        say("model: a model run failed, see above")
    say(f"model: {cpu_minutes():.1f} core-minutes of user CPU")
    return 0


# Standby time of the relock run, as the datasheet states it, and the drift ramp
STANDBY = 2e-6
DRIFT_RAMP = 10e-6
DRIFT_TEMPERATURE = (-40.0, 125.0)
DRIFT_SUPPLY = (0.665, 0.735)


def model_runs(values, folder, corner, ratio):
    """Cold start at every N, relock from standby and the drift ramp, on the model with the logic.

    A run that fails prints no figure, so that its rows fail, and the other runs go on.
    """
    status = 0
    starts = {}

    # cold start at every N at tt, and at the bench's own N elsewhere
    # The seven cold starts take about 3 core-minutes a corner, which the whole signoff run
    # cannot spend at three corners within its time.
    ratios = RATIOS if corner == "tt" else range(ratio, ratio + 1)
    for n in ratios:
        try:
            starts[n] = modeldeck.cold_start(folder / f"cold{n}", values, n)
        except (modeldeck.DeckError, spice.SimError) as error:
            say(f"model: cold start at N = {n} failed: {error}")
            status = 1
    if len(starts) == len(ratios):
        worst = max(starts, key=lambda n: starts[n]["coldstart_us"])
        steps = max(start["cal_steps"] for start in starts.values())
        spent = sum(start["core_s"] for start in starts.values())
        span = f"N = {ratios.start} to {ratios.stop - 1}" if len(ratios) > 1 else f"N = {ratio} only"
        print(f"coldstart_us = {starts[worst]['coldstart_us']:.3f} (model with the logic, worst of {span} "
              f"at N = {worst}, {spent:.0f} core-seconds)")
        print(f"cal_steps_max = {steps} (model with the logic, most calibration steps of the cold starts "
              f"at {span})")
    for n, start in starts.items():
        say(f"model: N = {n} band {start['band']}, calibration done at {start['coldstart_us']:.3f} us "
            f"in {start['cal_steps']} steps")
    if ratio not in starts:
        return 1

    # relock from standby
    try:
        relock = modeldeck.relock(folder / "relock", values, ratio, STANDBY, start=starts[ratio])
        print(f"relock_us = {relock['relock_us']:.3f} (model with the logic, N = {ratio}, standby "
              f"{STANDBY * 1e6:.1f} us, plates at {relock['vctrl_at_clear']:.4f} and "
              f"{relock['vc1_at_clear']:.4f} V at wake, {relock['core_s']:.0f} core-seconds)")
    except (modeldeck.DeckError, spice.SimError) as error:
        say(f"model: relock failed: {error}")
        status = 1

    # temperature and supply ramp in lock, at tt only
    # The supply ends are fitted at 25 C, so only at tt does the ramp's supply move start
    # from the corner's own curve.
    if corner != "tt":
        say(f"model: no drift ramp at {corner}: the supply ends are fitted at 25 C and 0.70 V")
        return status
    try:
        drift = modeldeck.drift(folder / "drift", values, ratio, DRIFT_TEMPERATURE, DRIFT_SUPPLY,
                                DRIFT_RAMP, start=starts[ratio])
        run = (f"model with the logic, N = {ratio}, {DRIFT_TEMPERATURE[0]:g} to {DRIFT_TEMPERATURE[1]:g} C "
               f"and {DRIFT_SUPPLY[0]:g} to {DRIFT_SUPPLY[1]:g} V over {DRIFT_RAMP * 1e6:.0f} us")
        low, high = drift["vctrl_range"]
        margin = min(low - ring.MARGIN, spice.vdd() - ring.MARGIN - high)
        print(f"drift_lock = {int(drift['lock_held'])} ({run})")
        print(f"drift_margin_mv = {margin * 1e3:.1f} (vctrl from {low:.4f} to {high:.4f} V against the "
              f"matching range, {run})")
    except (modeldeck.DeckError, spice.SimError) as error:
        say(f"model: drift failed: {error}")
        status = 1
    return status


def cpu_minutes():
    """User CPU of this process and every finished ngspice run, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return (own + children) / 60


def ratio_from(argv, environ):
    """N from --n on the command line, else from SIGNOFF_LOOP_N, else signoff's 16."""
    words = list(argv)
    text = None
    if "--n" in words:
        at = words.index("--n")
        if at + 1 >= len(words):
            raise SystemExit("loop: --n needs a division ratio")
        text = words[at + 1]
        del words[at:at + 2]
    elif environ.get("SIGNOFF_LOOP_N"):
        text = environ["SIGNOFF_LOOP_N"]
    if text is None:
        return N, words
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"loop: N = {text!r} is not a number") from None
    if value != int(value) or int(value) not in RATIOS:
        raise SystemExit(f"loop: N = {text} is outside {RATIOS.start} to {RATIOS.stop - 1}")
    return int(value), words


def main(mode, ratio=N):
    header, netlist, folder = spice.signoff_env()
    vdd = spice.vdd()
    corner = spice.corner()
    rspread = float(os.environ.get("SIGNOFF_RSPREAD", 1.0))
    cspread = float(os.environ.get("SIGNOFF_CSPREAD", 1.0))
    say(f"{mode}: corner {corner}, vdd {vdd} V, N = {ratio}")

    if mode == "model":
        return model_bench(header, netlist, folder, corner, ratio, rspread, cspread)

    # Fit the loop's one band from the block benches
    params = fit_corner(header, netlist, folder, vdd, rspread, cspread, ratio)
    figures = model.model_figures(params)
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f} (model fitted at {corner}, N {ratio})")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f} (model fitted at {corner}, N {ratio})")

    # Settle the loop beside the whole core's runs; the two share no result
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(model.settling_run, header, netlist, folder / "settle", params)
        core = ten_cycles(header, netlist, folder, params, corner=corner)
        settle = settling.result()
    say(f"loop: settling run settled at cycle {settle['settled_cycle']} of {settle['cycles']}, "
        f"lock vctrl {settle['lock_vctrl']:.4f} V, {settle['cpu_s']:.0f} s of CPU")
    if settle["settled"]:
        print(f"hold_pp_ps = {settle['hold_pp_ps']:.2f} (settling run, transistor detector, pump and filter)")

    miscount = count_error(core["counts"], ratio)
    print(f"count_error = {miscount} (ten-cycle run, transistors)")
    print(f"power_mw = {core['power_mw']:.3f} (ten-cycle run at {ratio * model.FREF / 1e9:.1f} GHz, transistors)")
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
    chosen, rest = ratio_from(sys.argv[1:], os.environ)
    sys.exit(main(rest[0] if rest else "loop", chosen))
