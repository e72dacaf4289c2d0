#!/usr/bin/env python3
"""TDC bench"""

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mesaclk import spice, tdc, wave  # noqa: E402

SEED = 1
SEEDS = range(1, 21)
WINDOWS = 64
WORKERS = 2

# The hot hold is checked at ff, where leakage is largest, at the top of the range.
HOT_CORNER = "ff"
HOT_TEMP = 125

# Each order's crossbar delay is taken from the second reference edge after the
# supply ramp. Two edges an order gave the same figures as three at tt.
CROSSBAR_EDGES = 2

# The full runs sit near NEAR_PS, inside the trim range, where a TDC that
# keeps only whole stages of each window reads most wrong. BEYOND_PS is a
# wrong-sign step past the trim range.
NEAR_PS = -30.0
BEYOND_PS = -60.0

# sweep: windows of 3.6 stages, so that the ends of twelve windows fall in two
# interleaved walks 0.8 stage a step apart, all round one ring period. The
# period is not cut further, because a count read 0.2 ns after its window
# can still be rippling.
SWEEP_WINDOWS = 12
SWEEP_STAGES = 3.6

# overflow: 48 stages past the preset count of 992, so that count B wraps at 1020.
# The wrap ripples through all seven bits and the ovf flip-flop, which takes
# more than 0.2 ns at ss, so the read waits a further OVERFLOW_SETTLE.
OVERFLOW_STAGES = 48
OVERFLOW_SETTLE = 0.3e-9
PRESET = 8 * 124

# hold check: twelve windows, each followed by one that reads the phase. Each
# moves the ring on by a whole number of stages that is 7 modulo 8, and a fifth,
# so the window ends step back round the ring by 0.8 stage a window and fall on
# every one of its eight stages, even with the stage delay 5% off.
HOLD_WINDOWS = 14
HOLD_PHASE = 0.2
HOLD_TURN = 7


def say(text):
    print(text, flush=True)


def full_run(header, netlist, folder, seed, offset, swap):
    count, run = tdc.window_counts(header, netlist, folder / f"full{int(swap)}_seed{seed}", "full",
                                   offset, swap, WINDOWS, seed=seed)
    say(f"full: seed {seed} offset {offset:+.3f} ps swap {int(swap)} count {count} read window by "
        f"window, ring count {run.count(run.end)} since the supply ramp, windows "
        f"{run.widths_ps().min():.2f} to {run.widths_ps().max():.2f} ps, {run.cpu:.0f} s CPU")
    return count, run.cpu


def crossbar_case(header, netlist, folder, seed):
    skew, cpu = tdc.crossbar_run(header, netlist, folder / f"crossbar{seed}", seed, CROSSBAR_EDGES)
    say(f"crossbar: seed {seed} reads {skew:+.3f} ps at zero offset, {cpu:.1f} s CPU")
    return skew, cpu


def characterise_case(header, netlist, folder, seed):
    return tdc.characterise_seed(header, netlist, folder / f"characterise{seed}", seed, report=say)


def beyond_case(header, netlist, folder, model):
    beyond, cpu = tdc.at_offset(header, netlist, folder / "beyond", model, BEYOND_PS, report=say)
    normal, swapped, ovf = beyond.counts(BEYOND_PS, WINDOWS)
    shortest = min(beyond.window_normal_ps, beyond.window_swapped_ps)
    say(f"beyond: 64-window counts {normal} and {swapped} at {BEYOND_PS:+.0f} ps, ovf {ovf}")
    return {"ovf": ovf, "shortest": shortest, "normal": normal, "swapped": swapped,
            "reading": tdc.reading_ps(normal, swapped, WINDOWS, beyond.stage_ps), "cpu": cpu}


