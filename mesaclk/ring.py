"""Loaded ring runs and band-table figures"""

from pathlib import Path

import numpy as np

from mesaclk import spice, wave

START_CYCLES = 2
SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
STEPS_PER_CYCLE = 50
MAX_STEP = 3e-12
GUESS_MARGIN = 0.15
FIRST_GUESS = 4e9
EDGE = 5e-12
PRESCALER_LOAD = 1.5e-15
VCTRL_SOURCE_OHMS = 100
BANDS = 16
MARGIN = 0.20
DELTA = 0.02


class RangeError(ValueError):
    pass


def band_levels(band):
    if not 0 <= band < BANDS:
        raise RangeError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(4)]


def loaded_ring(band, tuning_source):
    """Ring with every node loaded as in the core, its own supply, bias and tuning input."""
    lines = ["Vdd vdd 0 {vdd}", "Vring vring 0 {vdd}", "Vss vss 0 0"]

    # band code and enable
    for bit, level in enumerate(band_levels(band)):
        lines.append(f"Vband{bit} band{bit} 0 {'{vdd}' if level else 0}")
    lines.append("Ven en 0 {vdd}")

    # tuning input through a small source resistance
    lines.append(f"Vtune tune 0 {tuning_source}")
    lines.append(f"Rtune tune vctrl {VCTRL_SOURCE_OHMS}")

    # bias, with vc1 on vctrl and the pump input as a diode
    lines += [
        "Xbias en 0 0 vctrl vctrl icp ivco vdd vdd vss bias",
        "Nicp icp icp vdd vdd pmos_lvt nfin=4",
        "Cw_ivco ivco vss {cwire}",
        "Cw_icp icp vss {cwire}",
    ]

    # ring, buffers, samplers, taps
    phases = " ".join(f"p{k}" for k in range(8))
    lines.append(f"Xvco vctrl band0 band1 band2 band3 en ivco {phases} vring vss vco")
    for k in range(8):
        lines += [
            f"Xbuf{k} p{k} ck{k} en vdd vss phbuf",
            f"Xsmp{k} ck{k} vdd vss sampler",
            f"Xtap{k} p{k} tout{k} vdd vss tap",
            f"Cpre{k} tout{k} vss {PRESCALER_LOAD:.3e}",
            f"Cw_p{k} p{k} vss {{cwire}}",
            f"Cw_ck{k} ck{k} vss {{cwire}}",
            f"Cw_tout{k} tout{k} vss {{cwire}}",
        ]
    return "\n".join(lines)


def kick():
    """Start state with one edge in flight: p0..p3 low, p4..p7 high."""
    low = " ".join(f"v(p{k})=0" for k in range(4))
    high = " ".join(f"v(p{k})={{vdd}}" for k in range(4, 8))
    return f".ic {low} {high}"


def staircase(guesses):
    """Start, settled and end time of each vctrl level, sized for a frequency below the guess."""
    windows = []
    start = 0.0
    for index, guess in enumerate(guesses):
        period = 1 / (guess * (1 - GUESS_MARGIN))
        settle = SETTLE_CYCLES + (START_CYCLES if index == 0 else 0)
        windows.append((start, start + settle * period, start + (settle + MEASURE_CYCLES + 1) * period))
        start = windows[-1][2]
    return windows


def pwl(vctrl_list, windows):
    points = [f"0 {vctrl_list[0]:.5f}"]
    for previous, value, (start, _, _) in zip(vctrl_list, vctrl_list[1:], windows[1:]):
        points.append(f"{start:.5e} {previous:.5f} {start + EDGE:.5e} {value:.5f}")
    return "PWL(" + " ".join(points) + ")"


