"""Gated-ring-oscillator TDC: decoding, decks and characterisation"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mesaclk import mismatch, spice, wave

BITS = 7
PHASES = 8
FULL_SCALE = 8 * (2**BITS) - 1
PERIOD = 4e-9
EDGE = 20e-12
STEP = 5e-12
LOAD = 0.5e-15

# Runs keep only the windows: the reference period is cut to FAST_PERIOD, which
# leaves the count and the ring settled before each edge. The tdc bench holds a
# cut run to one at the full period.
FAST_PERIOD = {"tt": 0.6e-9, "ff": 0.6e-9, "ss": 0.8e-9}.get(spice.corner(), 0.8e-9)
INSTANCE = (
    "Xtdc ref fb swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf "
    "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 tdc"
)
OUTPUTS = [f"cnt{k}" for k in range(BITS)] + ["ovf"] + [f"ph{k}" for k in range(PHASES)]
INNER = [f"na{k}" for k in range(BITS)] + [f"nb{k}" for k in range(BITS)]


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
    """Ring state 0 to 7 from ph0..ph7; the ring counts 0, 1, ... 7, 0 as it runs."""
    ph = _bits(phases, PHASES, "phases")
    if any(ph[k + 4] != 1 - ph[k] for k in range(4)):
        raise TdcError(f"phases {ph}: ph(k+4) is not the complement of ph(k)")

    # fold to a Johnson code, which must be 1..10..0 or 0..01..1
    johnson = [ph[0], 1 - ph[1], ph[2], 1 - ph[3]]
    ones = sum(johnson)
    leading = johnson == [1] * ones + [0] * (4 - ones)
    trailing = johnson == [0] * (4 - ones) + [1] * ones
    if leading:
        return ones
    if trailing:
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


# linear fit of count against offset

@dataclass
class Fit:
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
            if not 0 <= count <= FULL_SCALE:
                raise TdcError(f"fitted count {count} is outside 0 to {FULL_SCALE}")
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


# decks

def _params(header):
    text = Path(header).read_text()
    found = {k.lower(): float(v) for k, v in re.findall(
        r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)}
    if "vdd" not in found:
        raise TdcError(f"{header} sets no .param vdd")
    return found


def _netlist(netlist_path, folder, seed, instance):
    """Path of the netlist to include and the instance line, with mismatch if seeded."""
    if seed is None:
        return Path(netlist_path).resolve(), instance
    text = Path(netlist_path).read_text()
    netlist, lines = mismatch.apply(text, instance, seed)
    path = Path(folder) / f"netlist_seed{seed}.sp"
    path.write_text(netlist)
    return path.resolve(), lines.strip()


def deck(header_path, netlist_path, folder, offset_ps, swap, windows, period=PERIOD,
         seed=None, step=STEP, instance=INSTANCE, reads=None, probe_ring=False):
    """Deck of `windows` armed reference cycles at offset_ps (t_fb - t_ref).

    The last count is read after arm falls. Earlier reads in reads are taken
    0.1 ns before the next reference edge, while armed, and see a ring stage
    that is held mid-transition as an invalid state.
    """
    vdd = _params(header_path)["vdd"]
    netlist, line = _netlist(netlist_path, folder, seed, instance)
    reads = sorted(set(reads or [windows]))
    if reads[0] < 1 or reads[-1] > windows:
        raise TdcError(f"reads {reads} outside 1 to {windows} windows")
    first = 1.0e-9
    release = first - 0.5e-9
    arm_up = first - 0.4e-9
    # Drop arm after the last stop edge and before the next start edge, and read
    # the last count once the keepers have settled the ring.
    arm_down = first + windows * period - 0.12e-9
    stop = first + windows * period + 0.3e-9
    width = period / 2 - EDGE
    fb_start = first + offset_ps * 1e-12
    swap_level = vdd if swap else 0.0

    # every bench net has its wire, and every output the input of a logic gate
    loads = [f"Cw_{net} {net} 0 {{cwire}}" for net in
             ("ref_mid", "fb_mid", "ref", "fb", "swap", "arm", "clr")]
    loads += [f"Cl_{net} {net} 0 {LOAD:.3e}" for net in OUTPUTS]

    meas = []
    for count in reads:
        at = (first + count * period - 0.1e-9) * 1e9 if count < windows else (stop - 0.05e-9) * 1e9
        meas += [f".meas tran {name}_{count} find v({name}) at={at:.4f}n" for name in OUTPUTS]
        meas += [f".meas tran {name}_{count} find v(xtdc.{name}) at={at:.4f}n" for name in INNER]
    meas += [
        f".meas tran tref when v(ref)={vdd / 2} rise=1 td=0.5n",
        f".meas tran tfb when v(fb)={vdd / 2} rise=1 td=0.5n",
        f".meas tran tdelay trig v(xtdc.stop) val={vdd / 2} rise=1 td=0.5n "
        f"targ v(xtdc.stopd) val={vdd / 2} rise=1 td=0.5n",
    ]
    save = "v(ref) v(fb)"
    if probe_ring:
        save += " " + " ".join(f"v(xtdc.n{k})" for k in range(PHASES)) + " v(xtdc.en)"

    text = f"""* tdc bench, {windows} windows, offset {offset_ps:+.2f} ps, swap {int(swap)}
