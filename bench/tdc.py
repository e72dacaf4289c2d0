#!/usr/bin/env python3
"""TDC bench"""

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mesaclk import spice, tdc, wave  # noqa: E402

# full-run offset of each seed (t_fb - t_ref, ps); seed 3 lies beyond the trim range
FULL = {1: 25.0, 2: -20.0, 3: -60.0}

# second offset of each seed's fit, run for 16 windows
SECOND = {1: -20.0, 2: 25.0, 3: 25.0}

WINDOWS = 64
FIT_WINDOWS = 16
SWEEP = [0.0, 20.0, 40.0, 60.0, 80.0, 100.0]

# windows long enough to fill the counter in eight cycles
OVERFLOW = 1900.0


def say(text):
    print(text, flush=True)


def seed_case(header, netlist, folder, seed, period):
    """Reading error, fit error and counts of one seed at its full-run offset."""
    offset = FULL[seed]
    base = folder / f"seed{seed}"
    stage = tdc.stage_delay(header, netlist, base / "free", "free", seed=seed)
    say(f"seed {seed}: free-running stage {stage:.3f} ps")

    # full runs, read after 16 and 64 windows
    full = {}
    for swap in (False, True):
        full[swap] = tdc.run_windows(header, netlist, base / f"full{int(swap)}", "full", offset,
                                     swap, WINDOWS, period=period, seed=seed,
                                     reads=(FIT_WINDOWS, WINDOWS))
        last = full[swap][WINDOWS]
        say(f"seed {seed}: offset {offset:+.2f} ps swap {int(swap)} count {last.count} "
            f"(ripple {last.count // 8}, state {last.state}) ovf {last.ovf}, "
            f"stop delay {last.delay_ps:.1f} ps")
    normal, swapped = full[False][WINDOWS], full[True][WINDOWS]
    if normal.ovf or swapped.ovf:
        raise tdc.TdcError(f"seed {seed}: counter overflow at {offset:+.1f} ps")

    # Take the applied offset from the sources: both drivers are alike and carry
    # no mismatch, and a crossing read at a 5 ps step is 0.2 ps off.
    pins = (normal.offset_ps + swapped.offset_ps) / 2
    reading = tdc.reading_ps(normal.count, swapped.count, WINDOWS, stage)
    error = reading - offset
    say(f"seed {seed}: reading {reading:+.3f} ps at {offset:+.3f} ps (pins {pins:+.3f} ps), "
        f"error {error:+.3f} ps")

    # fit from 16 windows at two offsets, against the 64-window counts
    samples = [(offset, swap, FIT_WINDOWS, full[swap][FIT_WINDOWS].count) for swap in (False, True)]
    for swap in (False, True):
        second = tdc.run_windows(header, netlist, base / f"second{int(swap)}", "second",
                                 SECOND[seed], swap, FIT_WINDOWS, period=period,
                                 seed=seed)[FIT_WINDOWS]
        samples.append((SECOND[seed], swap, FIT_WINDOWS, second.count))
        say(f"seed {seed}: second offset {SECOND[seed]:+.2f} ps swap {int(swap)} "
            f"count {second.count}")
    model = tdc.fit(stage, samples)
    fitted = model.counts(offset, WINDOWS)
    fit_reading = tdc.reading_ps(fitted[0], fitted[1], WINDOWS, stage)
    say(f"seed {seed}: fit counts {fitted[0]} {fitted[1]} against {normal.count} "
        f"{swapped.count}, fit reading {fit_reading:+.3f} ps")
    return {
        "error": error,
        "fit_error": fit_reading - reading,
        "stage": stage,
        "delay": min(normal.delay_ps, swapped.delay_ps),
        "runs": (normal, swapped),
    }


def period_change(header, netlist, folder, period):
    """Count change when two windows run at the full reference period, seed 1."""
    counts = {}
    for cut in (period, tdc.PERIOD):
        counts[cut] = tdc.run_windows(header, netlist, folder / f"period{cut * 1e9:.1f}",
                                      "period", FULL[1], False, 2, period=cut, seed=1)[2].count
        say(f"period: {cut * 1e9:.1f} ns gives count {counts[cut]} after 2 windows")
    return counts[tdc.PERIOD] - counts[period]


def sweep_misses(header, netlist, folder, period):
    """Steps that fall or jump as the window end crosses one ring period, seed 1."""
    counts = []
    for offset in SWEEP:
        result = tdc.run_windows(header, netlist, folder / f"sweep{offset:.0f}", "sweep", offset,
                                 False, 1, period=period, seed=1)[1]
        counts.append(result.count)
        alone = "agrees" if result.count_a == result.count else "differs"
        say(f"sweep: offset {offset:+.1f} ps count {result.count} state {result.state}, "
            f"count A alone {alone}")
    return sum(1 for before, after in zip(counts, counts[1:]) if not 0 <= after - before <= 2)


def overflow_saturates(header, netlist, folder):
    """Eight windows of about 2 ns, seed 1: ovf set and the count held at full scale."""
    flood = tdc.run_windows(header, netlist, folder / "overflow", "overflow", OVERFLOW, False, 8,
                            period=2.5e-9, seed=1)[8]
    say(f"overflow: offset {OVERFLOW:+.0f} ps gives count {flood.count} ovf {flood.ovf}")
    return int(flood.ovf == 1 and flood.count // 8 >= 126)


def run_checks(header, netlist, folder, period):
    return (period_change(header, netlist, folder, period), sweep_misses(header, netlist, folder, period),
            overflow_saturates(header, netlist, folder))


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    period = tdc.FAST_PERIOD
    begin = time.time()
    say(f"tdc: corner {corner}, reference period cut to {period * 1e9:.2f} ns, "
        f"step {tdc.STEP * 1e12:.0f} ps")

    # run the seeds and the checks side by side, each in its own folder
    with ProcessPoolExecutor(max_workers=len(FULL) + 1) as pool:
        seeds = {seed: pool.submit(seed_case, header, netlist, folder, seed, period) for seed in FULL}
        checks = pool.submit(run_checks, header, netlist, folder, period)
        cases = {seed: job.result() for seed, job in seeds.items()}
        change, misses, saturated = checks.result()

    run = f"tdc bench {corner}"
    beyond = cases[3]["runs"]
    say(f"tdc: finished in {(time.time() - begin) / 60:.1f} min")
    print(f"error_ps = {wave.worst([c['error'] for c in cases.values()]):.3f} ({run}, transistors)")
    print(f"fit_error_ps = {wave.worst([c['fit_error'] for c in cases.values()]):.3f} "
          f"({run}, transistors)")
    print(f"stage_ps = {sum(c['stage'] for c in cases.values()) / len(cases):.3f} "
          f"({run}, transistors)")
    print(f"stop_delay_ps = {min(c['delay'] for c in cases.values()):.1f} ({run}, transistors)")
    print(f"beyond_count_normal = {beyond[0].count} ({run}, transistors)")
    print(f"beyond_count_swapped = {beyond[1].count} ({run}, transistors)")
    print(f"beyond_ovf = {max(beyond[0].ovf, beyond[1].ovf)} ({run}, transistors)")
    print(f"period_change = {change} ({run}, transistors)")
    print(f"sweep_misses = {misses} ({run}, transistors)")
    print(f"overflow_saturated = {saturated} ({run}, transistors)")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, tdc.TdcError, wave.WaveError) as err:
        print(f"tdc: failed: {err}", file=sys.stderr)
        sys.exit(1)
