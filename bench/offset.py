"""Offset bench"""

import argparse
import cmath
import math
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mesaclk import cal, mismatch, model, pump, ring, spice, tdc, wave  # noqa: E402
from mesaclk.spice import filter_values  # noqa: E402

F_REF = 250e6
N = 16
SEEDS = 20
WORKERS = 4

# Two workers unless asked for more. In a whole signoff run the three corners' benches share
# 8 cores with up to 19 processes, and the same work took more CPU there than alone (the tdc
# bench at tt: 7.8 core-minutes alone at c8ff482, 10.2 and 11.6 in the whole runs of 61bffb4
# and 6b73e25), so the bench keeps its own share of the processes small.
DEFAULT_WORKERS = 2
MATCHING_EDGE = 0.20

# Kvco points about vdd/2, where the band nearest the target runs; the band step is
# about 40 mV of vctrl, so the lock point lies well inside them.
KVCO_SPAN = (-0.06, -0.02, 0.02, 0.06)

# Frequency of one band over the next slower one at vdd/2, about 1.04 at tt, for the band
# search's second run.
BAND_STEP = 1.04

# ngspice can stop at the first time point of the loaded ring at some band and vctrl (band 7
# at vdd/2 at ss), and runs 10 mV away, so such a run is repeated once there.
NUDGE = 0.01

PARTS = "detector and pump balances on transistors, TDC counts from each seed's transistor characterisation, logic in Icarus"

# The fixed part runs at the slow corner only, at the top of the matching range, where the
# servo's offset moves the up source furthest.
SERVO_PART = Path(__file__).resolve().parent / "servo_part.toml"
SERVO_CELL = Path(__file__).resolve().parents[1] / "cells" / "cp.sp"
SERVO_PART_CORNERS = ("ss",)
SERVO_PART_PARTS = ("detector and pump balances on transistors with the up/down servo's offsets of the fixed "
                    "part and every other device nominal, TDC counts from the nominal TDC's transistor "
                    "characterisation, logic in Icarus")


def spur_dbc(offset_s, icp, kvco, r, c1, c2, reset_s, f_ref=F_REF):
    """Reference spur (dBc) from a residual static phase offset, narrowband FM.

    In lock the pump sources Icp alone for the offset t and takes the same charge
    Q = Icp t back as a mismatch current spread over the reset pulse tr. The fundamental
    of that doublet is I1 = 2 f_ref Q |exp(-jwt/2) - exp(-jw(t + tr/2)) sinc(w tr/2)|,
    which the filter impedance Z = (R + 1/jwC1) || 1/jwC2 turns into a ripple
    V1 = I1 |Z(jw)| at w = 2 pi f_ref. The ripple frequency-modulates the ring with
    index beta = Kvco V1 / f_ref, and for beta << 1 each sideband is beta/2 of the
    carrier, so the spur is 20 log10(beta / 2).
    """
    values = (icp, reset_s, kvco, f_ref, r, c1, c2)
    if not all(math.isfinite(v) and v > 0 for v in values) or not math.isfinite(offset_s):
        raise ValueError(f"spur inputs must be finite and positive: {offset_s}, {values}")
    if offset_s == 0:
        return -math.inf
    w = 2 * math.pi * f_ref
    t = abs(offset_s)
    x = w * reset_s / 2
    doublet = cmath.exp(-1j * w * t / 2) - cmath.exp(-1j * w * (t + reset_s / 2)) * math.sin(x) / x
    current = 2 * f_ref * icp * t * abs(doublet)
    z1 = r + 1 / (1j * w * c1)
    z2 = 1 / (1j * w * c2)
    ripple = current * abs(z1 * z2 / (z1 + z2))
    beta = kvco * ripple / f_ref
    return 20 * math.log10(beta / 2)


def ripple_amplitude(cos_sum, sin_sum, first, last, start, end, period=1 / F_REF):
    """Amplitude (V) of vctrl's fundamental over one reference period from a one-cycle run.

    cos_sum and sin_sum are the integrals of vctrl - vset times cos and sin of w (t - start)
    from start to end, and first and last are vctrl - vset at those two quiet instants. Any net
    charge that is left, and the plates' drift, leave last off first; that is taken as a linear
    ramp through both instants and removed. The pump is idle from end to the period's end,
    where the ramp-free vctrl stays at its start level.
    """
    values = (cos_sum, sin_sum, first, last, start, end, period)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"ripple sums and levels must be finite numbers: {values}")
    span = end - start
    if not (period > 0 and 0 < span <= period * (1 + 1e-9)):
        raise ValueError(f"a run of {span:.3g} s does not fit one period of {period:.3g} s")
    w = 2 * math.pi / period
    k = -1j * w
    level = (1 - cmath.exp(k * span)) / -k
    ramp = cmath.exp(k * span) * (span / k - 1 / k**2) + 1 / k**2
    total = complex(cos_sum, -sin_sum) - first * level - (last - first) / span * ramp
    return 2 / period * abs(total)


