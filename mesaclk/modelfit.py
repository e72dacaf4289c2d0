"""Model parameters fitted at one corner"""

import re
import resource
import shutil
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from mesaclk import divider, model, pump, ring, spice, tdc
from mesaclk.cal import CODE0_SIGN

ROOT = Path(__file__).resolve().parent.parent
STEPPED_DECK = ROOT / "bench" / "range.sp"
BIAS_DECK = ROOT / "bench" / "model_bias.sp"

BANDS = ring.BANDS
FIT_POINTS = 4
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
SUPPLIES = {"vlow": 0.665, "vhigh": 0.735}
SUPPLY_TEMPERATURE = 25.0

# First guesses of the stepped runs: band 0 near 4.5 GHz at mid range, each code 4% slower,
# and a tuning law f ~ (vctrl + 0.45 V). A level that runs slower than its window is run
# again with the guess it showed.
FIRST_GUESS = 4.5e9
BAND_RATIO = 0.96
LAW_OFFSET = 0.45
MARGIN = 0.12
ATTEMPTS = 5
RETRY = 0.8
SAFETY = 0.97

PROBE = 20e-6
HOLD_PROBE = 1e-6

# Parameter names of the model deck, in the order they are printed
BAND_NAMES = tuple(f"{kind}_{band}" for band in range(BANDS) for kind in ("f0", "kv", "k2"))
DRIFT_NAMES = tuple(f"{kind}_{case}" for case in (*TEMPERATURES, *SUPPLIES) for kind in ("f0", "kv", "k2"))
NAMES = BAND_NAMES + ("v0", "i_up", "i_down", "i_unit_up", "i_unit_down", "q_offset", "reset_pulse",
                      "divider_delay", "r", "c1", "c2", "rspread", "cspread", "vpre", "r_preset", "r_hold",
                      "i_leak", "stage", "insertion", "td") + DRIFT_NAMES


class FitError(ValueError):
    pass


