#!/usr/bin/env python3
"""Band range of the loaded ring"""

import json
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import ring, spice  # noqa: E402

BENCH = Path(__file__).resolve().parent
TARGET = 4e9
GROUP = 8
TEMPERATURES = (-40, 125)
FIRST_GUESS = 4.5e9
BAND_RATIO = 0.96
OFFSET = 0.45
FIRST_MARGIN = 0.08
MARGIN = 0.06
NEAR_MARGIN = 0.04
RETRY = 0.8
SAFETY = 0.97
ATTEMPTS = 6
VPRE_INTERVALS = 3
VPRE_SETTLE = 0.4
RESTART_BANDS = (0, 15)

# The restart runs take a 4 ps step and read within 1 ps of 2 ps runs at every condition the
# bench runs. At ff the even-high runs stop at vctrl on a too-small step at 4 ps (and at 3 ps
# cost as much as at 2 ps), so a run that stops is run again at 2 ps.
RESTART_STEP = 4e-12
RESTART_RETRY_STEP = 2e-12


def say(text):
    print(f"range: {text}", flush=True)


def place(folder, header_text, netlist):
    """Run folder with the corner header and the cells under the names the decks include."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    shutil.copyfile(netlist, folder / "cells.spice")


def preset_level(folder, header_text, netlist, temperature):
    """vpre from the bias's operating point at one temperature."""
    place(folder, ring.header_at(header_text, temperature), netlist)
    log = spice.run((BENCH / "range_vpre.sp").read_text(), folder, "range_vpre")
    return spice.measures(log, ["vpre"])["vpre"]


def stepped(folder, levels, guesses, margin, vdd, cap, intervals=ring.INTERVALS,
            band_settle=ring.BAND_SETTLE):
    """Frequency and supply currents of each level, from one or more runs.

    A run can end early where trap gives up on its step, or a level can run slower than
    its window. The levels measured before that are kept, and the rest run again from a
    fresh start, at a smaller step or with lower guesses. cap holds the largest step and
    keeps any cut for the runs that follow.
    """
    results = []
    levels, guesses = list(levels), list(guesses)
    for attempt in range(1, ATTEMPTS + 1):
        spans = ring.windows(guesses, margin, ring.settling(levels, band_settle=band_settle), intervals)
        step = ring.time_step(guesses, margin, cap=cap[0])
        (folder / "range_steps.txt").write_text(ring.steps_text(ring.step_rows(levels, spans, vdd)))
        text = ring.with_params((BENCH / "range.sp").read_text(),
                                {"tstop": f"{spans[-1][2]:.6e}", "tmax": f"{step:.4e}"})
        name = f"range_{attempt}"
        gave_up = False
        try:
            spice.run(text, folder, name)
        except spice.SimError:
            log = folder / f"{name}.log"
            gave_up = spice.stopped_on_step(log)
            if not gave_up:
                raise
        data = spice.read_wrdata(folder / "range.txt")
        done, reason = ring.measure_levels(data, spans, partial=True, intervals=intervals)
        results += done
        if reason is None:
            return results
        if gave_up:
            cap[0] = step * ring.STEP_CUT
            say(f"{folder.name}: trap gave up after {len(results)} levels, the rest run again at "
                f"{cap[0] * 1e12:.2f} ps")
        else:
            seen = ring.observed(data, spans[len(done)])
            scale = RETRY if seen is None else min(1.0, seen / guesses[len(done)]) * SAFETY
            guesses = guesses[:len(done)] + [guess * scale for guess in guesses[len(done):]]
            say(f"{folder.name}: {reason}, the rest run again with guesses {scale:.2f} times as high")
        levels, guesses = levels[len(done):], guesses[len(done):]
    raise ring.RangeError(f"{folder.name}: levels still missing after {ATTEMPTS} runs")


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def restart_run(folder, values):
    """One restart run at RESTART_STEP, or at RESTART_RETRY_STEP if ngspice gives up on its step."""
    deck = (BENCH / "ring_restart.sp").read_text()
    try:
        return spice.run(ring.with_params(deck, dict(values, tmax=f"{RESTART_STEP:.3e}")), folder,
                         "ring_restart")
    except spice.SimError as error:
        log = folder / "ring_restart.log"
        if not spice.stopped_on_step(log):
            raise
        say(f"{folder.name}: ngspice gave up on its step at {RESTART_STEP * 1e12:g} ps ({error}), "
            f"run again at {RESTART_RETRY_STEP * 1e12:g} ps")
    return spice.run(ring.with_params(deck, dict(values, tmax=f"{RESTART_RETRY_STEP:.3e}")), folder,
                     "ring_restart")