def deck(header, netlist, band, vctrl_list, guesses, max_step=MAX_STEP):
    windows = staircase(guesses)
    step = min(1 / (max(guesses) * STEPS_PER_CYCLE), max_step)
    levels = " ".join(f"{value:.3f}" for value in vctrl_list)
    # rshunt of 1 TOhm lets the operating point solve with the kicked nodes held by .ic,
    # where an off hold device otherwise leaves a singular matrix.
    text = f"""* loaded ring, band {band}, vctrl {levels} V
.include {header}
.include {netlist}
.options method=trap rshunt=1e12
{loaded_ring(band, pwl(vctrl_list, windows))}
{kick()}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {windows[-1][2]:.4e} 0 {step:.4e}
wrdata ring.txt v(p0) v(p4) i(vring) i(vdd)
.endc
.end
"""
    return text, windows


def measure(data, windows):
    """Frequency and mean ring and load supply currents in the settled part of each level."""
    time = data["time"]
    edges = wave.crossings(time, data["v(p0)"] - data["v(p4)"], 0.0, +1)
    results = []
    for index, (_, settled, end) in enumerate(windows):
        inside = edges[(edges >= settled) & (edges <= end)]
        if inside.size < 3:
            raise RangeError(f"level {index}: {inside.size} rising edges, too few to measure")
        span = inside[-1] - inside[0]
        window = (time >= inside[0]) & (time <= inside[-1])
        currents = tuple(
            -np.trapezoid(data[supply][window], time[window]) / span for supply in ("i(vring)", "i(vdd)")
        )
        results.append(((inside.size - 1) / span, currents))
    return results


def simulate(header, netlist, run_folder, name, band, vctrl_list, guesses):
    """One staircase run, repeated once at half the step if ngspice gives up on its step."""
    # Steps above about 4 ps make ngspice collapse its step on the buffer and sampler
    # nodes at some corners, so the step is capped and halved once on that failure.
    for max_step in (MAX_STEP, MAX_STEP / 2):
        text, windows = deck(header, netlist, band, vctrl_list, guesses, max_step)
        try:
            spice.run(text, run_folder, name)
        except spice.SimError as error:
            if "timestep too small" not in str(error).lower() or max_step < MAX_STEP:
                raise
            print(f"ring: {name} gave up on its step, run again at {max_step / 2 * 1e12:.1f} ps", flush=True)
            continue
        return spice.read_wrdata(run_folder / "ring.txt"), windows
    raise RangeError(f"{name}: no run")


def tuning(header, netlist, folder, band, vctrl_list, guesses=None, currents=None):
    """Frequencies (Hz) of one band at each vctrl, from the loaded ring on transistors.

    One transient steps vctrl through the list. A run whose levels turn out too slow for
    their windows is repeated once with lowered guesses. currents, if given, is extended
    with the mean supply current (A) of the ring and of everything else at each level.
    """
    vctrl_list = [float(value) for value in vctrl_list]
    guesses = list(guesses) if guesses is not None else [FIRST_GUESS] * len(vctrl_list)
    name = f"band{band:02d}"
    run_folder = Path(folder) / name
    for attempt in range(2):
        data, windows = simulate(header, netlist, run_folder, name, band, vctrl_list, guesses)
        try:
            results = measure(data, windows)
            break
        except RangeError:
            if attempt:
                raise
            edges = wave.crossings(data["time"], data["v(p0)"] - data["v(p4)"], 0.0, +1)
            if edges.size < 3:
                raise RangeError(f"{name}: the ring did not run") from None
            slowest = 1 / np.max(np.diff(edges[1:]))
            guesses = [min(guess, slowest) * 0.8 for guess in guesses]
            print(f"ring: {name} ran slower than its windows, run again", flush=True)
    if currents is not None:
        currents.extend(supplies for _, supplies in results)
    return [frequency for frequency, _ in results]


def matching_points(vdd, margin=MARGIN, delta=DELTA):
    """Both ends of the matching range, a point inside each, and two about the middle."""
    low, high = margin, vdd - margin
    mid = (low + high) / 2
    return [low, low + delta, mid - delta / 2, mid + delta / 2, high - delta, high]


# Band table: {band: (vctrl list, frequency list)}, vctrl rising


