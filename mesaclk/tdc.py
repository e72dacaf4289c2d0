"""Gated-ring-oscillator TDC: decoding, runs and per-seed characterisation"""

import re
import resource
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from mesaclk import mismatch, spice, wave

BITS = 7
PHASES = 8
PERIOD = 4e-9

# Count B wraps, and sets ovf, when the total reaches 8 x 127 + 4.
WRAP = 8 * (2**BITS - 1) + 4

BENCH = Path(__file__).resolve().parents[1] / "bench"
CELL_DECK = BENCH / "tdc.sp"
RING_DECK = BENCH / "tdc_ring.sp"
OVERFLOW_DECK = BENCH / "tdc_overflow.sp"
CROSSBAR_DECK = BENCH / "tdc_xbar.sp"

# first reference edge of every deck
FIRST = 0.7e-9

# Runs keep only the windows: the reference period is cut so that it just holds
# the longest window, the latch reset and the count's settling. The tdc bench
# holds a cut run against one at the full period.
CUT_PERIOD = {"tt": 0.4e-9, "ff": 0.4e-9, "ss": 0.5e-9}

# The crossbar deck's edges come 0.2 ns apart from 0.3 ns on, since its gates settle well
# inside that. All 20 seeds read within 0.001 ps of 0.4 or 0.5 ns from 0.7 ns at every corner.
CROSSBAR_PERIOD = 0.2e-9
CROSSBAR_FIRST = 0.3e-9

# characterisation: one long window, two windows in each order at SAMPLE_PS
SAMPLE_PS = 0.0

# Every deck's largest step. A characterisation at 3 ps matches one at 1 ps to
# 0.5 ps of window, 0.3% of stage delay and 0.03 ps of reading, at less than
# half the cost, while 4 ps moves the two orders' windows 0.4 ps apart.
STEP = 3e-12

# instance paths of the timing path inside the cell, for the same mismatch draws
CELL_PATH = "xtdc"
PARTS = {"tdc_front": "xtdc.xfront", "tdc_ring": "xtdc.xring"}
CROSSBAR = {"tdc_xbar": "xtdc.xfront.xxbar"}


class TdcError(ValueError):
    pass


# decoding

def _bits(values, size, what):
    values = list(values)
    if len(values) != size:
        raise TdcError(f"{what}: {len(values)} bits, expected {size}")
    for bit in values:
        if bit not in (0, 1):
            raise TdcError(f"{what}: {bit!r} is not a bit")
    return [int(bit) for bit in values]


def ring_state(phases):
    """Ring state 0 to 7 from ph0..ph7; the ring counts 0, 1, ... 7, 0 as it runs.

    Like the logic, only ph0..ph3 are decoded. Each phase output has a Schmitt
    trigger of its own, so ph(k) and ph(k + 4) can both be low or both high
    while the stage between them is held in transition.
    """
    ph = _bits(phases, PHASES, "phases")

    # fold to a Johnson code, which must be 1..10..0 or 0..01..1
    johnson = [ph[0], 1 - ph[1], ph[2], 1 - ph[3]]
    ones = sum(johnson)
    if johnson == [1] * ones + [0] * (4 - ones):
        return ones
    if johnson == [0] * (4 - ones) + [1] * ones:
        return 8 - ones
    raise TdcError(f"phases {ph} are not a ring state")


def value(bits):
    """Unsigned value of bits listed LSB first."""
    return sum(bit << k for k, bit in enumerate(_bits(bits, BITS, "count")))


def decode(count_bits, phases, second_bits=None):
    """Total count 8 x ripple + ring state.

    Count A steps on state 7 to 0 and count B on state 3 to 4. In states 2 to 5
    count_bits (A) is used, elsewhere second_bits (B). The cell's own cnt pins
    already carry that choice, so they decode with second_bits left out.
    """
    state = ring_state(phases)
    first = value(count_bits)
    second = first if second_bits is None else value(second_bits)
    if 2 <= state <= 5:
        return 8 * first + state
    return 8 * second + state - (8 if state >= 6 else 0)