def say(text):
    print(f"modelfit: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Tuning fits

def fit_points(vdd, count=FIT_POINTS, margin=ring.MARGIN):
    """Evenly spaced vctrl over the matching range, both ends included."""
    if count < 3:
        raise FitError("a band's fit needs three or more points")
    low, high = margin, vdd - margin
    if not high > low:
        raise FitError(f"vdd {vdd} V leaves no matching range")
    return [float(value) for value in np.linspace(low, high, count)]


def held_out_point(points):
    """A vctrl halfway between the two lowest fit points, which no fit uses."""
    return float((points[0] + points[1]) / 2)


def band_fit(vctrl, frequency, v0):
    """(f0, kv, k2, residual) of one band about v0, refused unless it rises over its points."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    try:
        f0, kv, k2, _, residual = model.fit_tuning(vctrl, frequency, v0=v0)
    except model.ModelError as error:
        raise FitError(str(error)) from None
    order = np.argsort(vctrl)
    if np.any(np.diff(frequency[order]) <= 0):
        raise FitError("the tuning curve does not rise with vctrl")
    ends = (vctrl.min(), vctrl.max())
    if min(kv + 2 * k2 * (v - v0) for v in ends) <= 0:
        raise FitError("the fitted tuning curve does not rise over its points")
    return f0, kv, k2, residual


def table_fits(table, v0, bands=range(BANDS)):
    """{band: (f0, kv, k2, residual)} from {band: (vctrl list, frequency list)}; every band must be there."""
    fits = {}
    for band in bands:
        if band not in table:
            raise FitError(f"band {band} is missing from the tuning runs")
        vctrl, frequency = table[band]
        try:
            fits[band] = band_fit(vctrl, frequency, v0)
        except FitError as error:
            raise FitError(f"band {band}: {error}") from None
    return fits


def curve(fit, vctrl, v0):
    f0, kv, k2 = fit[:3]
    x = np.asarray(vctrl, dtype=float) - v0
    return f0 + kv * x + k2 * x * x


def nearest_band(fits, target, vctrl, v0):
    """Band whose fitted frequency at vctrl lies nearest the target, as band search picks it at vpre."""
    if not fits:
        raise FitError("no band to choose from")
    return min(fits, key=lambda band: abs(float(curve(fits[band], vctrl, v0)) - target))


def tuning_params(fits):
    values = {}
    for band in range(BANDS):
        if band not in fits:
            raise FitError(f"band {band} has no fit")
        values[f"f0_{band}"], values[f"kv_{band}"], values[f"k2_{band}"] = fits[band][:3]
    return values


# Stepped ring runs

def place(folder, header_text, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    shutil.copyfile(netlist, folder / "cells.spice")


def header_with(text, temperature=None, vdd=None):
    """Corner header with its temperature or supply replaced."""
    if temperature is not None:
        text = ring.header_at(text, temperature)
    if vdd is not None:
        pattern = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise FitError("the header does not set .param vdd exactly once")
        text = pattern.sub(f".param vdd={vdd:g}", text)
    return text


def guess(band, vctrl, vdd):
    return FIRST_GUESS * BAND_RATIO ** band * (vctrl + LAW_OFFSET) / (vdd / 2 + LAW_OFFSET)


def stepped(folder, levels, guesses, vdd, cap=None):
    """Frequency of each (band, vctrl) level of the loaded ring, from one or more stepped runs.

    A run that ends early on its time step, or a level that runs slower than its window,
    keeps the levels measured before it, and the rest run again at a cut step or lower guesses.
    """
    folder = Path(folder)
    cap = [ring.STEP_CAP] if cap is None else cap
    levels, guesses = list(levels), list(guesses)
    found = []
    for attempt in range(1, ATTEMPTS + 1):
        spans = ring.windows(guesses, MARGIN, ring.settling(levels))
        step = ring.time_step(guesses, MARGIN, cap=cap[0])
        (folder / "range_steps.txt").write_text(ring.steps_text(ring.step_rows(levels, spans, vdd)))
        text = ring.with_params(STEPPED_DECK.read_text(), {"tstop": f"{spans[-1][2]:.6e}", "tmax": f"{step:.4e}"})
        name = f"steps_{attempt}"
        gave_up = False
        try:
            spice.run(text, folder, name)
        except spice.SimError:
            gave_up = spice.stopped_on_step(folder / f"{name}.log")
            if not gave_up:
                raise
        data = spice.read_wrdata(folder / "range.txt")
        done, reason = ring.measure_levels(data, spans, partial=True)
        found += [frequency for frequency, _ in done]
        if reason is None:
            return found
        if gave_up:
            cap[0] = step * ring.STEP_CUT
            say(f"{folder.name}: the run gave up on its step after {len(found)} levels, "
                f"the rest run again at {cap[0] * 1e12:.2f} ps")
        else:
            seen = ring.observed(data, spans[len(done)])
            scale = RETRY if seen is None else min(1.0, seen / guesses[len(done)]) * SAFETY
            guesses = guesses[:len(done)] + [value * scale for value in guesses[len(done):]]
            say(f"{folder.name}: {reason}, the rest run again with guesses {scale:.2f} times as high")
        levels, guesses = levels[len(done):], guesses[len(done):]
    raise FitError(f"{folder.name}: levels still missing after {ATTEMPTS} runs")


def tuning_table(folder, header_text, netlist, points, vdd, bands=range(BANDS), cap=None):
    """{band: (points, frequencies)} of every band, all from one stepped run.

    Bands alternate the direction of their vctrl walk, so that only band changes and small
    steps come between levels.
    """
    place(folder, header_text, netlist)
    levels = []
    for band in bands:
        levels += [(band, vctrl) for vctrl in (points if band % 2 == 0 else points[::-1])]
    frequencies = stepped(folder, levels, [guess(band, vctrl, vdd) for band, vctrl in levels], vdd, cap)
    measured = {}
    for (band, vctrl), frequency in zip(levels, frequencies):
        measured.setdefault(band, {})[vctrl] = frequency
    return {band: (list(points), [row[vctrl] for vctrl in points]) for band, row in measured.items()}


def band_runs(folder, header_text, netlist, band, points, vdd, first, cap=None):
    """One band at each point, in one stepped run, guessed from a frequency seen at the first point."""
    place(folder, header_text, netlist)
    levels = [(band, vctrl) for vctrl in points]
    guesses = [first * (vctrl + LAW_OFFSET) / (points[0] + LAW_OFFSET) for vctrl in points]
    return stepped(folder, levels, guesses, vdd, cap)


def write_values(values, path):
    """The fitted figures as one 'name value' line each, in SI units, in NAMES order."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    path = Path(path)
    path.write_text("".join(f"{name} {float(values[name]):.9g}\n" for name in NAMES))
    return path


# Block runs

def preset_and_hold(header, netlist, folder):
    """vpre, preset resistance, hold resistance and free hold level of the bias (op runs)."""
    folder = Path(folder)
    place(folder, Path(header).read_text(), netlist)
    text = ring.with_params(BIAS_DECK.read_text(), {"probe": f"{PROBE:.4g}", "hold_probe": f"{HOLD_PROBE:.4g}"})
    log = spice.run(text, folder, "model_bias")
    names = [f"{state}_{plate}_{push}" for state in ("pre", "hold") for plate in ("vctrl", "vc1")
             for push in ("0", "plus", "minus")]
    return bias_figures(spice.measures(log, names))


def bias_figures(values):
    """Preset and hold figures from the probe runs' plate voltages."""
    result = {}
    for state, probe in (("pre", PROBE), ("hold", HOLD_PROBE)):
        for plate in ("vctrl", "vc1"):
            rise = values[f"{state}_{plate}_plus"] - values[f"{state}_{plate}_minus"]
            if not rise > 0:
                raise FitError(f"{plate} falls as current is pushed into it ({state})")
            result[f"r_{state}_{plate}"] = rise / (2 * probe)
            result[f"v_{state}_{plate}"] = values[f"{state}_{plate}_0"]
    return result


def offset_charge(offset, icp):
    """Charge a cycle (C) that stands for the pump's static offset: q = offset Icp.

    offset is fb - ref (s) at which the pump balances at code 0. The model's pump removes
    q from vctrl in each reset overlap, a down charge where q is positive, so that the
    model balances with fb lagging ref by offset as the part does.
    """
    if not (np.isfinite(offset) and np.isfinite(icp) and icp > 0):
        raise FitError(f"offset {offset!r} s and Icp {icp!r} A do not give a charge")
    return float(offset * icp)


def hold_leak(v_hold, r_hold, vdd, pump_current):
    """Current (A) into the held plate beside a divider to vdd/2 through r_hold.

    The divider's own level off vdd/2 is carried as a current through r_hold, and the idle
    pump adds its leakage into vctrl.
    """
    if not r_hold > 0:
        raise FitError(f"hold resistance {r_hold!r} is not positive")
    return float((v_hold - vdd / 2) / r_hold + pump_current)


def tdc_figures(run, settle=100e-12):
    """Stage delay, insertion and Td (s) of the TDC from a characterisation run."""
    try:
        seed = tdc.fit_seed(0, run, tdc.SAMPLE_PS, settle)
    except tdc.TdcError as error:
        raise FitError(f"TDC characterisation: {error}") from None
    line = tdc.straight_line(seed)

    # the two normal-order windows after the long first one give the delay from ref to the open window
    normal = slice(1, 3)
    insertion = float(np.mean(run.windows[normal, 0] - run.starts[normal]))
    if not insertion > 0:
        raise FitError(f"the TDC window opens {insertion * 1e12:.1f} ps after ref, not later")
    td = (line.intercept_normal + line.intercept_swapped) / 2
    return {"stage": seed.stage_ps * 1e-12, "insertion": insertion, "td": td * 1e-12,
            "window_skew": (seed.window_normal_ps - seed.window_swapped_ps) / 2 * 1e-12,
            "loss": seed.loss_ps * 1e-12}


# The whole fit

class Ledger:
    """Core-seconds of each part of the fit, from the finished ngspice runs."""

    def __init__(self):
        self.parts = {}

    @contextmanager
    def part(self, name):
        started = cpu_seconds()
        yield
        used = cpu_seconds() - started
        self.parts[name] = self.parts.get(name, 0.0) + used
        say(f"{name} took {used:.1f} core-seconds")

    def total(self):
        return sum(self.parts.values())


def fit_corner(header, netlist, folder, ratio=16, rspread=1.0, cspread=1.0, on_loop=None):
    """Every figure of the model deck at the corner, keyed by its parameter name.

    Returns (values, extra): values holds NAMES, and extra the band, lock point, held-out
    error, static offset, the loop's ModelParams and the ledger of core-seconds. on_loop, if
    given, is called with the loop's ModelParams as soon as the pump, reset pulse and divider
    are known, ahead of the longer runs.
    """
    folder = Path(folder)
    header_text = Path(header).read_text()
    vdd = pump.header_params(header)["vdd"]
    target = ratio * model.FREF
    points = fit_points(vdd)
    v0 = vdd / 2
    values = {"v0": v0, "rspread": rspread, "cspread": cspread}
    ledger = Ledger()
    extra = {"ledger": ledger}

    # A step cut where a ring run gave up holds for every later ring run of the fit, because
    # the same ring at the same corner gives up again at the same step.
    cap = [ring.STEP_CAP]

    # bias preset and hold
    with ledger.part("bias"):
        bias = preset_and_hold(header, netlist, folder / "bias")
        values.update(vpre=bias["v_pre_vctrl"], r_preset=bias["r_pre_vctrl"], r_hold=bias["r_hold_vctrl"])
        say(f"vpre {values['vpre']:.4f} V, preset {bias['r_pre_vctrl']:.0f} and {bias['r_pre_vc1']:.0f} Ohm, "
            f"hold {bias['r_hold_vctrl'] / 1e3:.1f} and {bias['r_hold_vc1'] / 1e3:.1f} kOhm to "
            f"{bias['v_hold_vctrl']:.4f} V")

    # every band over the matching range
    with ledger.part("tuning"):
        table = tuning_table(folder / "bands", header_text, netlist, points, vdd, cap=cap)
        fits = table_fits(table, v0)
        values.update(tuning_params(fits))
        for band in range(BANDS):
            low, high = table[band][1][0], table[band][1][-1]
            say(f"band {band:2d} runs {low / 1e9:.3f} to {high / 1e9:.3f} GHz, fit residual "
                f"{fits[band][3] / 1e6:.2f} MHz")
    band = nearest_band(fits, target, values["vpre"], v0)
    extra["band"] = band

    # one point of the chosen band that no fit holds
    with ledger.part("held_out"):
        spare = held_out_point(points)
        predicted = float(curve(fits[band], spare, v0))
        seen = band_runs(folder / "held_out", header_text, netlist, band, [spare], vdd, predicted, cap)[0]
        extra["held_out_pct"] = (predicted / seen - 1) * 100
        say(f"held-out point: band {band} at {spare:.4f} V runs {seen / 1e9:.4f} GHz, the fit gives "
            f"{predicted / 1e9:.4f} GHz, {extra['held_out_pct']:+.3f}%")

    # lock point of the chosen band
    loop = model.ModelParams(vdd=vdd, band=band, n=ratio, f0=fits[band][0], kv=fits[band][1],
                             k2=fits[band][2], v0=v0)
    vlock = extra["vlock"] = model.lock_vctrl(loop)
    say(f"band {band} for N = {ratio} at {values['vpre']:.4f} V, lock at {vlock:.4f} V, "
        f"Kvco {loop.kvco(vlock) / 1e9:.3f} GHz/V")

    # pump currents and trim units of each branch
    with ledger.part("pump"):
        currents = pump.currents(header, netlist, folder / "pump", vlock)
        values.update(i_up=currents["up"], i_down=currents["down"], i_unit_up=currents["unit_up"],
                      i_unit_down=currents["unit_down"])
        icp = (currents["up"] + currents["down"]) / 2
        say(f"pump at {vlock:.4f} V: up {currents['up'] * 1e6:.2f} uA, down {currents['down'] * 1e6:.2f} uA, "
            f"units {currents['unit_up'] * 1e9:.0f} nA up and {currents['unit_down'] * 1e9:.0f} nA down")

    # reset pulse and divider delay
    with ledger.part("reset_divider"):
        values["reset_pulse"] = pump.reset_pulse(header, netlist, folder / "reset", vlock)
        values["divider_delay"] = divider.delay(header, netlist, folder / "divider", ratio, target)
        say(f"reset pulse {values['reset_pulse'] * 1e12:.1f} ps, "
            f"divider delay {values['divider_delay'] * 1e12:.1f} ps")

    # filter as drawn, scaled in the deck
    r, c1, c2 = spice.filter_values(Path(netlist).read_text(), 1.0, 1.0)
    values.update(r=r, c1=c1, c2=c2)
    extra["params"] = model.ModelParams(
        vdd=vdd, band=band, n=ratio, f0=loop.f0, kv=loop.kv, k2=loop.k2, v0=v0,
        i_up=values["i_up"], i_down=values["i_down"], i_unit=values["i_unit_up"],
        reset_pulse=values["reset_pulse"], divider_delay=values["divider_delay"],
        r=r, c1=c1, c2=c2, rspread=rspread, cspread=cspread).check()
    if on_loop is not None:
        on_loop(extra["params"])

    # static offset at code 0, as a charge a cycle
    with ledger.part("offset"):
        with pump.BalanceSession(header, netlist, folder / "balance", vlock, slope=icp) as session:
            offset = session.offset(0, CODE0_SIGN)
        values["q_offset"] = offset_charge(offset, icp)
        extra["offset"] = offset
        say(f"static offset {offset * 1e12:+.3f} ps at code 0, q_offset {values['q_offset'] * 1e15:+.4f} fC")

    # idle pump leakage beside the hold divider
    with ledger.part("leak"):
        idle = pump.operating_point(header, netlist, folder / "leak", bias["v_hold_vctrl"], +1, code=0,
                                    enable=False)
        values["i_leak"] = hold_leak(bias["v_hold_vctrl"], bias["r_hold_vctrl"], vdd, idle["out"])
        say(f"hold leakage {values['i_leak'] * 1e9:+.2f} nA into vctrl, of which the idle pump "
            f"{idle['out'] * 1e9:+.2f} nA")

    # TDC stage delay, insertion and Td
    with ledger.part("tdc"):
        found = tdc_figures(tdc.characterisation_run(header, netlist, folder / "tdc", "characterise"))
        values.update(stage=found["stage"], insertion=found["insertion"], td=found["td"])
        say(f"TDC stage {found['stage'] * 1e12:.3f} ps, insertion {found['insertion'] * 1e12:.2f} ps, "
            f"Td {found['td'] * 1e12:.2f} ps, orders {found['window_skew'] * 1e12:+.2f} ps either side, "
            f"loss {found['loss'] * 1e12:.2f} ps a window")

    # the chosen band at both ends of temperature and supply
    with ledger.part("drift"):
        values.update(drift_fits(folder, header_text, netlist, band, fits[band], vdd, v0, cap))

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"the fit gave no {', '.join(missing)}")
    for name in NAMES:
        if not np.isfinite(values[name]):
            raise FitError(f"{name} = {values[name]!r} is not finite")
    say(f"fits took {ledger.total():.1f} core-seconds")
    return values, extra


