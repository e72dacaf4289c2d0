"""Feedback divider runs and counts"""

import re
import shutil
from pathlib import Path

import numpy as np

from mesaclk import ring, spice, wave

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "divider.sp"
RING_DECK = ROOT / "bench" / "divider_ring.sp"
RELEASE = 0.25e-9
PERIODS = 1
RING_HEADROOM = 0.15
CELLS = ["prescaler", "swallow", "tap"]
RING_CELLS = ["vco", "bias", "phbuf", "sampler"]

# Largest step and the tolerances of each deck, and the tighter run that holds them
DRIVEN = {"maxstep": 4e-12, "abstol": 1e-9, "chgtol": 1e-17}
RING = {"maxstep": 3e-12, "abstol": 1e-9, "chgtol": 1e-16}
TIGHT = {"maxstep": 1e-12, "abstol": 1e-12, "chgtol": 1e-14}


class CountError(ValueError):
    pass


def swallow_bits(n):
    if not 12 <= n <= 18:
        raise CountError(f"N = {n} is outside 12 to 18")
    return [((n - 12) >> bit) & 1 for bit in range(3)]


def cycles_per_period(clock_edges, fb_edges):
    """Input rising edges in each period between consecutive fb rising edges.

    Each window is moved back so that it opens half a clock period after the last clock edge
    before its first fb edge. A divider delay near a whole clock period then cannot add or
    drop an edge at either end of the window.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if clock_edges.size < 2:
        raise CountError(f"{clock_edges.size} clock edges, too few to count")
    if fb_edges.size < 2:
        raise CountError(f"{fb_edges.size} fb edges, a period needs two")
    if fb_edges[0] < clock_edges[0]:
        raise CountError("fb edges start before the clock record")
    counts = []
    for start, stop in zip(fb_edges[:-1], fb_edges[1:]):
        index = int(np.searchsorted(clock_edges, start, "right")) - 1
        if index + 1 >= clock_edges.size:
            raise CountError("no clock edge after an fb edge")
        period = clock_edges[index + 1] - clock_edges[index]
        shift = start - clock_edges[index] - period / 2

        # The last fb edge may follow the last recorded clock edge by the divider delay, but
        # its window must close before the clock edge after that one would have come.
        if stop - shift > clock_edges[-1] + 0.75 * period:
            raise CountError("fb edges run past the clock record")
        counts.append(int(wave.count_between(clock_edges, [start - shift], [stop - shift])[0]))
    return counts


def wrong_periods(counts, n):
    """Periods whose count is not n; an empty list is an error."""
    if len(counts) == 0:
        raise CountError("no periods counted")
    return sum(1 for count in counts if count != n)


def edge_delay(cause_edges, effect_edges):
    """Each effect edge less the latest cause edge before it."""
    cause_edges = np.sort(np.asarray(cause_edges, dtype=float))
    effect_edges = np.asarray(effect_edges, dtype=float)
    if cause_edges.size == 0 or effect_edges.size == 0:
        raise CountError("no edges to relate")
    index = np.searchsorted(cause_edges, effect_edges, "left") - 1
    if np.any(index < 0):
        raise CountError("an effect edge comes before every cause edge")
    return effect_edges - cause_edges[index]


def set_params(text, values):
    """The deck with each named .param line given a new value; every name must be there."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise spice.SimError(f"the deck has no single .param {name}")
        number = f"{value:.6g}" if isinstance(value, float) else str(value)
        text = pattern.sub(f".param {name}={number}", text)
    return text


def require_cells(netlist, names):
    text = Path(netlist).read_text().lower()
    missing = [name for name in names if f".subckt {name.lower()} " not in text]
    if missing:
        raise spice.SimError(f"{netlist} lacks {' '.join(missing)}")


def place_inputs(header, netlist, folder):
    """Copy the header and cells into the run folder under the names that the decks include."""
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = folder / name
        if not (target.exists() and target.resolve() == Path(source).resolve()):
            shutil.copyfile(source, target)


def ring_source(band=0, headroom=RING_HEADROOM):
    """Loaded ring with vctrl at the top of its compliance range, kicked into oscillation."""
    return "\n".join([ring.loaded_ring(band, f"{{vdd - {headroom}}}"), ring.kick(), ""])


def rising(time, value, level, after):
    found = wave.crossings(time, value, level, +1)
    return found[found > after]