def ripple_spur_dbc(amplitude, kvco, f_ref=F_REF):
    """Reference spur (dBc) of a vctrl ripple amplitude (V) at f_ref through the ring's Kvco (Hz/V).

    The ripple frequency-modulates the ring with index Kvco V1 / f_ref, and for a small index
    each sideband is half of it.
    """
    if not all(math.isfinite(v) and v > 0 for v in (amplitude, kvco, f_ref)):
        raise ValueError(f"ripple {amplitude} V, Kvco {kvco} Hz/V and f_ref {f_ref} Hz must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def record_runs(session):
    """List that collects (code, sign, offset, charge, measures) for each one-cycle run of a session."""
    runs = []
    charges = session.charges

    def recorded(code, sign, early, late=None):
        found = charges(code, sign, early, late)
        if late is None:
            runs.append((code, sign, early, float(found[0]), dict(session.measures)))
        return found

    session.charges = recorded
    return runs


def ripple_from_runs(runs, setting, zero, trust=pump.RIPPLE_TRUST):
    """Fourier sums and levels of vctrl at a setting's zero from one-cycle runs already made, or None.

    runs lists (code, sign, offset, charge, measures) as record_runs gives them. The setting's
    last run is taken as it is within trust of its zero. Otherwise its residual charge is taken
    out of each measure at the measure's change per coulomb between the last two runs of one
    setting: the setting's own if it has two, else code 0's on the logic's sign. The residual
    lands on the filter the same way at every code, so code 0's pair serves for the others.
    Without two such runs of different charge the result is None, and a run at the zero is needed.
    """
    own = [run for run in runs if run[:2] == tuple(setting)]
    if not own:
        raise ValueError(f"no one-cycle run of code {setting[0]} sign {setting[1]:+d}")
    for run in runs:
        values = [run[2], run[3]] + [run[4][name] for name in pump.RIPPLE_MEASURES]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a run of code {run[0]} sign {run[1]:+d} has a value that is not finite")
    _, _, at, charge, measures = own[-1]
    if abs(at - zero) <= trust:
        return dict(measures, at=at, zero=zero, runs=1, slope_from=None)
    code0 = [run for run in runs if run[:2] == (0, pump.CODE0_SIGN)]
    for pair in (own, code0):
        if len(pair) < 2 or pair[-1][3] == pair[-2][3]:
            continue
        (_, _, _, first, earlier), (_, _, _, second, later) = pair[-2:]
        found = {name: measures[name] - charge * (later[name] - earlier[name]) / (second - first)
                 for name in pump.RIPPLE_MEASURES}
        return dict(measures, **found, at=zero, zero=zero, runs=1, slope_from=pair[-1][:2])
    return None


def tdc_zero_ps(part, windows=cal.WINDOWS):
    """Reading (ps) of a characterised TDC at zero offset, as the logic reads it.

    The counts of both orders over windows windows are what the logic subtracts, so the
    reading takes their quantisation and per-window loss along with the crossbar's windows.
    """
    return part.zero_ps(windows)


def seed_unit(before, after, code, reset_s):
    """Trim unit (s) that a seed's result is judged by.

    With a code above 0 it is the seed's own, the offset moved over the code; at code 0 the
    specification's t_unit, 1% of the reset pulse.
    """
    if not all(math.isfinite(v) for v in (before, after, reset_s)) or not reset_s > 0:
        raise ValueError(f"offsets {before}, {after} and reset pulse {reset_s} must be finite")
    if not (isinstance(code, int) and 0 <= code <= pump.TRIMS):
        raise ValueError(f"code {code!r} is not a trim code")
    return abs(after - before) / code if code else 0.01 * reset_s


def calibration_miss(result, reset_s):
    """Why a seed's calibration failed, or an empty string; such a seed counts as 3 steps."""
    reasons = []
    if result["fail"]:
        reasons.append("cal_fail")
    if result["out_of_range"]:
        reasons.append("cal_range")
    unit = seed_unit(result["before"], result["after"], result["code"], reset_s)
    if abs(result["after"]) > unit / 2:
        reasons.append(f"{result['after'] * 1e12:+.2f} ps is more than half of its unit "
                       f"{unit * 1e12:.2f} ps from zero")
    return ", ".join(reasons)


def spread_pct(values):
    """Sample standard deviation over the mean, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"a spread needs two or more finite positive values, got {values}")
    return float(np.std(values, ddof=1) / np.mean(values) * 100)


def lock_gain(vctrl_list, frequencies, target):
    """vctrl at which a band runs at target, and its gain (Hz/V) there, from a quadratic fit."""
    try:
        f0, kv, k2, v0, residual = model.fit_tuning(vctrl_list, frequencies)
    except model.ModelError as error:
        raise ValueError(str(error)) from None
    if residual > 0.01 * f0:
        raise ValueError(f"the tuning points do not lie on a parabola (residual {residual / 1e6:.0f} MHz)")
    roots = np.roots([k2, kv, f0 - target]) if k2 else np.array([(target - f0) / kv])
    lows, highs = min(vctrl_list), max(vctrl_list)
    span = highs - lows
    found = [float(x.real) + v0 for x in np.atleast_1d(roots) if abs(x.imag) < 1e-12
             and lows - span <= float(x.real) + v0 <= highs + span and kv + 2 * k2 * float(x.real) > 0]
    if len(found) != 1:
        raise ValueError(f"the band reaches {target / 1e9:.3f} GHz at {len(found)} points near its samples")
    vlock = found[0]
    return vlock, kv + 2 * k2 * (vlock - v0)


def tuning(header, netlist, folder, band, points, report):
    """vctrl points and a band's frequencies there, the points moved up by NUDGE if the run stops at its start."""
    try:
        return list(points), ring.tuning(header, netlist, folder, band, points)
    except spice.SimError:
        log = Path(folder) / f"band{band:02d}" / f"band{band:02d}.log"
        if not spice.stopped_on_step(log):
            raise
    moved = [vctrl + NUDGE for vctrl in points]
    report(f"band {band} stopped on its time step, run again {NUDGE * 1e3:.0f} mV higher")
    return moved, ring.tuning(header, netlist, Path(folder) / "moved", band, moved)


def nearest_band(frequency_of, target, bands=ring.BANDS, step=BAND_STEP):
    """Band whose frequency lies nearest the target, band 0 the fastest.

    Each run goes to the band where the frequencies seen so far put the target, with the
    logarithm of frequency taken as straight in the band and one band step times slower than
    the next faster one, until two neighbouring bands bracket the target. It finds the band of
    a binary search, in three runs where that takes four at tt.
    """
    seen = {}
    band = (bands - 1) // 2
    while True:
        frequency = frequency_of(band)
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band} gave a frequency of {frequency!r} Hz")
        seen[band] = frequency
        low = max((b for b, f in seen.items() if f >= target), default=-1)
        high = min((b for b, f in seen.items() if f < target), default=bands)
        if high == low + 1 or low == bands - 1 or high == 0:
            return min((b for b in (low, high) if b in seen), key=lambda b: abs(seen[b] - target))

        # the target's place between the nearest bands seen, or one band's step from the only one
        if low in seen and high in seen:
            share = math.log(seen[low] / target) / math.log(seen[low] / seen[high])
            guess = low + share * (high - low)
        else:
            known = low if low in seen else high
            guess = known + math.log(seen[known] / target) / math.log(step)
        band = min(max(round(guess), low + 1), high - 1)