def restart_runs(folder, header_text, netlist, points, vdd):
    """Restart time (s) from either latched state, worst of band 0 at the top of vctrl and band 15 at the bottom.

    These are the strongest and the weakest starving currents the ring sees. A run in which
    the ring never runs reads the run's length.
    """
    worst = 0.0
    for band, vctrl in ((RESTART_BANDS[0], points[-1]), (RESTART_BANDS[1], points[0])):
        for odd, state in ((0, "even"), (1, "odd")):
            run_folder = folder / f"restart_b{band:02d}_{state}"
            place(run_folder, header_text, netlist)
            values = {"vtune": f"{vctrl:.4f}", "odd": odd}
            values.update({f"bit{bit}": level for bit, level in enumerate(ring.band_levels(band))})
            before = cpu_seconds()
            restart_run(run_folder, values)
            used = cpu_seconds() - before
            data = spice.read_wrdata(run_folder / "ring_restart.txt")
            restart, running = ring.restart_time(data, vdd)
            result = "runs" if running else "does not run by the end"
            say(f"restart from the {state}-high latch in band {band} at {vctrl:.3f} V {result}, "
                f"{restart * 1e9:.3f} ns, ngspice used {used:.1f} s of user CPU")
            worst = max(worst, restart)
    return worst


def table_runs(folder, header_text, netlist, points, seen, seen_at, vdd, cap):
    """Every band at every point, a group of bands to a run.

    The guesses scale each band's frequency seen at one vctrl by a rough tuning law.
    """
    measured = {}
    supplies = {}
    for first in range(0, ring.BANDS, GROUP):
        bands = range(first, min(first + GROUP, ring.BANDS))
        levels = []
        for band in bands:
            levels += [(band, vctrl) for vctrl in (points if band % 2 == 0 else points[::-1])]
        guesses = [seen[band] * (vctrl + OFFSET) / (seen_at + OFFSET) for band, vctrl in levels]
        group = folder / f"bands{first:02d}"
        place(group, header_text, netlist)
        for (band, vctrl), (frequency, currents) in zip(levels, stepped(group, levels, guesses, MARGIN, vdd, cap)):
            measured.setdefault(band, {})[vctrl] = frequency
            supplies.setdefault(band, {})[vctrl] = currents
        for band in bands:
            say(f"band {band} runs {measured[band][points[0]] / 1e9:.3f} to "
                f"{measured[band][points[-1]] / 1e9:.3f} GHz")
    table = {band: (list(points), [row[vctrl] for vctrl in points]) for band, row in measured.items()}
    currents = {band: [row[vctrl] for vctrl in points] for band, row in supplies.items()}
    return table, currents