def run_case(folder, name, template, params):
    """Run one case, once more at half the step if ngspice gives up on its step."""
    # At -40 C the models sometimes fail Newton on a fast edge taken in one long step,
    # and ngspice then cuts the step to nothing, so one retry runs at half the step.
    try:
        return run_deck(folder, name, set_params(template, params))
    except spice.SimError as error:
        if "timestep too small" not in str(error).lower():
            raise
    step = params["maxstep"] / 2
    print(f"divider: {name} gave up on its step, run again at {step * 1e12:g} ps", flush=True)
    return run_deck(folder, name, set_params(template, dict(params, maxstep=step)))


def run_deck(folder, name, text):
    """Run one case and return its columns; its waveform file is kept under the case name."""
    spice.run(text, folder, name)
    written = folder / "divider.txt"
    if not written.is_file():
        raise spice.SimError(f"{name}: no divider.txt written")
    kept = folder / f"{name}.txt"
    written.replace(kept)
    return spice.read_wrdata(kept)


def simulate(header, netlist, folder, n, f_clock, name=None, settings=None, release=RELEASE):
    """One ratio from the sine source; returns the clock, prescaler and fb rising edges."""
    swallow_bits(n)
    require_cells(netlist, CELLS)
    name = name or f"divider_n{n}_{f_clock / 1e9:.2f}g".replace(".", "p")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    place_inputs(header, netlist, folder)
    params = dict(DRIVEN, **(settings or {}))
    params.update({"ratio": n, "fclock": float(f_clock), "release": float(release), "periods": PERIODS})
    return driven_edges(run_case(folder, name, DECK.read_text(), params), spice.vdd(), release)


def driven_edges(data, vdd, release):
    """Clock, prescaler and fb rising edges of the sine-driven divider, after release."""
    return {key: rising(data["time"], data[f"v({key})"], vdd / 2, release) for key in ("clk", "pout", "fb")}


def simulate_ring(header, netlist, folder, ratios, f_guess, name="band0_top", settings=None, release=RELEASE):
    """Two ratios at once from the loaded ring in band 0, one divider on the tap of p0, one on p4.

    f_guess only bounds the run length and must lie below the ring's frequency. Ring edges are the
    rising crossings of p0 - p4 for the first divider and of p4 - p0 for the second, so that an
    edge lost in a tap or the prescaler shows as a wrong count.
    """
    first, second = ratios
    swallow_bits(first)
    swallow_bits(second)
    if first > second:
        raise CountError(f"ratios {first} and {second}: the run stops on the second divider, so it must be the longer")
    require_cells(netlist, CELLS + RING_CELLS)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    place_inputs(header, netlist, folder)
    (folder / "ring.spice").write_text(ring_source())
    params = dict(RING, **(settings or {}))
    params.update({"ratio0": first, "ratio4": second, "fguess": float(f_guess), "release": float(release),
                   "periods": PERIODS})
    return ring_edges(run_case(folder, name, RING_DECK.read_text(), params), spice.vdd(), release)


def ring_edges(data, vdd, release):
    """Ring, prescaler and fb rising edges of the dividers on p0 and p4, after release."""
    time = data["time"]
    swing = data["v(p0)"] - data["v(p4)"]
    edges = []
    for phase, sign in ((0, +1), (4, -1)):
        edges.append({
            "clk": rising(time, sign * swing, 0.0, release),
            "pout": rising(time, data[f"v(pout{phase})"], vdd / 2, release),
            "fb": rising(time, data[f"v(fb{phase})"], vdd / 2, release),
        })
    return edges


def ratios(edges):
    return cycles_per_period(edges["clk"], edges["fb"])


def fb_delay(edges):
    """Input clock edge to fb rising edge, through the prescaler output edge."""
    counter = edge_delay(edges["pout"], edges["fb"])
    prescaler_out = edges["pout"][np.searchsorted(edges["pout"], edges["fb"], "left") - 1]
    prescaler = edge_delay(edges["clk"], prescaler_out)
    return float(np.mean(counter + prescaler))


def ratio_run(header, netlist, folder, n, f_clock, **options):
    """Measured input cycles per fb period."""
    return ratios(simulate(header, netlist, folder, n, f_clock, **options))


def delay(header, netlist, folder, n, f_clock, **options):
    """Mean delay from the input clock edge to the fb rising edge (s)."""
    return fb_delay(simulate(header, netlist, folder, n, f_clock, **options))