def band_search(header, netlist, folder, target, vctrl, report):
    """Band nearest the target at one vctrl."""
    def frequency_of(band):
        (where,), (frequency,) = tuning(header, netlist, folder, band, [vctrl], report)
        report(f"band {band} runs at {frequency / 1e9:.3f} GHz at {where:.3f} V")
        return frequency

    return nearest_band(frequency_of, target)


def corner_run(header, netlist, folder, vdd):
    """Kvco at the lock point of the band nearest N fref, and the reset pulse there, no mismatch."""
    start = time.time()
    begin = cpu_seconds()
    folder = Path(folder)

    def report(line):
        print(f"corner: {line}", flush=True)

    try:
        target = N * F_REF
        band = band_search(header, netlist, folder / "search", target, vdd / 2, report)
        points, frequencies = tuning(header, netlist, folder / "tuning", band,
                                     [vdd / 2 + delta for delta in KVCO_SPAN], report)
        report(f"band {band} runs " + " ".join(f"{f / 1e9:.3f}" for f in frequencies) + " GHz at "
               + " ".join(f"{v:.3f}" for v in points) + " V")
        vlock, kvco = lock_gain(points, frequencies, target)
        reset = pump.reset_pulse(header, netlist, folder / "reset", vlock)
    except Exception as error:
        report(f"failed, {type(error).__name__}: {error}")
        return {"error": f"{type(error).__name__}: {error}", "trace": traceback.format_exc()}
    cpu = cpu_seconds() - begin
    report(f"band {band}, lock at {vlock:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V, reset pulse "
           f"{reset * 1e12:.1f} ps, {cpu:.0f} s CPU, {time.time() - start:.0f} s")
    return {"band": band, "vlock": vlock, "kvco": kvco, "reset": reset, "cpu": cpu}