def sweep_case(header, netlist, folder, model):
    """Counts after each window while the window's end walks across one ring period."""
    width = SWEEP_STAGES * model.stage_ps + model.loss_ps
    offset = width - model.window_ps(0.0, False)
    period = tdc.cut_period()
    params = {"windows": SWEEP_WINDOWS, "period": period, "offset": offset * 1e-12, "swap0": 0,
              "swap1": 0, "swapat": 1.0, "blank": 0, "first": tdc.FIRST}
    data, windows, vdd, cpu = tdc.cell_run(header, netlist, folder / "sweep", "sweep", params, seed=SEED)
    if len(windows) != SWEEP_WINDOWS:
        raise tdc.TdcError(f"sweep: {len(windows)} windows, expected {SWEEP_WINDOWS}")

    # Read each count just before the next window opens. At the cut period the
    # logic's end read of one window and start read of the next fall together,
    # and this later instant gives the count more time to settle.
    ends = list(windows[1:, 0] - 5e-12) + [data["time"][-1] - 10e-12]
    reads = [tdc.read_cell(data, vdd, at) for at in ends]
    counts = [read.count for read in reads]
    disagree = sum(1 for read in reads if read.count != read.inner)
    states = sorted({read.state for read in reads})
    say(f"sweep: offset {offset:+.2f} ps, counts {counts}, states {states}, "
        f"{disagree} reads where the pins and inner counts disagree, {cpu:.0f} s CPU")
    if len(states) < tdc.PHASES:
        raise tdc.TdcError(f"sweep: the window ends reached only ring states {states}")

    # loss of each window, from the ring nodes of the same run
    events = tdc.ring_events(data["time"], [data[f"v(xtdc.xring.n{k})"] for k in range(4)], vdd)
    phases = tdc.phases_before(events, windows, model.stage_ps, settle=20e-12)
    widths = (windows[:, 1] - windows[:, 0]) * 1e12
    loss = tdc.losses(widths[1:], phases[1:], model.stage_ps)
    loss = loss[np.isfinite(loss)]
    if loss.size < 3:
        raise tdc.TdcError(f"sweep: only {loss.size} windows show their loss")
    say(f"sweep: losses {np.round(loss, 2)} ps")
    return {"misses": tdc.step_misses(counts) + disagree, "loss_spread": float(np.ptp(loss)),
            "cpu": cpu}


def overflow_case(header, netlist, folder, model):
    """One long window from a preset count near full scale, sized from the stage delay."""
    width = OVERFLOW_STAGES * model.stage_ps + model.loss_ps
    offset = width - model.window_ps(0.0, False)
    period = (offset + 450.0) * 1e-12
    params = {"windows": 1, "period": period, "offset": offset * 1e-12, "swap0": 0, "swap1": 0,
              "swapat": 1.0, "blank": 0, "first": tdc.FIRST, "tail": period + OVERFLOW_SETTLE}
    data, windows, vdd, cpu = tdc.cell_run(header, netlist, folder / "overflow", "overflow", params,
                                           deck=tdc.OVERFLOW_DECK, seed=SEED)
    if len(windows) != 1:
        raise tdc.TdcError(f"overflow: {len(windows)} windows, expected 1")
    before = tdc.read_cell(data, vdd, windows[0, 0] - 20e-12)
    after = tdc.read_cell(data, vdd, data["time"][-1] - 10e-12)
    say(f"overflow: preset reads {before.count} (ovf {before.ovf}), a window of {width:.0f} ps "
        f"leaves {after.count} (ovf {after.ovf}), {cpu:.0f} s CPU")
    if before.count != PRESET or before.ovf:
        raise tdc.TdcError(f"overflow: the preset reads {before.count}, expected {PRESET}")
    full = after.count == tdc.saturate(tdc.WRAP + (after.state - tdc.WRAP) % 8)[0]
    return {"saturated": int(after.ovf == 1 and full), "cpu": cpu}


def hold_offset(model):
    """Offset nearest zero at which each window moves the ring on by HOLD_TURN modulo 8 and HOLD_PHASE stages."""
    moved = model.window_ps(0.0, False) - model.loss_ps
    below = np.floor(moved / model.stage_ps)
    below -= (below - HOLD_TURN) % tdc.PHASES
    whole = min((below, below + tdc.PHASES), key=lambda x: abs(x + HOLD_PHASE - moved / model.stage_ps))
    return (whole + HOLD_PHASE) * model.stage_ps - moved