def vpre_run(folder, header_text, netlist, temperature, vpre, guesses, margin, vdd, cap):
    """Every band at one temperature, with vctrl held at a given vpre.

    Three intervals and a shorter wait after each band change are enough here, because
    only the movement is read and every temperature walks the same band changes. The
    table keeps four intervals for the gain from 20 mV steps.
    """
    place(folder, ring.header_at(header_text, temperature), netlist)
    levels = [(band, vpre) for band in range(ring.BANDS)]
    before = cpu_seconds()
    results = stepped(folder, levels, guesses, margin, vdd, cap, VPRE_INTERVALS, VPRE_SETTLE)
    say(f"{folder.name}: ngspice used {cpu_seconds() - before:.1f} s of user CPU")
    frequencies = {band: frequency for band, (frequency, _) in enumerate(results)}
    say(f"at {temperature:g} C and vctrl {vpre:.4f} V, bands run "
        + " ".join(f"{frequencies[band] / 1e9:.3f}" for band in range(ring.BANDS)) + " GHz")
    return frequencies


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    vdd = spice.vdd()
    header_text = Path(header).read_text()
    temperature = ring.header_temperature(header_text)
    run = f"range run at {corner}, {temperature:g} C, {vdd:g} V, transistors"
    points = ring.matching_points(vdd)
    say(f"{corner} at {temperature:g} C and {vdd:g} V, vctrl points {' '.join(f'{v:.3f}' for v in points)} V")
    started = time.time()

    # preset level at this temperature, held at every temperature for the movement
    vpre = preset_level(folder / "vpre_here", header_text, netlist, temperature)
    say(f"vpre is {vpre:.4f} V at {temperature:g} C")

    # every band at this vpre at the first other temperature, which also gives the table its guesses
    others = [other for other in TEMPERATURES if other != temperature]
    guesses = [FIRST_GUESS * BAND_RATIO ** band for band in range(ring.BANDS)]
    cap = [ring.STEP_CAP]
    at_vpre = {others[0]: vpre_run(folder / f"at_{others[0]:g}", header_text, netlist, others[0],
                                   vpre, guesses, FIRST_MARGIN, vdd, cap)}

    # band table here, and every band at vpre from its tuning curve
    # Reading vpre off the table saves a run. It agreed with a run at vpre within 0.2% at tt.
    before = cpu_seconds()
    table, supplies = table_runs(folder / "table", header_text, netlist, points, at_vpre[others[0]],
                                 vpre, vdd, cap)
    say(f"table: ngspice used {cpu_seconds() - before:.1f} s of user CPU")
    here = {band: ring.frequency_at(table, band, vpre) for band in table}
    at_vpre[temperature] = here
    say(f"at {temperature:g} C and vpre {vpre:.4f} V, bands run "
        + " ".join(f"{here[band] / 1e9:.3f}" for band in range(ring.BANDS)) + " GHz, from the table")
    rows = {band: list(zip(vctrl, frequency)) for band, (vctrl, frequency) in table.items()}
    (folder / "range_table.json").write_text(json.dumps(rows, indent=1))

    # every band at this vpre at any other temperature
    for other in others[1:]:
        guesses = [here[band] for band in range(ring.BANDS)]
        at_vpre[other] = vpre_run(folder / f"at_{other:g}", header_text, netlist, other, vpre,
                                  guesses, NEAR_MARGIN, vdd, cap)

    # restart from the latched state
    restart = restart_runs(folder, header_text, netlist, points, vdd)

    # coverage and overlap
    f_low, f_high = ring.coverage(table)
    worst_pair, worst_overlap = min(ring.overlaps(table), key=lambda item: item[1])
    say(f"least overlap between bands {worst_pair} and {worst_pair + 1}")
    misordered = ring.misordered(table)
    if misordered:
        say(f"bands out of order after codes {misordered}")

    # band span against the widest step
    widest_band, widest = max(ring.steps(table), key=lambda item: item[1])
    narrowest_band, narrowest = min(ring.spans(table), key=lambda item: item[1])
    say(f"widest step {widest * 100:.1f}% after band {widest_band}, "
        f"narrowest span {narrowest * 100:.1f}% in band {narrowest_band}")

    # gain at the ends of the matching range and near 4 GHz
    ratio, ratio_band = ring.kvco_end_ratio(table)
    near = ring.band_near(table, TARGET)
    say(f"end gain ratio set by band {ratio_band}, band {near} is centred nearest 4 GHz")

    # movement over temperature at a fixed vctrl and room about vpre
    moved, moved_band = ring.movement(at_vpre)
    (below, below_band), (above, above_band) = ring.room(table, here, moved, widest)
    say(f"movement set by band {moved_band}, room below set by band {below_band}, above by band {above_band}")

    # supply power at the middle point of the band near 4 GHz
    ring_current, load_current = supplies[near][len(points) // 2]

    temperatures = ", ".join(f"{t:g}" for t in sorted(at_vpre))
    moved_run = (f"range runs at {corner}, every band at {temperatures} C with vctrl at {vpre:.4f} V, "
                 f"the vpre of {temperature:g} C, {vdd:g} V, transistors")
    restart_run = (f"restart runs at {corner}, {temperature:g} C, {vdd:g} V, bands {RESTART_BANDS[0]} and "
                   f"{RESTART_BANDS[1]} from either latched state, transistors")
    figures = {
        "f_low_ghz": (f_low / 1e9, run),
        "f_high_ghz": (f_high / 1e9, run),
        "overlap_min_pct": (worst_overlap * 100, run),
        "kvco_low_ratio": (ratio, run),
        "span_margin_pct": (ring.span_margin(table) * 100, run),
        "kvco_4ghz_ghz_per_v": (ring.mean_kvco(table, near) / 1e9, run),
        "ring_power_mw": (ring_current * vdd * 1e3, run),
        "load_power_mw": (load_current * vdd * 1e3, run),
        "misordered_bands": (len(misordered), run),
        "vpre_v": (vpre, f"bias operating point at {corner}, {temperature:g} C, {vdd:g} V, transistors"),
        "movement_pct": (moved * 100, moved_run),
        "room_below_pct": (below * 100, moved_run),
        "room_above_pct": (above * 100, moved_run),
        "restart_ns": (restart * 1e9, restart_run),
    }
    for name, (value, label) in figures.items():
        print(f"{name} = {value:.4g} ({label})", flush=True)
    cpu = cpu_seconds()
    say(f"done in {time.time() - started:.0f} s, ngspice used {cpu:.0f} s of user CPU")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ring.RangeError, ValueError, KeyError) as error:
        print(f"range: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