def dedupe_netlist(text):
    """Netlist text with repeated, identical .subckt blocks dropped; differing repeats are refused.

    The signoff netlist carries a kit cell's extracted subcircuits once for every listed cell
    that uses it, and the mismatch copier refuses a name defined twice.
    """
    kept = []
    seen = {}
    block = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if block is not None or len(words) < 2:
                raise ValueError(f"unexpected .subckt line: {line!r}")
            block = (words[1].lower(), [line])
            continue
        if block is not None:
            block[1].append(line)
            if head == ".ends":
                name, lines = block
                body = "\n".join(lines)
                if name not in seen:
                    seen[name] = body
                    kept.extend(lines)
                elif seen[name] != body:
                    raise ValueError(f"subcircuit {name} is defined twice, differently")
                block = None
            continue
        kept.append(line)
    if block is not None:
        raise ValueError(f"subcircuit {block[0]} is not closed")
    return "\n".join(kept) + "\n"


def vctrl_points(vdd):
    return (MATCHING_EDGE, vdd / 2, vdd - MATCHING_EDGE)


def plan(seeds, vdd, first=1):
    """Seed numbers with their vctrl, cycling over both ends and the middle of the matching range."""
    points = vctrl_points(vdd)
    return [(seed, points[(seed - 1) % len(points)]) for seed in range(first, first + seeds)]


def nodeset_text(voltages):
    """.nodeset lines for node voltages by name."""
    return "".join(f".nodeset v({name})={value:.6e}\n" for name, value in voltages.items())


def nodeset_lines(log):
    """.nodeset lines for every node voltage that an operating point's print all gave."""
    return nodeset_text(pump.node_voltages(log))


def operating_point(header, netlist, folder, vctrl, sign, seed=None, nodesets=None, code=pump.TRIMS):
    """Idle pump at a held vctrl with the code on the units of one sign, and its log."""
    params = {"vset": vctrl, "code": code, "enable": 1, "sign": int(sign > 0)}
    text = pump.stage("offset_dc.sp", folder, header, netlist, params, seed)
    (Path(folder) / "nodeset.sp").write_text(nodesets or "* no nodesets\n")
    log = spice.run(text, folder, f"offset_dc_{'up' if sign > 0 else 'down'}")
    return pump.read_operating_point(log), log


def nominal_point(header, netlist, folder, vctrl, code, sign, nodesets=None):
    """Log of the idle operating point of the part without mismatch at one vctrl, code and sign.

    At code 31 its nodesets let a seeded part's operating point solve directly in a fraction
    of a second, where from no nodeset ngspice needs gmin or source stepping for 5 to 20 s; the
    four of START_REFERENCES give each seed's balance runs their starts.
    """
    folder = Path(folder) / f"nodeset_{vctrl:.3f}_{code}_{sign:+d}"
    return (vctrl, code, sign), operating_point(header, netlist, folder, vctrl, sign, nodesets=nodesets,
                                                code=code)[1]