def hold_case(header, netlist, folder, model, period, label=""):
    """Loss of the same windows with the cut and with the full reference period, as the logic reads them."""
    params = {"windows": HOLD_WINDOWS, "period": period, "offset": hold_offset(model) * 1e-12,
              "swap0": 0, "swap1": 0, "swapat": 1.0, "blank": 0, "first": tdc.FIRST}
    name = f"hold{label}{period * 1e9:.1f}"
    run = tdc.ring_run(header, netlist, folder / name, name, params, seed=SEED, expect=HOLD_WINDOWS)
    phases = tdc.phases_before(run.events, run.windows, model.stage_ps)
    ring_loss = tdc.losses(run.widths_ps()[1:], phases[1:], model.stage_ps)

    # A step that the hold makes between the logic's two reads is not counted
    # in any window, so it adds a whole stage to that window's loss.
    gaps = run.gap_steps()[1:]
    loss = ring_loss + model.stage_ps * gaps
    stages = tdc.end_stages(run)[1:]
    say(f"hold{label}: period {period * 1e9:.1f} ns, ring losses {np.round(ring_loss, 3)} ps, steps "
        f"between the reads {gaps.tolist()}, window ends at stages {stages}, {run.cpu:.0f} s CPU")
    if sorted(set(stages)) != list(range(tdc.PHASES)):
        raise tdc.TdcError(f"hold{label}: the window ends fall on stages {stages}, not on each of "
                           f"the {tdc.PHASES}")
    return loss, run.cpu


