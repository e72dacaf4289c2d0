#!/usr/bin/env python3
"""Band range of the loaded ring"""

import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import ring, spice  # noqa: E402

FIRST_GUESS = 5.5e9
NEXT_BAND = 0.95
TARGET = 4e9


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    vdd = spice.vdd()
    run = f"range run at {corner}, transistors"
    points = ring.matching_points(vdd)
    print(f"range: {corner}, vctrl points {' '.join(f'{v:.3f}' for v in points)} V", flush=True)

    # sweep every band, fastest first
    table = {}
    supplies = {}
    guesses = [FIRST_GUESS] * len(points)
    started = time.time()
    for band in range(ring.BANDS):
        currents = []
        frequencies = ring.tuning(header, netlist, folder, band, points, guesses, currents=currents)
        table[band] = (points, frequencies)
        supplies[band] = currents
        guesses = [frequency * NEXT_BAND for frequency in frequencies]
        print(
            f"range: band {band} runs {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz"
            f" ({time.time() - started:.0f} s so far)",
            flush=True,
        )

    # keep the band table for the datasheet plots
    rows = {band: list(zip(vctrl, frequency)) for band, (vctrl, frequency) in table.items()}
    (folder / "range_table.json").write_text(json.dumps(rows, indent=1))

    # coverage and overlap
    f_low, f_high = ring.coverage(table)
    overlaps = ring.overlaps(table)
    worst_pair, worst_overlap = min(overlaps, key=lambda item: item[1])
    print(f"range: least overlap between bands {worst_pair} and {worst_pair + 1}", flush=True)
    misordered = ring.misordered(table)
    if misordered:
        print(f"range: bands out of order after codes {misordered}", flush=True)

    # band span against the widest step
    steps = ring.steps(table)
    widest_band, widest = max(steps, key=lambda item: item[1])
    narrowest_band, narrowest = min(ring.spans(table), key=lambda item: item[1])
    print(
        f"range: widest step {widest * 100:.1f}% after band {widest_band},"
        f" narrowest span {narrowest * 100:.1f}% in band {narrowest_band}",
        flush=True,
    )

    # gain at the ends of the matching range and near 4 GHz
    ratio, ratio_band = ring.kvco_end_ratio(table)
    near = ring.band_near(table, TARGET)
    print(f"range: end gain ratio set by band {ratio_band}, band {near} is centred nearest 4 GHz", flush=True)

    # supply power at the middle point of the band near 4 GHz
    middle = len(points) // 2
    ring_current, load_current = supplies[near][middle]

    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_min_pct": worst_overlap * 100,
        "kvco_low_ratio": ratio,
        "span_margin_pct": ring.span_margin(table) * 100,
        "kvco_4ghz_ghz_per_v": ring.mean_kvco(table, near) / 1e9,
        "ring_power_mw": ring_current * vdd * 1e3,
        "load_power_mw": load_current * vdd * 1e3,
        "misordered_bands": len(misordered),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g} ({run})", flush=True)
    print(f"range: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ring.RangeError, ValueError) as error:
        print(f"range: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