def nominal_points(pool, header, netlist, folder, vctrls):
    """Logs of the nominal part's idle operating points at every vctrl and START_REFERENCES setting.

    The middle vctrl's four start from nothing. Every other vctrl starts each setting from the
    middle one's nodesets, which solves in a fraction of a second, where a start from another
    code or sign falls back to gmin stepping as a start from nothing does.
    """
    vctrls = sorted(vctrls)
    middle = vctrls[len(vctrls) // 2]
    first = [pool.submit(nominal_point, header, netlist, folder, middle, code, sign)
             for code, sign in pump.START_REFERENCES]
    logs = dict(future.result() for future in first)
    rest = [pool.submit(nominal_point, header, netlist, folder, vctrl, code, sign,
                        nodeset_lines(logs[(middle, code, sign)]))
            for vctrl in vctrls if vctrl != middle for code, sign in pump.START_REFERENCES]
    logs.update(future.result() for future in rest)
    return logs


def starting_points(logs):
    """Nodesets for the pump operating points by (vctrl, sign), and balance starts by vctrl."""
    voltages = {key: pump.node_voltages(log) for key, log in logs.items()}
    nodesets = {(vctrl, sign): nodeset_text(found)
                for (vctrl, code, sign), found in voltages.items() if code == pump.TRIMS}
    starts = {}
    for vctrl in sorted({key[0] for key in voltages}):
        references = {(code, sign): voltages[(vctrl, code, sign)] for code, sign in pump.START_REFERENCES}
        starts[vctrl] = pump.balance_starts(references)
    return nodesets, starts


def nominal_slopes(logs):
    """Charge per second of offset (C/s) by vctrl: the mean of the nominal part's main currents at code 0.

    A lagging fb adds up-only time and a leading one down-only time, so near a zero the balance
    charge moves at the main currents' mean.
    """
    slopes = {}
    for (vctrl, code, sign), log in logs.items():
        if (code, sign) == (0, pump.CODE0_SIGN):
            point = pump.read_operating_point(log)
            slopes[vctrl] = 0.5 * (point["up"] + point["down"])
    if set(slopes) != {key[0] for key in logs}:
        raise ValueError(f"code 0 on the down sign is missing at some vctrl: {sorted(slopes)}")
    return slopes


def pump_figures(up, down, vctrl):
    """Icp (A), worst unit step (share of a unit) and tdummy excursion at code 31 (V) of one part."""
    return {
        "icp": 0.5 * (up["up"] + up["down"]),
        "unit_step": pump.unit_step(up["up_units"], down["down_units"]),
        "tdummy": pump.excursion([up["tdummy"] + vctrl, down["tdummy"] + vctrl], vctrl),
    }


def seed_pump_figures(header, netlist, folder, vctrl, seed, nodesets):
    """The seed's pump figures, as pump.seed_figures gives them, from operating points started at nodesets."""
    points = [operating_point(header, netlist, folder, vctrl, sign, seed, nodesets[(vctrl, sign)])[0]
              for sign in (+1, -1)]
    return pump_figures(*points, vctrl)


def cpu_seconds():
    """User CPU of this process and of every child it has waited for."""
    return (resource.getrusage(resource.RUSAGE_SELF).ru_utime
            + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def run_seed(seed, vctrl, header, netlist, folder, nodesets, starts=None, slope=None, one_cycle_end=None,
             part=None):
    """Offset before trim, TDC characterisation, calibration, offset after trim and pump figures of one seed.

    With slope, the nominal part's, the seed's first balance takes one-cycle runs; without it, two cycles.
    With part, a mismatch.FixedPart, the detector and pump carry its offsets in place of the seed's
    and the TDC is nominal; seed then only names the result.
    """
    start = time.time()
    begin = cpu_seconds()
    folder = Path(folder) / (part.name if part else f"seed{seed}")
    label = part.name if part else f"seed {seed}"
    pump_part = part or seed
    tdc_seed = None if part else seed

    def report(line):
        print(f"{label}: {line}", flush=True)

    try:
        # balances at code 0 and at every code the logic asks for, one ngspice process
        with pump.BalanceSession(header, netlist, folder / "balance", vctrl, pump_part, starts, slope,
                                 one_cycle_end) as session:
            history = record_runs(session)
            before = session.offset(0, pump.CODE0_SIGN)
            report(f"balance at {vctrl:.3f} V, code 0 gives {before * 1e12:+.2f} ps in {session.runs} runs, "
                   f"{session.cpu_seconds():.1f} s CPU")

            # code 0 on the sign that the logic does not drive there
            used = session.cpu_seconds()
            runs = session.runs
            sign_step = session.sign_step()
            report(f"sign step at code 0, down less up, {sign_step * 1e12:+.2f} ps in {session.runs - runs} "
                   f"one-cycle run, {session.cpu_seconds() - used:.1f} s CPU")

            converter = tdc.characterise_seed(header, netlist, folder / "tdc", tdc_seed, report=report)
            tdc_zero = tdc_zero_ps(converter)
            report(f"TDC reads {tdc_zero:+.2f} ps at zero offset")

            def counts(offset_s):
                return converter.counts(offset_s * 1e12, cal.WINDOWS)

            result = cal.calibrate(counts, session.offset, folder / "cal", report=report)
            after = session.offset(result.code, result.sign)

            # vctrl over the final setting's one-cycle run, from the runs made if they serve
            used = session.cpu_seconds()
            runs = session.runs
            setting = cal.key(result.code, result.sign)
            measures = ripple_from_runs(history, setting, session.offset(*setting)) if history else None
            if measures is None:
                measures = session.ripple(result.code, result.sign)
            amplitude = ripple_amplitude(measures["ripple_cos"], measures["ripple_sin"],
                                         measures["va0"], measures["va2"],
                                         measures["start"], measures["end"])
            how = (f"with the residual charge taken out at code {measures['slope_from'][0]}'s slope"
                   if measures.get("slope_from") else f"from {measures['runs']} one-cycle runs")
            report(f"ripple {amplitude * 1e6:.2f} uV at {F_REF / 1e6:.0f} MHz at code {result.code}'s zero "
                   f"{measures['zero'] * 1e12:+.2f} ps {how}, {session.runs - runs} new runs, "
                   f"{session.cpu_seconds() - used:.1f} s CPU")
            balances = len(session.known)
            runs = session.runs
        figures = seed_pump_figures(header, netlist, folder / "pump", vctrl, pump_part, nodesets)
    except Exception as error:
        report(f"failed, {type(error).__name__}: {error}")
        return {"seed": seed, "vctrl": vctrl, "error": f"{type(error).__name__}: {error}",
                "trace": traceback.format_exc(), "seconds": time.time() - start}
    seconds = time.time() - start
    cpu = cpu_seconds() - begin
    report(f"vctrl {vctrl:.3f} V, before {before * 1e12:+.2f} ps, code {result.code} sign {result.sign:+d}, "
           f"after {after * 1e12:+.2f} ps, steps {result.steps}, cal_fail {int(result.fail)}, "
           f"cal_range {int(result.out_of_range)}, Icp {figures['icp'] * 1e6:.2f} uA, unit step "
           f"{figures['unit_step'] * 100:+.1f}%, tdummy {figures['tdummy'] * 1e3:+.1f} mV, "
           f"{balances} codes in {runs} balance runs, {cpu:.0f} s CPU, {seconds:.0f} s")
    return {"seed": seed, "vctrl": vctrl, "before": before, "after": after, "steps": result.steps,
            "code": result.code, "sign": result.sign, "fail": result.fail,
            "out_of_range": result.out_of_range, "icp": figures["icp"], "unit_step": figures["unit_step"],
            "tdummy": figures["tdummy"], "sign_step": sign_step, "tdc_zero": tdc_zero, "ripple": amplitude,
            "balances": balances, "runs": runs, "cpu": cpu, "seconds": seconds}


def summarise(results, reset_s):
    """Worst offsets with their sign, steps with failed seeds at 3, pump figures and the seed count.

    Refuses failed or garbled seeds.
    """
    if not results:
        raise ValueError("no seed results")
    failed = [r for r in results if "error" in r]
    if failed:
        raise ValueError(f"seeds {', '.join(str(r['seed']) for r in failed)} failed")
    names = ("before", "after", "icp", "unit_step", "tdummy", "sign_step", "tdc_zero")
    for r in results:
        for name in names:
            if name not in r or not math.isfinite(r[name]):
                raise ValueError(f"seed {r['seed']}: {name} is missing or not finite")
        # the logic writes 1 or 2, and 0 when it aborts
        if not isinstance(r.get("steps"), int) or not 0 <= r["steps"] <= 2:
            raise ValueError(f"seed {r['seed']}: steps {r.get('steps')!r} is not a step count of the logic")
    seeds = [r["seed"] for r in results]
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed appears twice")
    misses = {r["seed"]: calibration_miss(r, reset_s) for r in results}
    return {
        "before_trim_ps": wave.worst([r["before"] for r in results]) * 1e12,
        "after_trim_ps": wave.worst([r["after"] for r in results]) * 1e12,
        "cal_steps": max(3 if misses[r["seed"]] else r["steps"] for r in results),
        "failed_seeds": sum(1 for reason in misses.values() if reason),
        "misses": {seed: reason for seed, reason in misses.items() if reason},
        "sign_step_ps": wave.worst([r["sign_step"] for r in results]) * 1e12,
        "tdc_zero_ps": wave.worst([r["tdc_zero"] for r in results]),
        "icp_spread_pct": spread_pct([r["icp"] for r in results]),
        "unit_step_pct": wave.worst([r["unit_step"] for r in results]) * 100,
        "tdummy_mv": wave.worst([r["tdummy"] for r in results]) * 1e3,
        "seeds": len(results),
    }


def part_lines(result, corner):
    """Figures of the fixed part as (name, value, label), with its code and flags in the label."""
    for name in ("before", "after", "vctrl"):
        if not (isinstance(result.get(name), float) and math.isfinite(result[name])):
            raise ValueError(f"fixed part: {name} is missing or not finite")
    for name in ("code", "steps"):
        if isinstance(result.get(name), bool) or not isinstance(result.get(name), int):
            raise ValueError(f"fixed part: {name} {result.get(name)!r} is not a whole number")
    if result.get("sign") not in (-1, +1) or not all(result.get(name) in (0, 1, False, True)
                                                      for name in ("fail", "out_of_range")):
        raise ValueError("fixed part: its sign or calibration flags are garbled")
    run = (f"offset bench at {corner}, fixed part {result['seed']} at {result['vctrl']:.3f} V; "
           f"{SERVO_PART_PARTS}")
    trim = (f"code {result['code']} sign {result['sign']:+d}, {result['steps']} steps, cal_fail "
            f"{int(result['fail'])}, cal_range {int(result['out_of_range'])}")
    return [
        ("servo_part_before_ps", f"{result['before'] * 1e12:.2f}", f"{run}, balance at code 0"),
        ("servo_part_after_ps", f"{result['after'] * 1e12:.2f}", f"{run}, final balance at {trim}"),
    ]


def worst_seed(results, name):
    """Seed whose figure has the largest magnitude."""
    return max(results, key=lambda r: abs(r[name]))["seed"]


def worst_ripple_spur(results, kvco):
    """Largest spur over the seeds from each seed's vctrl ripple, with its seed."""
    return max((ripple_spur_dbc(item["ripple"], kvco), item["seed"]) for item in results)


def worst_spur(results, kvco, r, c1, c2, reset_s):
    """Largest spur over the seeds, each from its own offset after trim and Icp, with its seed."""
    spurs = [(spur_dbc(item["after"], icp=item["icp"], kvco=kvco, r=r, c1=c1, c2=c2, reset_s=reset_s),
              item["seed"]) for item in results]
    return max(spurs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="static phase offset before and after calibration")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--two-cycle-start", action="store_true",
                        help="balance each seed's first setting from two cycles, not with the nominal slope")
    parser.add_argument("--one-cycle-end", type=float, default=pump.ONE_CYCLE_END,
                        help="last quiet instant of a one-cycle balance run (s)")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= WORKERS or args.seeds < 2 or args.first_seed < 1:
        parser.error(f"seeds must be 2 or more, the first 1 or more, workers 1 to {WORKERS}")
    if not 2.0e-9 <= args.one_cycle_end <= 3.5e-9:
        parser.error("a one-cycle run ends 2.0 to 3.5 ns after its start")

    started = time.time()
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    merged = folder / "cells_merged.sp"
    merged.write_text(dedupe_netlist(netlist.read_text()))
    netlist = merged
    params = pump.header_params(header)
    vdd = params["vdd"]
    jobs = plan(args.seeds, vdd, args.first_seed)
    part = None
    if corner in SERVO_PART_CORNERS:
        try:
            part = mismatch.load_part(SERVO_PART, netlist.read_text(), SERVO_CELL.read_text())
        except mismatch.MismatchError as error:
            print(f"offset: {error}", file=sys.stderr)
            return 1
        part_vctrl = vdd - MATCHING_EDGE
        print(f"offset: fixed part {part.name} at {part_vctrl:.3f} V, delvtrand "
              + ", ".join(f"{device} {value * 1e3:+.1f}" for device, value in part.offsets.items())
              + " mV", flush=True)
    print(f"offset: corner {corner}, seeds {jobs[0][0]} to {jobs[-1][0]}, {args.workers} workers, vctrl "
          f"{' '.join(f'{v:.3f}' for v in vctrl_points(vdd))} V, first balance "
          f"{'from two cycles' if args.two_cycle_start else 'one cycle with the nominal slope'}, one-cycle "
          f"runs end at {args.one_cycle_end * 1e9:.2f} ns", flush=True)

    results = {}
    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs) + 1)) as pool:
        # idle operating points of the part without mismatch, at each vctrl, code 0 and 31 and sign
        try:
            vctrls = {vctrl for _, vctrl in jobs} | ({part_vctrl} if part else set())
            logs = nominal_points(pool, header, netlist, folder / "nominal", vctrls)
            nodesets, starts = starting_points(logs)
            slopes = nominal_slopes(logs)
        except Exception as error:
            print(f"offset: a nominal operating point failed, {type(error).__name__}: {error}", file=sys.stderr)
            return 1
        print("offset: nominal balance slope " + ", ".join(f"{slope * 1e6:.2f} uA at {vctrl:.3f} V"
                                                          for vctrl, slope in sorted(slopes.items())), flush=True)
        if args.two_cycle_start:
            slopes = {vctrl: None for vctrl in slopes}

        # corner figures first, as the longest job, then the seeds
        corner_job = pool.submit(corner_run, header, netlist, folder / "corner", vdd)
        futures = {pool.submit(run_seed, seed, vctrl, header, netlist, folder, nodesets, starts[vctrl],
                               slopes[vctrl], args.one_cycle_end): seed
                   for seed, vctrl in jobs}
        if part:
            futures[pool.submit(run_seed, part.name, part_vctrl, header, netlist, folder, nodesets,
                                starts[part_vctrl], slopes[part_vctrl], args.one_cycle_end, part)] = part.name
        for future in as_completed(futures):
            results[futures[future]] = future.result()
        corner_figures = corner_job.result()
    part_result = results.pop(part.name) if part else None
    results = [results[seed] for seed, _ in jobs]
    elapsed = time.time() - started
    cpu = cpu_seconds()

    failed = [r for r in results if "error" in r]
    for r in failed:
        print(f"offset: seed {r['seed']} failed\n{r['trace']}", file=sys.stderr)
    if "error" in corner_figures:
        print(f"offset: the corner run failed\n{corner_figures['trace']}", file=sys.stderr)
    if part_result and "error" in part_result:
        print(f"offset: the fixed part failed\n{part_result['trace']}", file=sys.stderr)
    if failed or "error" in corner_figures or (part_result and "error" in part_result):
        print(f"offset: {len(failed)} of {len(results)} seeds failed", file=sys.stderr)
        return 1

    # cost
    seed_cpu = [r["cpu"] for r in results]
    print(f"offset: {elapsed:.0f} s wall, {cpu / 60:.1f} core-minutes of user CPU, "
          f"{corner_figures['cpu'] / 60:.1f} of them in the corner run; a seed took {np.mean(seed_cpu) / 60:.2f} "
          f"core-minutes on average and {max(seed_cpu) / 60:.2f} at most (seed "
          f"{results[int(np.argmax(seed_cpu))]['seed']})", flush=True)
    kvco, reset = corner_figures["kvco"], corner_figures["reset"]
    try:
        figures = summarise(results, reset)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for seed, reason in figures["misses"].items():
        print(f"offset: seed {seed} failed its calibration ({reason}) and counts as 3 steps", flush=True)
    print(f"offset: worst before trim is seed {worst_seed(results, 'before')}, worst after trim is seed "
          f"{worst_seed(results, 'after')}, worst sign step is seed {worst_seed(results, 'sign_step')}, "
          f"worst TDC reading at zero offset is seed {worst_seed(results, 'tdc_zero')}", flush=True)

    # spur from each seed's ripple, and from its offset with this run's filter as a cross-check
    r, c1, c2 = filter_values(netlist.read_text(), params["rspread"], params["cspread"])
    try:
        spur, spur_seed = worst_ripple_spur(results, kvco)
        static, static_seed = worst_spur(results, kvco, r, c1, c2, reset)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset: spur with Kvco {kvco / 1e9:.2f} GHz/V of band {corner_figures['band']} at "
          f"{corner_figures['vlock']:.3f} V, largest for seed {spur_seed}; the static formula with filter "
          f"{r:.0f} Ohm {c1 * 1e12:.2f} pF {c2 * 1e12:.2f} pF and reset pulse {reset * 1e12:.1f} ps is "
          f"largest for seed {static_seed}", flush=True)

    run = f"offset bench at {corner}, seeds {jobs[0][0]} to {jobs[-1][0]}"
    lines = [
        ("before_trim_ps", f"{figures['before_trim_ps']:.2f}", f"{run}, worst with sign; {PARTS}"),
        ("after_trim_ps", f"{figures['after_trim_ps']:.2f}", f"{run}, worst with sign; {PARTS}"),
        ("cal_steps", f"{figures['cal_steps']}", f"{run}, most, a seed that failed its calibration "
                                                 f"counted as 3; {PARTS}"),
        ("failed_seeds", f"{figures['failed_seeds']}", f"{run}, seeds ending in cal_fail or cal_range or "
                                                       f"more than half a unit from zero; {PARTS}"),
        ("sign_step_ps", f"{figures['sign_step_ps']:.2f}", f"{run}, worst code-0 balance of the down sign "
                                                           f"less the up sign, detector and pump on transistors"),
        ("tdc_zero_ps", f"{figures['tdc_zero_ps']:.2f}", f"{run}, worst reading at zero offset, counts of "
                                                         f"{cal.WINDOWS} windows in each order from each "
                                                         f"seed's transistor characterisation"),
        ("spur_dbc", f"{spur:.1f}", f"{run}, largest over seeds from vctrl's {F_REF / 1e6:.0f} MHz "
                                    f"ripple in each seed's final one-cycle balance on transistors, "
                                    f"with Kvco from the bench's transistor tuning run"),
        ("spur_static_dbc", f"{static:.1f}", f"{run}, largest over seeds from each seed's offset after "
                                             f"trim and Icp on transistors by formula, with this run's "
                                             f"filter values, Kvco and reset pulse"),
        ("icp_spread_pct", f"{figures['icp_spread_pct']:.2f}", f"{run}, standard deviation of Icp over its "
                                                               f"mean, pump operating points on transistors"),
        ("unit_step_pct", f"{figures['unit_step_pct']:.1f}", f"{run}, worst trim unit against its branch's "
                                                             f"mean, pump operating points on transistors"),
        ("tdummy_mv", f"{figures['tdummy_mv']:.1f}", f"{run}, worst tdummy excursion at code 31, pump "
                                                     f"operating points on transistors"),
        ("kvco_ghz_per_v", f"{kvco / 1e9:.3f}", f"offset bench's tuning run at {corner}, band "
                                                f"{corner_figures['band']}, transistors"),
        ("reset_pulse_ps", f"{reset * 1e12:.1f}", f"offset bench's reset run at {corner}, transistors"),
        ("seeds", f"{figures['seeds']}", run),
        ("core_minutes", f"{cpu / 60:.1f}", f"{run}, user CPU of the bench and its simulators"),
        ("seed_core_minutes", f"{np.mean(seed_cpu) / 60:.2f}", f"{run}, mean user CPU a seed"),
    ]
    if part_result:
        try:
            lines += part_lines(part_result, corner)
        except ValueError as error:
            print(f"offset: {error}", file=sys.stderr)
            return 1
    for name, value, label in lines:
        print(f"{name} = {value} ({label})", flush=True)
    return 0


if __name__ == "__main__":
    # Yield the cores to the loop bench, a single long chain that sets the run's wall time.
    os.nice(10)
    sys.exit(main())