def _curve(table, band):
    if band not in table:
        raise RangeError(f"band {band} is missing")
    vctrl, frequency = (np.asarray(values, dtype=float) for values in table[band])
    if vctrl.size < 2 or vctrl.shape != frequency.shape:
        raise RangeError(f"band {band} needs two or more equal-length points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise RangeError(f"band {band} has a missing or non-positive frequency")
    if np.any(np.diff(vctrl) <= 0):
        raise RangeError(f"band {band}: vctrl must rise")
    return vctrl, frequency


def ends(table, band):
    _, frequency = _curve(table, band)
    return frequency[0], frequency[-1]


def codes(table):
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise RangeError(f"bands {bands} are not a run of two or more codes")
    return bands


def coverage(table):
    """Lowest frequency at the low end of vctrl and highest at the high end, over bands."""
    bands = codes(table)
    lows = [ends(table, band)[0] for band in bands]
    highs = [ends(table, band)[1] for band in bands]
    return min(lows), max(highs)


def overlaps(table):
    """Overlap of each pair of adjacent codes, as a fraction of the wider of the two bands."""
    bands = codes(table)
    result = []
    for band in bands[:-1]:
        low_a, high_a = ends(table, band)
        low_b, high_b = ends(table, band + 1)
        shared = min(high_a, high_b) - max(low_a, low_b)
        result.append((band, shared / max(high_a - low_a, high_b - low_b)))
    return result


def misordered(table):
    """Adjacent codes whose higher code is not the slower band at mid range."""
    bands = codes(table)
    centres = {band: np.mean(ends(table, band)) for band in bands}
    return [band for band in bands[:-1] if centres[band + 1] >= centres[band]]


def steps(table):
    """Step from each code to the next, as a fraction of the slower band, worst over points."""
    bands = codes(table)
    result = []
    for band in bands[:-1]:
        vctrl_a, fast = _curve(table, band)
        vctrl_b, slow = _curve(table, band + 1)
        if not np.allclose(vctrl_a, vctrl_b):
            raise RangeError(f"bands {band} and {band + 1} were run at different vctrl")
        result.append((band, float(np.max(np.abs(fast - slow) / np.minimum(fast, slow)))))
    return result


def spans(table):
    """Tuning of each band over the table's vctrl, as a fraction of its centre."""
    result = []
    for band in codes(table):
        low, high = ends(table, band)
        result.append((band, (high - low) / ((high + low) / 2)))
    return result


def span_margin(table, reserve=0.08):
    """Least of band tuning minus the widest step minus the reserve, fractions of f."""
    widest = max(step for _, step in steps(table))
    return min(span for _, span in spans(table)) - widest - reserve


def kvco(table, band):
    """Gain (Hz/V) at the low end, the middle and the high end of a band's points."""
    vctrl, frequency = _curve(table, band)
    if vctrl.size < 4:
        raise RangeError(f"band {band} needs four or more points for end and middle gain")
    slope = np.diff(frequency) / np.diff(vctrl)
    centres = (vctrl[1:] + vctrl[:-1]) / 2
    middle = slope[np.argmin(np.abs(centres - (vctrl[0] + vctrl[-1]) / 2))]
    return slope[0], middle, slope[-1]


def kvco_end_ratio(table):
    """Least ratio of end gain to middle gain over bands, with the band that sets it."""
    worst_ratio, worst_band = np.inf, None
    for band in codes(table):
        low, middle, high = kvco(table, band)
        if middle <= 0:
            raise RangeError(f"band {band} does not rise with vctrl in the middle")
        ratio = min(low, high) / middle
        if ratio < worst_ratio:
            worst_ratio, worst_band = ratio, band
    return worst_ratio, worst_band


def band_near(table, frequency):
    """Band whose centre lies nearest a frequency."""
    bands = codes(table)
    return min(bands, key=lambda band: abs(np.mean(ends(table, band)) - frequency))


def mean_kvco(table, band):
    vctrl, frequency = _curve(table, band)
    return (frequency[-1] - frequency[0]) / (vctrl[-1] - vctrl[0])