def seed_check(model, count_n, count_s, offset):
    """Error of the 64-window reading and of the characterised seed against it, in ps."""
    reading = tdc.reading_ps(count_n, count_s, WINDOWS, model.stage_ps)
    model_n, model_s, model_ovf = model.counts(offset, WINDOWS)
    fitted = tdc.reading_ps(model_n, model_s, WINDOWS, model.stage_ps)
    say(f"tdc: seed {model.seed} counts {count_n} and {count_s} read {reading:+.3f} ps at "
        f"{offset:+.3f} ps; the characterised seed gives {model_n} and {model_s} (ovf {model_ovf}), "
        f"{fitted:+.3f} ps")
    return reading - offset, fitted - reading


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    period = tdc.cut_period(corner)
    begin = time.time()
    say(f"tdc: corner {corner}, reference period cut to {period * 1e9:.2f} ns, seeds {SEED} and the "
        f"worst crossbar of {SEEDS[0]} to {SEEDS[-1]}, {WORKERS} workers")
    cpu = {}

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        # characterise seed 1 and run every seed's crossbar
        first = pool.submit(characterise_case, header, netlist, folder, SEED)
        crossbars = {seed: pool.submit(crossbar_case, header, netlist, folder, seed) for seed in SEEDS}
        hot = None
        if corner == HOT_CORNER:
            hot_path = tdc.hot_header(header, folder / "hot", HOT_TEMP)
            hot = pool.submit(tdc.characterise_seed, hot_path, netlist, folder / "hot" / "characterise",
                              SEED, say)

        # the worst crossbar's seed, characterised ahead of the long runs unless it is seed 1
        model = first.result()
        cpu["characterise"] = model.cpu_s
        skews = {}
        for seed, future in crossbars.items():
            skews[seed], cpu[f"crossbar{seed}"] = future.result()
        worst, worst_skew = tdc.worst_seed(skews)
        spread = float(np.std(list(skews.values()), ddof=1))
        say(f"tdc: worst crossbar is seed {worst} at {worst_skew:+.3f} ps, sigma {spread:.3f} ps over "
            f"{len(skews)} seeds")
        if worst != SEED:
            second = pool.submit(characterise_case, header, netlist, folder, worst)

        # runs of seed 1, side by side
        offset = tdc.worst_whole_count_offset(model, NEAR_PS)
        whole = tdc.whole_count_error(model, offset)
        say(f"tdc: seed {SEED} full runs at {offset:+.3f} ps, which a TDC that keeps only whole "
            f"stages reads {whole:+.2f} ps wrong")
        normal = pool.submit(full_run, header, netlist, folder, SEED, offset, False)
        swapped = pool.submit(full_run, header, netlist, folder, SEED, offset, True)
        beyond = pool.submit(beyond_case, header, netlist, folder, model)
        sweep = pool.submit(sweep_case, header, netlist, folder, model)
        overflow = pool.submit(overflow_case, header, netlist, folder, model)
        cut = pool.submit(hold_case, header, netlist, folder, model, period)
        full = pool.submit(hold_case, header, netlist, folder, model, tdc.PERIOD)

        # full runs of the worst seed, unless seed 1 is the worst
        checks = [(model, offset, normal, swapped)]
        if worst != SEED:
            other = second.result()
            cpu[f"characterise{worst}"] = other.cpu_s
            other_offset = tdc.worst_whole_count_offset(other, NEAR_PS)
            say(f"tdc: seed {worst} full runs at {other_offset:+.3f} ps")
            checks.append((other, other_offset,
                           pool.submit(full_run, header, netlist, folder, worst, other_offset, False),
                           pool.submit(full_run, header, netlist, folder, worst, other_offset, True)))
        else:
            say(f"tdc: seed {SEED} has the worst crossbar, so its full runs serve both")

        # the hold at the top of the temperature range
        if hot is not None:
            hot_model = hot.result()
            cpu["characterise_hot"] = hot_model.cpu_s
            hot_cut = pool.submit(hold_case, hot_path, netlist, folder / "hot", hot_model, period, "_hot")
            hot_full = pool.submit(hold_case, hot_path, netlist, folder / "hot", hot_model, tdc.PERIOD,
                                   "_hot")

        errors, fit_errors = [], []
        for check_model, check_offset, check_normal, check_swapped in checks:
            (count_n, cpu_n), (count_s, cpu_s) = check_normal.result(), check_swapped.result()
            cpu[f"full0_seed{check_model.seed}"], cpu[f"full1_seed{check_model.seed}"] = cpu_n, cpu_s
            error, fit_error = seed_check(check_model, count_n, count_s, check_offset)
            errors.append(error)
            fit_errors.append(fit_error)
        beyond, sweep, overflow = beyond.result(), sweep.result(), overflow.result()
        (loss_cut, cpu["hold_cut"]), (loss_full, cpu["hold_full"]) = cut.result(), full.result()
        if hot is not None:
            (hot_loss_cut, cpu["hold_hot_cut"]), (hot_loss_full, cpu["hold_hot_full"]) = (
                hot_cut.result(), hot_full.result())
    cpu["beyond"], cpu["sweep"], cpu["overflow"] = beyond["cpu"], sweep["cpu"], overflow["cpu"]

    error = wave.worst(errors)
    fit_error = wave.worst(fit_errors)
    change = tdc.period_change(loss_cut, loss_full)
    shift = float(np.mean(loss_full - loss_cut))
    total = sum(cpu.values())
    say("tdc: CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))
    say(f"tdc: finished in {(time.time() - begin) / 60:.1f} min, ngspice {total / 60:.2f} core-min")

    seeds = f"seeds {SEED} and {worst}" if worst != SEED else f"seed {SEED}"
    timing = f"transistors: crossbar, stop delay, window latch and ring, seed {SEED}"
    both = f"transistors: crossbar, stop delay, window latch and ring, {seeds}"
    cell = f"transistors: whole cell, seed {SEED}"
    run = f"tdc bench {corner}"
    print(f"error_ps = {error:.3f} ({run}, worst of {seeds}: 64-window runs in both orders near "
          f"{NEAR_PS:+.0f} ps at each seed's worst offset for whole counts; {both})")
    print(f"fit_error_ps = {fit_error:.3f} ({run}, worst of {seeds}: characterised seed against its "
          f"64-window runs; model from a short run, {both})")
    print(f"crossbar_worst_ps = {worst_skew:.3f} ({run}, zero-offset reading of the crossbar and "
          f"merge gates, worst of seeds {SEEDS[0]} to {SEEDS[-1]}, seed {worst}; transistors: "
          f"crossbar and merge gates)")
    print(f"crossbar_sigma_ps = {spread:.3f} ({run}, sigma of that reading over seeds {SEEDS[0]} to "
          f"{SEEDS[-1]}; transistors: crossbar and merge gates)")
    print(f"crossbar_seed = {worst} ({run}, seed of the worst crossbar, checked with 64-window runs)")
    print(f"stage_ps = {model.stage_ps:.3f} ({run}, free-running ring; {timing})")
    print(f"window_zero_ps = {(model.window_ps(0, False) + model.window_ps(0, True)) / 2:.2f} "
          f"({run}, enable window at zero offset; {timing})")
    print(f"zero_reading_ps = {model.zero_ps(WINDOWS):.3f} ({run}, characterised seed's 64-window "
          f"reading at zero offset; {timing})")
    print(f"characterise_cpu_s = {model.cpu_s:.1f} ({run}, one characterisation run; {timing})")
    print(f"beyond_ovf = {beyond['ovf']} ({run}, 64-window counts at {BEYOND_PS:+.0f} ps from the "
          f"characterised seed with its windows measured there; {timing})")
    print(f"beyond_window_ps = {beyond['shortest']:.2f} ({run}, shorter enable window at "
          f"{BEYOND_PS:+.0f} ps; {timing})")
    print(f"beyond_reading_ps = {beyond['reading']:.2f} ({run}, reading at {BEYOND_PS:+.0f} ps from "
          f"the characterised seed with its windows measured there; {timing})")
    print(f"hold_ps = {change:.3f} ({run}, half the spread over {len(loss_cut)} windows ending on every "
          f"stage of the change of a window's loss from the cut to the full 4 ns period, each window "
          f"read at the rising reference edge before it and the falling edge after it; {timing})")
    if hot is not None:
        print(f"hold_hot_ps = {tdc.period_change(hot_loss_cut, hot_loss_full):.3f} ({run} at "
              f"{HOT_TEMP} C, the same over {len(hot_loss_cut)} windows; {timing})")
    print(f"period_error_bound_ps = {abs(error) + change:.3f} ({run}, largest error of the 64-window "
          f"reading at the full period: the cut period's worst error and that shift; {both})")
    print(f"period_loss_change_ps = {shift:.3f} ({run}, mean change of a window's loss from the cut "
          f"to the full period, common to both orders; {timing})")
    print(f"period_count_change = {WINDOWS * shift / model.stage_ps:.2f} ({run}, change of a "
          f"64-window count from the cut to the full period, in either order; {timing})")
    print(f"sweep_misses = {sweep['misses']} ({run}, {SWEEP_WINDOWS} windows whose ends cross one "
          f"ring period; {cell})")
    print(f"loss_spread_ps = {sweep['loss_spread']:.3f} ({run}, spread of the ring's loss over the "
          f"sweep's windows; {cell})")
    print(f"overflow_saturated = {overflow['saturated']} ({run}, one window of {OVERFLOW_STAGES} "
          f"stages from a preset count of {PRESET}; {cell})")
    print(f"cpu_min = {total / 60:.2f} ({run}, ngspice CPU of all runs)")


if __name__ == "__main__":
    # Yield the cores to the loop bench, a single long chain that sets the run's wall time.
    os.nice(10)
    try:
        main()
    except (spice.SimError, tdc.TdcError, wave.WaveError) as err:
        print(f"tdc: failed: {err}", file=sys.stderr)
        sys.exit(1)