def levels(volts, vdd):
    """Logic bits of node voltages, refusing any that sit between the rails."""
    bits = []
    for volt in volts:
        if not np.isfinite(volt):
            raise TdcError(f"level {volt} is not finite")
        if volt > 0.7 * vdd:
            bits.append(1)
        elif volt < 0.3 * vdd:
            bits.append(0)
        else:
            raise TdcError(f"level {volt:.3f} V is neither 0 nor 1 at vdd {vdd} V")
    return bits


def reading_ps(normal, swapped, windows, stage):
    """Offset (fb - ref) from the two counts, in the unit of stage."""
    if windows <= 0 or not stage > 0:
        raise TdcError("windows and stage delay must be positive")
    return (normal - swapped) * stage / (2 * windows)


def saturate(total):
    """Count that the logic decodes and the ovf flag, for a total count of the ring."""
    if total < 0:
        raise TdcError(f"count {total} is negative")
    if total < WRAP:
        return int(total), 0
    state = total % 8
    return 8 * (2**BITS - 1) + state - (8 if state >= 6 else 0), 1


# waveform measurements

def edges(time, value, level):
    """Rising and falling crossings of level, as (times, rising) in time order."""
    rise = wave.crossings(time, value, level, +1)
    fall = wave.crossings(time, value, level, -1)
    times = np.concatenate([rise, fall])
    rising = np.concatenate([np.ones(rise.size, bool), np.zeros(fall.size, bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def windows_open(time, enable, vdd):
    """(open, close) times of each enable pulse, from its crossings of vdd/2."""
    times, rising = edges(time, enable, vdd / 2)
    if times.size == 0:
        return np.zeros((0, 2))
    if not rising[0]:
        raise TdcError("the enable starts high")
    if np.any(rising[1:] == rising[:-1]):
        raise TdcError("the enable crossings do not alternate")
    if rising[-1]:
        raise TdcError("the enable is still high at the end of the run")
    return np.column_stack([times[0::2], times[1::2]])


def node_steps(time, node, vdd, low=0.3, high=0.7):
    """Times at which one ring node completes a transition, taken at its last vdd/2 crossing.

    A transition counts once the node has gone on to the far level (low or high
    times vdd), like the Schmitt trigger behind it, so a node held near vdd/2
    that creeps back and forth between windows gives no extra step.
    """
    middle = wave.crossings(time, node, vdd / 2, 0)
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    far = np.flatnonzero((node > high * vdd) | (node < low * vdd))
    level = node[far] > high * vdd
    reached = time[far[1:][level[1:] != level[:-1]]]
    index = np.searchsorted(middle, reached, "right") - 1
    if np.any(index < 0):
        raise TdcError("a node reached its far level without crossing vdd/2")
    return middle[index]


def ring_events(time, nodes, vdd):
    """Times at which the ring steps, from the transitions of n0..n3.

    Each step of the ring moves one of n0..n3 (and its complement), so the
    number of events before a time is the ring's count since it was cleared.
    """
    if len(nodes) != PHASES // 2:
        raise TdcError(f"{len(nodes)} ring nodes, expected {PHASES // 2}")
    return np.sort(np.concatenate([node_steps(time, node, vdd) for node in nodes]))


def stage_delay(events, start, stop, skip=60e-12):
    """Mean step time in ps of a ring running freely from start to stop, after skip."""
    chosen = events[(events >= start + skip) & (events < stop)]
    if chosen.size < 8:
        raise TdcError(f"only {chosen.size} ring steps between {start:.3e} and {stop:.3e} s")

    # fit whole ring periods, so that the steps of unequal halves average out
    count = (chosen.size - 1) // 8 * 8
    return (chosen[count] - chosen[0]) / count * 1e12


def phases_before(events, windows, stage_ps, settle=40e-12):
    """Ring phase before each window, in steps, less an offset common to every restart.

    In window i the ring steps at t_j = open_i + (j - phase_i) x stage + a latency
    that is the same for every window, with j counted from the first step of the
    run. Steps in the first settle after the window opens, and windows without a
    step after that, give no value (nan).
    """
    stage = stage_ps * 1e-12
    found = []
    for opened, closed in windows:
        index = np.flatnonzero((events >= opened + settle) & (events < closed))
        if index.size == 0:
            found.append(np.nan)
            continue
        found.append(float(np.mean(index - (events[index] - opened) / stage)))
    return np.asarray(found)


# decks

def set_params(text, values):
    """The deck with each named .param line given a new value; every name must be there."""
    for name, number in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise TdcError(f"the deck has no single .param {name}")
        text = pattern.sub(f".param {name}={float(number):.6e}", text)
    return text


def header_vdd(header_path):
    text = Path(header_path).read_text()
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise TdcError(f"{header_path} sets no .param vdd")
    return float(found.group(1))


def place_inputs(header_path, netlist_path, folder, seed, cells):
    """Write header.spice and cells.spice into the run folder, with mismatch if seeded."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(Path(header_path).read_text())
    netlist = Path(netlist_path).read_text()
    if seed is not None:
        for cell in cells:
            path = CELL_PATH if cell == "tdc" else {**PARTS, **CROSSBAR}[cell]
            netlist = mismatch.seeded(netlist, cell, path, seed)
    (folder / "cells.spice").write_text(netlist)


def cut_period(corner=None):
    return CUT_PERIOD.get(corner or spice.corner(), max(CUT_PERIOD.values()))


def simulate(header_path, netlist_path, folder, name, deck, params, seed=None):
    """Run one deck with its parameters set; returns the columns of its wrdata file and the CPU time."""
    folder = Path(folder)
    cells = {RING_DECK: list(PARTS), CROSSBAR_DECK: list(CROSSBAR)}.get(deck, ["tdc"])
    place_inputs(header_path, netlist_path, folder, seed, cells)
    output = folder / {RING_DECK: "ring.txt", CROSSBAR_DECK: "xbar.txt"}.get(deck, "tdc.txt")
    if output.exists():
        output.unlink()
    begin = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(set_params(deck.read_text(), params), folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin
    return spice.read_wrdata(output), cpu


# runs of the timing path

@dataclass
class RingRun:
    """Enable windows (open, close in s), ring steps (s) and CPU time of one run of the timing path.

    starts holds the rising reference edge of each window, where the logic reads
    the ring before the window opens; without it the open times stand in.
    """
    windows: np.ndarray
    events: np.ndarray
    vdd: float
    cpu: float
    end: float
    starts: np.ndarray = None

    def count(self, at):
        """Ring count since the clear at time at."""
        return int(np.searchsorted(self.events, at, "right"))

    def widths_ps(self):
        return (self.windows[:, 1] - self.windows[:, 0]) * 1e12

    def reads(self):
        """Times of the logic's two reads of each window, (starts, ends).

        The end read is the falling reference edge half the full period after
        the start read. A run at a cut period reaches the next start read first,
        so there both reads fall together, as if the off-time were short.
        """
        starts = self.windows[:, 0] if self.starts is None else np.asarray(self.starts, dtype=float)
        if starts.shape != (len(self.windows),):
            raise TdcError(f"{starts.size} start reads for {len(self.windows)} windows")
        following = np.append(starts[1:], self.end)
        return starts, np.minimum(starts + PERIOD / 2, following)

    def window_counts(self):
        """Steps of each window as the logic reads them, from its start read to its end read."""
        starts, ends = self.reads()
        return np.array([self.count(end) - self.count(start) for start, end in zip(starts, ends)])

    def logic_count(self):
        """Count of the whole run as the logic adds it up, window by window."""
        return int(np.sum(self.window_counts()))

    def gap_steps(self):
        """Steps between each window's end read and the next window's start read, which the logic leaves out."""
        starts, ends = self.reads()
        return np.array([self.count(after) - self.count(before) for before, after in zip(ends[:-1], starts[1:])])


def ring_run(header_path, netlist_path, folder, name, params, seed=None, expect=None):
    """Run the timing-path deck; expect is the number of windows it must show."""
    data, cpu = simulate(header_path, netlist_path, folder, name, RING_DECK, params, seed=seed)
    vdd = header_vdd(header_path)
    time = data["time"]
    windows = windows_open(time, data["v(en)"], vdd)
    if expect is not None and len(windows) != expect:
        raise TdcError(f"{name}: {len(windows)} windows, expected {expect}")
    events = ring_events(time, [data[f"v(xring.n{k})"] for k in range(PHASES // 2)], vdd)
    starts = start_reads(windows, wave.crossings(time, data["v(ref)"], vdd / 2, +1))
    return RingRun(windows, events, vdd, cpu, float(time[-1]), starts)


def start_reads(windows, ref_edges, reach=200e-12):
    """Rising reference edge nearest each window's opening, where the logic reads the ring before it.

    In the swapped order fb opens the window, so the edge can fall a little after the opening.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise TdcError("no reference edge to read the ring at")
    index = np.abs(ref_edges[None, :] - windows[:, :1]).argmin(axis=1)
    starts = ref_edges[index]
    if np.any(np.abs(starts - windows[:, 0]) > reach) or np.any(np.diff(index) <= 0):
        raise TdcError("a window has no reference edge of its own near its opening")
    return starts


def _window_params(windows, period, offset_ps, swap, **extra):
    params = {"windows": windows, "period": period, "offset": offset_ps * 1e-12,
              "swap0": int(swap), "swap1": int(swap), "swapat": 1.0, "blank": 0, "first": FIRST}
    params.update(extra)
    return params


def window_counts(header_path, netlist_path, folder, name, offset_ps, swap, windows=64, period=None,
                  seed=None):
    """Count of a run of windows in one order as the logic reads it, and the run."""
    period = period or cut_period()
    run = ring_run(header_path, netlist_path, folder, name,
                   _window_params(windows, period, offset_ps, swap), seed=seed, expect=windows)
    return run.logic_count(), run


# crossbar alone

def crossbar_skew(time, ref, start, stop, swap_at, vdd, edges):
    """Zero reading of the crossbar in ps: half of (stop - start) in the normal order less that in the swapped order.

    Each order's stop - start is averaged over its reference edges after the
    first, which follows the supply ramp. The sign is that of the TDC's
    reading (t_fb - t_ref), so a positive value reads as fb late.
    """
    ref_edges = wave.crossings(time, ref, vdd / 2, +1)
    if ref_edges.size == 0:
        raise TdcError("crossbar: no reference edge")

    # start and stop follow the supply up, so crossings before the first edge are left out
    since = ref_edges[0] - 100e-12
    starts = wave.crossings(time, start, vdd / 2, +1)
    stops = wave.crossings(time, stop, vdd / 2, +1)
    starts, stops = starts[starts > since], stops[stops > since]
    if ref_edges.size != 2 * edges or starts.size != 2 * edges or stops.size != 2 * edges:
        raise TdcError(f"crossbar: {ref_edges.size} ref, {starts.size} start and {stops.size} stop "
                       f"edges, expected {2 * edges} of each")
    if np.any(np.abs(starts - ref_edges) > 100e-12) or np.any(np.abs(stops - ref_edges) > 100e-12):
        raise TdcError("crossbar: a start or stop edge is more than 100 ps from its reference edge")
    difference = (stops - starts) * 1e12
    normal = ref_edges < swap_at
    if normal.sum() != edges:
        raise TdcError(f"crossbar: {normal.sum()} edges before the swap, expected {edges}")
    return float((np.mean(difference[normal][1:]) - np.mean(difference[~normal][1:])) / 2)


def crossbar_run(header_path, netlist_path, folder, seed, edges=3):
    """Zero reading of one seed's crossbar and merge gates from a short transistor run; (ps, CPU s)."""
    params = {"edges": edges, "period": CROSSBAR_PERIOD, "first": CROSSBAR_FIRST}
    data, cpu = simulate(header_path, netlist_path, folder, f"crossbar_seed{seed}", CROSSBAR_DECK,
                         params, seed=seed)
    vdd = header_vdd(header_path)
    swap_at = CROSSBAR_FIRST + (edges - 0.5) * CROSSBAR_PERIOD
    skew = crossbar_skew(data["time"], data["v(ref)"], data["v(start)"], data["v(stop)"], swap_at,
                         vdd, edges)
    return skew, cpu


def worst_seed(values):
    """(seed, value) of the largest magnitude among {seed: value}, sign kept, lower seed on a tie."""
    if not values:
        raise TdcError("no seeds to pick from")
    for seed, number in values.items():
        if not np.isfinite(number):
            raise TdcError(f"seed {seed}: {number} is not finite")
    seed = min(values, key=lambda s: (-round(abs(values[s]), 9), s))
    return seed, float(values[seed])


def hot_header(header_path, folder, temp):
    """Copy of the corner's header at another temperature; its .temp line must be there."""
    text = Path(header_path).read_text()
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise TdcError(f"{header_path} has no single .temp line")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temp:g}C.spice"
    path.write_text(pattern.sub(f".temp {temp:g}", text))
    return path


def end_stages(run):
    """Ring state (count mod 8) after each window that another follows, read just before the next opens."""
    return [run.count(opened - 1e-12) % PHASES for opened in run.windows[1:, 0]]


# per-seed characterisation

@dataclass
class SeedTdc:
    """Counts of one seed's TDC as built, from short transistor runs of its timing path.

    A run from the clear gives the ring count floor(phase + gamma), where the phase
    before window k + 1 is first + (W - loss) / stage for each later window and
    first is the phase after the first window. W is the enable window in each
    order, linear in the offset with unit slope, so only the quantisation and
    the per-window loss are modelled, both as the transistors show them.
    """
    seed: int
    stage_ps: float
    sample_ps: float
    window_normal_ps: float
    window_swapped_ps: float
    long_window_ps: float
    first_phase: float
    loss_ps: float
    gamma: float
    cpu_s: float

    def window_ps(self, offset_ps, swap):
        """Enable window at offset_ps (t_fb - t_ref) in one order."""
        if swap:
            return self.window_swapped_ps - (offset_ps - self.sample_ps)
        return self.window_normal_ps + (offset_ps - self.sample_ps)

    def total(self, offset_ps, swap, windows=64):
        """Ring count after windows windows in one order, before saturation."""
        if windows < 1:
            raise TdcError("a run has at least one window")
        width = self.window_ps(offset_ps, swap)
        if width <= 0:
            return 0
        phase = (self.first_phase + (width - self.long_window_ps) / self.stage_ps
                 + (windows - 1) * (width - self.loss_ps) / self.stage_ps)
        return max(0, int(np.floor(phase + self.gamma)))

    def counts(self, offset_ps, windows=64):
        """Counts in the normal and swapped order as the logic decodes them, and ovf."""
        normal, ovf_normal = saturate(self.total(offset_ps, False, windows))
        swapped, ovf_swapped = saturate(self.total(offset_ps, True, windows))
        return normal, swapped, max(ovf_normal, ovf_swapped)

    def zero_ps(self, windows=64):
        """Reading at zero offset in ps, t_fb - t_ref, so a positive value reads fb late.

        It is reading_ps of the two orders' counts at zero offset after windows
        windows each, as the logic reads them, quantisation included. An overflow is refused,
        because the logic reads no offset from it.
        """
        normal, swapped, overflow = self.counts(0.0, windows)
        if overflow:
            raise TdcError(f"seed {self.seed}: the TDC overflows at zero offset")
        return reading_ps(normal, swapped, windows, self.stage_ps)


def fit_seed(seed, run, sample_ps, settle=100e-12):
    """SeedTdc from a characterisation run: one long window, two normal, then two swapped windows."""
    if len(run.windows) != 5:
        raise TdcError(f"seed {seed}: {len(run.windows)} windows in the characterisation, expected 5")
    widths = run.widths_ps()
    stage = stage_delay(run.events, *run.windows[0])
    phases = phases_before(run.events, run.windows, stage)
    if not np.all(np.isfinite(phases[1:])):
        raise TdcError(f"seed {seed}: a window shows no ring step to phase it by")

    # per-window loss, from the windows that another window follows
    steps = np.diff(phases[1:])
    loss = widths[1:4] - stage * steps

    # gamma from the logic's count after each window, taken no sooner than settle after it closes
    starts, ends = run.reads()
    if np.any(ends[:4] < run.windows[:4, 1] + settle):
        raise TdcError(f"seed {seed}: a window is read before its count settles")
    counts = np.cumsum(run.window_counts())
    low, high = -np.inf, np.inf
    for index in range(4):
        low = max(low, counts[index] - phases[index + 1])
        high = min(high, counts[index] + 1 - phases[index + 1])
    if not low < high:
        raise TdcError(f"seed {seed}: the counts after each window do not fit one offset")
    return SeedTdc(seed=seed, stage_ps=float(stage), sample_ps=float(sample_ps),
                   window_normal_ps=float(np.mean(widths[1:3])),
                   window_swapped_ps=float(np.mean(widths[3:5])),
                   long_window_ps=float(widths[0]), first_phase=float(phases[1]),
                   loss_ps=float(np.mean(loss)), gamma=float((low + high) / 2), cpu_s=run.cpu)


def characterisation_run(header_path, netlist_path, folder, name, seed=None, sample_ps=SAMPLE_PS, step=STEP):
    """The timing path's characterisation run: one long window, then two in each order at sample_ps."""
    period = cut_period()
    params = _window_params(6, period, sample_ps, False, blank=1, swap1=1,
                            swapat=FIRST + 3.75 * period, maxstep=step)
    return ring_run(header_path, netlist_path, Path(folder), name, params, seed=seed, expect=5)


def characterise_seed(header_path, netlist_path, folder, seed, report=print, sample_ps=SAMPLE_PS,
                      step=STEP):
    """Characterise one seed's TDC from one short transistor run of its timing path.

    The run holds the crossbar, stop delay, window latch, enable drivers and ring
    of the cell with that seed's mismatch: a long first window gives the stage
    delay, two windows in each order at sample_ps give the enable windows and the
    ring's loss in each window, and the counts read after each window fix the
    quantisation offset.
    """
    run = characterisation_run(header_path, netlist_path, folder, f"characterise_seed{seed}", seed,
                               sample_ps, step)
    model = fit_seed(seed, run, sample_ps)
    report(f"characterise: seed {seed} stage {model.stage_ps:.3f} ps, windows "
           f"{model.window_normal_ps:.2f} and {model.window_swapped_ps:.2f} ps at "
           f"{sample_ps:+.0f} ps, loss {model.loss_ps:.2f} ps a window, {run.cpu:.1f} s CPU")
    return model


def at_offset(header_path, netlist_path, folder, model, offset_ps, report=print):
    """The characterised seed with its enable windows measured again at offset_ps.

    Windows too short for the ring to settle in give no loss of their own, so
    the stage delay, loss and quantisation stay those of the characterisation.
    """
    period = cut_period()
    params = _window_params(4, period, offset_ps, False, swap1=1, swapat=FIRST + 1.75 * period)
    run = ring_run(header_path, netlist_path, Path(folder), f"windows_seed{model.seed}", params,
                   seed=model.seed, expect=4)
    widths = run.widths_ps()

    # the first window after arm rises runs a little long, so it is left out
    moved = replace(model, sample_ps=float(offset_ps), window_normal_ps=float(widths[1]),
                    window_swapped_ps=float(np.mean(widths[2:])), cpu_s=model.cpu_s + run.cpu)
    report(f"windows: seed {model.seed} at {offset_ps:+.0f} ps, {moved.window_normal_ps:.2f} and "
           f"{moved.window_swapped_ps:.2f} ps, {run.cpu:.1f} s CPU")
    return moved, run.cpu


# straight-line view

@dataclass
class Fit:
    """Counts of a TDC whose ring holds its phase, as straight lines in the offset."""
    stage_ps: float
    intercept_normal: float
    intercept_swapped: float

    def count(self, offset_ps, swap, windows=64):
        """Count of a run of windows, offset_ps = t_fb - t_ref."""
        if swap:
            return windows * (self.intercept_swapped - offset_ps) / self.stage_ps
        return windows * (self.intercept_normal + offset_ps) / self.stage_ps

    def counts(self, offset_ps, windows=64):
        """Integer counts in the normal and swapped order, as the logic reads them."""
        normal = int(np.floor(self.count(offset_ps, False, windows)))
        swapped = int(np.floor(self.count(offset_ps, True, windows)))
        for count in (normal, swapped):
            if not 0 <= count < WRAP:
                raise TdcError(f"fitted count {count} is outside 0 to {WRAP - 1}")
        return normal, swapped


def fit(stage_ps, samples):
    """Fit from the free-running stage delay and (offset_ps, swap, windows, count) samples.

    The slope is fixed by the stage delay, and each order's window length at zero
    offset is the mean over its samples. Each order needs at least one sample.
    """
    if not stage_ps > 0:
        raise TdcError("stage delay must be positive")
    window = {False: [], True: []}
    for offset_ps, swap, windows, count in samples:
        if windows <= 0 or count < 0 or not np.isfinite(offset_ps):
            raise TdcError(f"bad sample {(offset_ps, swap, windows, count)}")
        # take the count as the middle of its one-count bin
        length = (count + 0.5) * stage_ps / windows
        window[bool(swap)].append(length + offset_ps if swap else length - offset_ps)
    if not window[False] or not window[True]:
        raise TdcError("the fit needs samples in both orders")
    return Fit(stage_ps, float(np.mean(window[False])), float(np.mean(window[True])))


def straight_line(model):
    """Fit of a characterised seed: each order's window less the ring's loss in a window."""
    return Fit(model.stage_ps, model.window_ps(0.0, False) - model.loss_ps,
               model.window_ps(0.0, True) - model.loss_ps)


def characterise(header_path, netlist_path, folder, offsets_ps=(), seed=None, windows=16, step=STEP,
                 report=print):
    """Fit of one seed from characterise_seed, for the callers of the first TDC's fit.

    One run now gives both orders at zero offset, so offsets_ps and windows are
    not used. The fit keeps no quantisation; SeedTdc.counts does.
    """
    del offsets_ps, windows
    model = characterise_seed(header_path, netlist_path, folder, seed, report=report, step=step)
    return straight_line(model), []


def whole_count_error(model, offset_ps):
    """Reading error of a TDC that keeps only whole stages of each window, given the seed's windows."""
    stage = model.stage_ps
    normal = model.window_ps(offset_ps, False)
    swapped = model.window_ps(offset_ps, True)
    whole = (np.floor(normal / stage) - np.floor(swapped / stage)) * stage / 2
    return float(whole - (normal - swapped) / 2)


def worst_whole_count_offset(model, near_ps, inside=0.05):
    """Offset near near_ps where a TDC that keeps only whole stages of each window reads most wrong.

    Such a TDC's difference steps where either order's window crosses a whole
    stage, and between steps its error falls by 1 ps per ps, so it is largest
    just inside a step. The offset chosen is inside*stage past the step that
    gives the largest error within a stage of near_ps (the lower one of a tie).
    """
    stage = model.stage_ps
    candidates = []
    for swap, sign in ((False, 1.0), (True, -1.0)):
        at_zero = model.window_ps(0.0, swap)
        for whole in range(1, 200):
            step = sign * (whole * stage - at_zero)
            if abs(step - near_ps) <= stage:
                candidates += [step - inside * stage, step + inside * stage]
    if not candidates:
        raise TdcError(f"no whole-count step within a stage of {near_ps} ps")
    candidates.sort()
    return max(candidates, key=lambda x: (round(abs(whole_count_error(model, x)), 6), round(-abs(x - near_ps), 6), -x))


def step_misses(counts):
    """Steps between successive counts that fall or jump.

    Windows of one length advance a ring that holds its phase by the whole or
    the next whole number of stages, so a step more than one away from those
    two (such as the 8 of a count caught at its edge) is a miss.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size < 3:
        raise TdcError("a sweep needs three or more counts")
    steps = np.diff(counts)
    typical = np.median(steps)
    low, high = np.floor(typical) - 1, np.ceil(typical) + 1
    return int(np.sum((steps < low) | (steps > high) | (steps < 0)))


def losses(widths_ps, phases, stage_ps):
    """Loss of each window that another window follows, in ps: its width less the ring's progress."""
    widths_ps = np.asarray(widths_ps, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if widths_ps.shape != phases.shape or widths_ps.size < 2 or not stage_ps > 0:
        raise TdcError("widths and phases must match, with two or more windows")
    return widths_ps[:-1] - stage_ps * np.diff(phases)


def period_change(cut, full):
    """Largest shift of a reading that the change of the windows' loss between two runs can give, in ps.

    A change common to every window shifts both orders' counts alike and
    leaves the reading, so only the spread of the change over the windows
    counts. Half that spread bounds the shift, since the two orders' windows
    can at worst sit at the two ends of it.
    """
    cut = np.asarray(cut, dtype=float)
    full = np.asarray(full, dtype=float)
    if cut.shape != full.shape or cut.size < 2 or not np.all(np.isfinite(cut + full)):
        raise TdcError("period change needs the same two or more windows in both runs")
    return float(np.ptp(full - cut) / 2)


# reads of the whole cell

@dataclass
class CellRead:
    count: int
    inner: int
    state: int
    ovf: int
    at: float


def read_cell(data, vdd, at, tries=(0.0, -15e-12, -30e-12, -45e-12)):
    """Decoded pins and inner counts at time at, or a little earlier if a level is still moving."""
    time = data["time"]
    problem = None
    for shift in tries:
        moment = at + shift
        def volts(names):
            return [float(np.interp(moment, time, data[f"v({name})"])) for name in names]
        try:
            cnt = levels(volts([f"cnt{k}" for k in range(BITS)]), vdd)
            phases = levels(volts([f"ph{k}" for k in range(PHASES)]), vdd)
            (ovf,) = levels(volts(["ovf"]), vdd)
            inner_a = [1 - bit for bit in levels(volts([f"xtdc.na{k}" for k in range(BITS)]), vdd)]
            inner_b = [1 - bit for bit in levels(volts([f"xtdc.nb{k}" for k in range(BITS)]), vdd)]
            return CellRead(decode(cnt, phases), decode(inner_a, phases, inner_b), ring_state(phases),
                            ovf, moment)
        except TdcError as err:
            problem = err
    raise TdcError(f"no clean read near {at:.4e} s: {problem}")


def cell_run(header_path, netlist_path, folder, name, params, deck=CELL_DECK, seed=None):
    """Run the whole cell; returns its columns, the enable windows and the CPU time."""
    data, cpu = simulate(header_path, netlist_path, folder, name, deck, params, seed=seed)
    vdd = header_vdd(header_path)
    windows = windows_open(data["time"], data["v(xtdc.en)"], vdd)
    return data, windows, vdd, cpu
