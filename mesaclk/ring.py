"""Loaded ring runs and band-table figures"""

import re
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

    # bias, with vc1 on vctrl and the pump's input diode, into which it sources Icp
    lines += [
        "Xbias en 0 0 vctrl vctrl icp ivco vdd vdd vss bias",
        "Xicp icp vss cp_diode",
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
    """One staircase run, repeated at half the step and then at a tighter reltol if ngspice gives up."""
    # Steps above about 4 ps make ngspice collapse its step on the buffer and sampler
    # nodes at some corners, so the step is capped and halved once on that failure. At ss
    # and vdd/2 a tap node stops the run at its first time point at any step, and a
    # tighter reltol gets it past.
    attempts = [(MAX_STEP, ""), (MAX_STEP / 2, ""), (MAX_STEP / 2, ".options reltol=1e-4\n")]
    for index, (max_step, options) in enumerate(attempts):
        text, windows = deck(header, netlist, band, vctrl_list, guesses, max_step)
        text = text.replace(".control\n", options + ".control\n", 1)
        try:
            spice.run(text, run_folder, name)
        except spice.SimError as error:
            log = run_folder / f"{name}.log"
            said = str(error) + (log.read_text() if log.is_file() else "")
            if "timestep too small" not in said.lower() or index == len(attempts) - 1:
                raise
            print(f"ring: {name} gave up on its step, run again "
                  f"{'with reltol 1e-4' if attempts[index + 1][1] else f'at {attempts[index + 1][0] * 1e12:.1f} ps'}",
                  flush=True)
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


def band_search(frequency_of, target):
    """Band nearest the target, by a binary search over the band code.

    frequency_of(band) runs one band and returns its frequency (Hz). Band 0 is the fastest.
    """
    low, high = 0, BANDS - 1
    seen = {}
    while low <= high:
        band = (low + high) // 2
        seen[band] = frequency_of(band)
        if seen[band] > target:
            low = band + 1
        else:
            high = band - 1
    return min(seen, key=lambda band: abs(seen[band] - target))


def matching_points(vdd, margin=MARGIN, delta=DELTA):
    """Both ends of the matching range, a point inside each, and two about the middle."""
    low, high = margin, vdd - margin
    mid = (low + high) / 2
    return [low, low + delta, mid - delta / 2, mid + delta / 2, high - delta, high]


# Stepped runs: one transient walks through many levels, each a band code and a vctrl

STEP_EDGE = 5e-12
SETTLE = 0.5
BAND_SETTLE = 0.6
QUICK_SETTLE = 0.35
SMALL_STEP = 0.03
INTERVALS = 4
SPARE = 0.02
START = 1.0
POINTS_PER_CYCLE = 35
STEP_CAP = 8e-12
STEP_CUT = 0.9
END_TOLERANCE = 1e-6
PHASES = 8


def with_params(text, values):
    """Deck text with the named .param values replaced, each of which must be there."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s.*\b{re.escape(name)}\s*=\s*)(\S+)(.*)$", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise RangeError(f"the deck sets .param {name} {len(hits)} times, not once")
        lines[hits[0]] = pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(3)}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def header_at(text, temperature):
    """Corner header with its temperature replaced."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise RangeError("the header does not set .temp exactly once")
    return pattern.sub(f".temp {temperature:g}", text)


def header_temperature(text):
    """Temperature that a corner header sets."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise RangeError("the header does not set .temp exactly once")
    try:
        return float(found[0])
    except ValueError:
        raise RangeError(f"the header's temperature {found[0]!r} is not a number") from None


def settling(levels, small=SMALL_STEP, band_settle=BAND_SETTLE):
    """Cycles to wait in each level, set by the change from the level before.

    A large vctrl step moves the starving reference, and a band change moves the charge
    on the switched capacitors, so both wait longer than a small step.
    """
    result = []
    for index, (band, vctrl) in enumerate(levels):
        if index == 0:
            result.append(SETTLE)
            continue
        band_before, vctrl_before = levels[index - 1]
        if vctrl is not None and vctrl_before is not None and abs(vctrl - vctrl_before) > small:
            result.append(SETTLE)
        elif band != band_before:
            result.append(band_settle)
        else:
            result.append(QUICK_SETTLE)
    return result


def windows(guesses, margin, settles=None, intervals=INTERVALS, spare=SPARE, start=START):
    """Start, settled and end time of each level, sized for a frequency margin below its guess."""
    settles = [SETTLE] * len(guesses) if settles is None else list(settles)
    if len(settles) != len(guesses):
        raise RangeError("each level needs one settling time")
    result = []
    begin = 0.0
    for index, (guess, settle) in enumerate(zip(guesses, settles)):
        if not guess > 0:
            raise RangeError(f"level {index} has no frequency guess")
        period = 1 / (guess * (1 - margin))
        lead = settle + (start if index == 0 else 0)
        settled = begin + lead * period
        end = settled + ((intervals + 1) / PHASES + spare) * period
        result.append((begin, settled, end))
        begin = end
    return result


def step_rows(levels, spans, vdd, edge=STEP_EDGE):
    """Rows of time and level for a steps file: vctrl (if given) and four band bits, in volts."""
    if len(levels) != len(spans) or not levels:
        raise RangeError("each level needs one window")
    rows = []
    for index, ((band, vctrl), (begin, _, end)) in enumerate(zip(levels, spans)):
        value = ([vctrl] if vctrl is not None else []) + [level * vdd for level in band_levels(band)]
        rows.append([begin + (edge if index else 0.0)] + value)
        rows.append([end] + value)
    return rows


def steps_text(rows):
    return "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows)


def phase_events(data):
    """Zero crossings of every differential pair p(k) - p(k+4), both ways, in time order."""
    time = data["time"]
    found = [wave.crossings(time, data[f"v(p{k})"] - data[f"v(p{k + 4})"], 0.0, 0) for k in range(4)]
    return np.sort(np.concatenate(found))


def level_frequency(events, settled, end, intervals=INTERVALS):
    """Frequency from whole groups of intervals between phase events inside a level.

    Adjacent events of the eight phases lie an eighth of a period apart, so four intervals
    make half a period.
    """
    inside = np.asarray(events, dtype=float)
    inside = inside[(inside >= settled) & (inside <= end)]
    count = (inside.size - 1) // intervals * intervals
    if count < intervals:
        raise RangeError(f"{inside.size} phase events after settling, too few to measure")
    first, last = inside[0], inside[count]
    return count / PHASES / (last - first), (first, last)


def measure_levels(data, spans, partial=False, intervals=INTERVALS):
    """Frequency and mean ring and load supply currents of each level.

    With partial set, the levels up to the first one that cannot be measured are returned
    with the reason, for a run that ended early or ran slower than its windows.
    """
    time = data["time"]
    events = phase_events(data)
    results = []
    for index, (_, settled, end) in enumerate(spans):
        try:
            if end > time[-1] * (1 + END_TOLERANCE):
                raise RangeError(f"the run ended at {time[-1] * 1e9:.3f} ns, before the level did")
            frequency, (first, last) = level_frequency(events, settled, end, intervals)
        except RangeError as error:
            if partial:
                return results, f"level {index}: {error}"
            raise RangeError(f"level {index}: {error}") from None
        window = (time >= first) & (time <= last)
        if np.count_nonzero(window) < 2:
            raise RangeError(f"level {index}: no time points between its events")
        currents = tuple(
            -np.trapezoid(data[supply][window], time[window]) / (time[window][-1] - time[window][0])
            for supply in ("i(vring)", "i(vdd)")
        )
        results.append((frequency, currents))
    return (results, None) if partial else results


def observed(data, span):
    """Rough frequency from whatever phase events a level holds, or None with fewer than two."""
    begin, _, end = span
    events = phase_events(data)
    inside = events[(events >= begin) & (events <= end)]
    if inside.size < 2:
        return None
    return (inside.size - 1) / PHASES / (inside[-1] - inside[0])


def time_step(guesses, margin, points=POINTS_PER_CYCLE, cap=STEP_CAP):
    return min(cap, 1 / (points * max(guesses) * (1 + margin)))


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


# Movement over temperature and room about vpre
# at_vpre: {temperature: {band: frequency}}, with vctrl held at the vpre of the table's
# temperature at every temperature, so the movement is the ring's own at a fixed vctrl

COUNT = 1 / 64


def _at_vpre(at_vpre):
    temperatures = sorted(at_vpre)
    if len(temperatures) < 2:
        raise RangeError("movement needs runs at two or more temperatures")
    bands = sorted(at_vpre[temperatures[0]])
    if not bands:
        raise RangeError("no band was run at vpre")
    for temperature in temperatures:
        if sorted(at_vpre[temperature]) != bands:
            raise RangeError(f"the bands at {temperature} C differ from those at {temperatures[0]} C")
        values = np.array([at_vpre[temperature][band] for band in bands], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RangeError(f"a frequency at {temperature} C is missing or not positive")
    return temperatures, bands


def movement(at_vpre):
    """Worst spread over temperature of a band's frequency at one vctrl, as a fraction of its lowest."""
    temperatures, bands = _at_vpre(at_vpre)
    worst, worst_band = -np.inf, None
    for band in bands:
        values = [at_vpre[temperature][band] for temperature in temperatures]
        spread = (max(values) - min(values)) / min(values)
        if spread > worst:
            worst, worst_band = spread, band
    return float(worst), worst_band


def frequency_at(table, band, vctrl):
    """A band's frequency at a vctrl inside its points, from a parabola through the four nearest."""
    points, frequency = _curve(table, band)
    if not points[0] <= vctrl <= points[-1]:
        raise RangeError(f"{vctrl:.4f} V lies outside band {band}'s points")
    if points.size < 4:
        raise RangeError(f"band {band} needs four or more points to interpolate")
    nearest = np.sort(np.argsort(np.abs(points - vctrl))[:4])
    fit = np.polyfit(points[nearest] - vctrl, frequency[nearest], 2)
    return float(fit[-1])


def room(table, here, moved, step):
    """Least room below and above vpre over bands, each with its band.

    here is {band: frequency at vpre} at the table's temperature. The room on a side is the
    band's tuning from vpre to that end of the table, as a fraction of the frequency at vpre,
    less the movement, half the widest step and one count in 64.
    """
    bands = codes(table)
    if sorted(here) != bands:
        raise RangeError("the bands at vpre differ from those of the table")
    reserve = moved + step / 2 + COUNT
    below, above = [], []
    for band in bands:
        centre = float(here[band])
        if not np.isfinite(centre) or centre <= 0:
            raise RangeError(f"band {band} has no frequency at vpre")
        low, high = ends(table, band)
        below.append(((centre - low) / centre - reserve, band))
        above.append(((high - centre) / centre - reserve, band))
    return min(below), min(above)


# Restart from the latched ring
# A full swing is a node passing from below 20% of vdd to above 80%, or from above 80% to
# below 20%. The ring runs from the first full swing after which every node swings fully at
# least once in every 0.4 ns until the run ends, more than a half period of the slowest band.

SWING_LOW = 0.2
SWING_HIGH = 0.8
RESTART_GAP = 0.4e-9


def full_swings(time, wave, vdd, low=SWING_LOW, high=SWING_HIGH):
    """Times (s) at which a node completes a full swing either way, interpolated at the far level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    bottom, top = low * vdd, high * vdd
    state = None
    found = []
    for index, value in enumerate(wave):
        if value < bottom and state != "low":
            if state == "high":
                found.append(_crossing(time, wave, index, bottom))
            state = "low"
        elif value > top and state != "high":
            if state == "low":
                found.append(_crossing(time, wave, index, top))
            state = "high"
    return np.array(found)


def _crossing(time, wave, index, level):
    before, after = wave[index - 1], wave[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def restart_time(data, vdd, gap=RESTART_GAP):
    """Time (s) from which every ring node swings fully at least once every gap to the run's end.

    Returns the time and whether the ring runs. A ring with a node that stops, or never
    swings, returns the run's length and False.
    """
    if not vdd > 0:
        raise RangeError(f"vdd {vdd} is not positive")
    try:
        time = np.asarray(data["time"], dtype=float)
        waves = [np.asarray(data[f"v(p{k})"], dtype=float) for k in range(PHASES)]
    except KeyError as missing:
        raise RangeError(f"the restart run lacks {missing.args[0]}") from None
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise RangeError("the restart run's time does not rise")
    for k, wave in enumerate(waves):
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RangeError(f"v(p{k}) is missing values")
    end = time[-1]
    starts = []
    for wave in waves:
        swings = full_swings(time, wave, vdd)
        if swings.size == 0 or end - swings[-1] > gap:
            return float(end), False
        first = swings.size - 1
        while first > 0 and swings[first] - swings[first - 1] <= gap:
            first -= 1
        starts.append(swings[first])
    return float(max(starts)), True