def drift_fits(folder, header_text, netlist, band, fit, vdd, v0, cap=None):
    """f0, kv and k2 of one band at -40 and 125 C, and at both supply ends at 25 C.

    A case at the corner's own temperature and supply takes the band's fit from the table.
    """
    values = {}
    own = ring.header_temperature(header_text)
    cases = [(case, temperature, vdd) for case, temperature in TEMPERATURES.items()]
    cases += [(case, SUPPLY_TEMPERATURE, supply) for case, supply in SUPPLIES.items()]
    for case, temperature, supply in cases:
        if temperature == own and abs(supply - vdd) < 1e-6:
            values.update({f"f0_{case}": fit[0], f"kv_{case}": fit[1], f"k2_{case}": fit[2]})
            say(f"band {band} {case} ({temperature:g} C, {supply:g} V) is the corner itself, from the table")
            continue
        text = header_with(header_text, temperature=temperature, vdd=supply)
        points = fit_points(supply)
        first = float(curve(fit, points[0], v0))
        measured = band_runs(Path(folder) / f"band_{case}", text, netlist, band, points, supply, first, cap)
        try:
            f0, kv, k2, _ = band_fit(points, measured, v0)
        except FitError as error:
            raise FitError(f"band {band} {case}: {error}") from None
        values.update({f"f0_{case}": f0, f"kv_{case}": kv, f"k2_{case}": k2})
        say(f"band {band} {case} ({temperature:g} C, {supply:g} V) runs {measured[0] / 1e9:.3f} to "
            f"{measured[-1] / 1e9:.3f} GHz, f0 {f0 / 1e9:.4f} GHz ({(f0 / fit[0] - 1) * 100:+.2f}%), "
            f"Kvco {kv / 1e9:.3f} GHz/V")
    return values