.include {Path(header_path).resolve()}
.include {netlist}
.options method=trap chgtol=1e-16 klu
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vref ref_src 0 pulse(0 {vdd} {first - EDGE / 2:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})
Vfb fb_src 0 pulse(0 {vdd} {fb_start - EDGE / 2:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})
Xr1 ref_src ref_mid vdd 0 tdc_inv2
Xr2 ref_mid ref vdd 0 tdc_inv2
Xf1 fb_src fb_mid vdd 0 tdc_inv2
Xf2 fb_mid fb vdd 0 tdc_inv2
Vswap swap_src 0 {vdd - swap_level}
Varm arm_src 0 pwl(0 {vdd} {arm_up:.6e} {vdd} {arm_up + EDGE:.6e} 0 {arm_down:.6e} 0 {arm_down + EDGE:.6e} {vdd})
Vclr clr_src 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})
Xs swap_src swap vdd 0 tdc_inv
Xa arm_src arm vdd 0 tdc_inv
Xc clr_src clr vdd 0 tdc_inv
{line}
{chr(10).join(loads)}
.tran 1e-13 {stop:.6e} 0 {step:.3e} uic
{chr(10).join(meas)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt {save}
.endc
.end
"""
    return text, reads


@dataclass
class Run:
    count: int
    ovf: int
    state: int
    count_a: int
    offset_ps: float
    delay_ps: float
    swap: bool
    windows: int


def read_run(log, vdd, swap, windows, reads=None):
    """Decoded count, flags and measured pin offset at each read."""
    reads = sorted(set(reads or [windows]))
    names = [f"{name}_{count}" for count in reads for name in OUTPUTS + INNER]
    found = spice.measures(log, names + ["tref", "tfb", "tdelay"])
    offset_ps = (found["tfb"] - found["tref"]) * 1e12
    delay_ps = found["tdelay"] * 1e12
    runs = {}
    for count in reads:
        def bits(prefix, size):
            return levels([found[f"{prefix}{k}_{count}"] for k in range(size)], vdd)

        cnt = bits("cnt", BITS)
        phases = bits("ph", PHASES)
        (ovf,) = levels([found[f"ovf_{count}"]], vdd)
        inner_a = [1 - b for b in bits("na", BITS)]
        inner_b = [1 - b for b in bits("nb", BITS)]
        total = decode(cnt, phases)
        state = ring_state(phases)
        if not ovf and decode(inner_a, phases, inner_b) != total:
            raise TdcError(f"after {count} windows the cnt pins {cnt} disagree with "
                           f"the inner counts {inner_a} {inner_b}")
        runs[count] = Run(total, ovf, state, 8 * value(inner_a) + state, offset_ps, delay_ps,
                          swap, count)
    return runs


def run_windows(header_path, netlist_path, folder, name, offset_ps, swap, windows,
                period=PERIOD, seed=None, step=STEP, reads=None):
    """Simulate one armed run and decode it at each read; returns {windows: Run}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, reads = deck(header_path, netlist_path, folder, offset_ps, swap, windows,
                       period=period, seed=seed, step=step, reads=reads)
    log = spice.run(text, folder, name)
    return read_run(log, _params(header_path)["vdd"], swap, windows, reads)


def stage_delay(header_path, netlist_path, folder, name, seed=None, step=STEP):
    """Free-running stage delay in ps: one window held open for about 0.9 ns, period over eight."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = deck(header_path, netlist_path, folder, 800.0, False, 1, period=2e-9,
                   seed=seed, step=step, probe_ring=True)
    spice.run(text, folder, name)
    data = spice.read_wrdata(folder / "ring.txt")
    vdd = _params(header_path)["vdd"]
    edges = wave.crossings(data["time"], data["v(xtdc.n0)"], vdd / 2, +1)

    # skip the start of the window, keep its middle
    edges = edges[(edges > 1.3e-9) & (edges < 1.8e-9)]
    if edges.size < 3:
        raise TdcError(f"{name}: only {edges.size} ring edges in the open window")
    return float(np.mean(wave.periods(edges))) / 8 * 1e12


def characterise(header_path, netlist_path, folder, offsets_ps, seed=None, windows=16,
                 period=FAST_PERIOD, step=STEP, report=print):
    """Stage delay and windows in each order at the given offsets, and their fit."""
    folder = Path(folder)
    stage = stage_delay(header_path, netlist_path, folder / "free", "free", seed=seed, step=step)
    report(f"characterise: seed {seed} free-running stage {stage:.3f} ps")
    samples = []
    for index, offset in enumerate(offsets_ps):
        for swap in (False, True):
            result = run_windows(header_path, netlist_path, folder / f"fit{index}{int(swap)}",
                                 "fit", offset, swap, windows, period=period, seed=seed,
                                 step=step)[windows]
            if result.ovf:
                raise TdcError(f"overflow in a {windows}-window fit run")
            # the source offset is exact, the crossing at the pins is read to 0.2 ps
            samples.append((offset, swap, windows, result.count))
            report(f"characterise: seed {seed} offset {offset:+.2f} ps swap {int(swap)} "
                   f"count {result.count}")
    return fit(stage, samples), samples
