"""Model deck runs"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mesaclk import cosim, model, spice, wave

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "model.sp"
BUILD = ROOT / "build" / "model"
MODELS = ("vco", "edges", "lpf")

# fitted figures, each a .param line of the deck, in the deck's own order
BANDS = tuple(f"{name}_{band}" for band in range(16) for name in ("f0", "kv", "k2"))
DRIFT = tuple(f"{name}_{end}" for end in ("cold", "hot", "vlow", "vhigh") for name in ("f0", "kv", "k2"))
ROOM = ("f0_room", "kv_room", "k2_room")
FITTED = ("v0",) + BANDS + (
    "i_up", "i_down", "i_unit_up", "i_unit_down", "q_offset", "reset_pulse",
    "r", "c1", "c2", "rspread", "cspread",
    "vpre", "r_preset", "r_hold", "i_leak",
) + DRIFT

# run settings, also .param lines
SETTINGS = ("vdd", "fref", "ratio", "first", "release", "tstop", "stop_done", "maxstep", "vstart") + ROOM + (
            "temp_start", "temp_end", "vdd_start", "vdd_end", "ramp_start", "ramp_time")

# fitted figures that go to the logic's model.txt, under its own names
MODEL_FILE = {"stage": "stage", "insertion": "insertion", "td": "td", "jitter": "jitter", "seed": "seed",
              "divider_delay": "divider"}

COLUMNS = ("time", "v(vctrl)", "v(vc1)", "v(refv)", "v(fbv)", "v(loop_env)", "v(lockedv)", "v(caldonev)")

CTRL, NSEL, BAND, TRIM, CALK, STATUS = range(6)
FIRST = cosim.FIRST_WRITE_CYCLE
ENABLE, STANDBY, CAL_EN, BAND_FORCE, TRIM_FORCE, TRACK_EN = (1 << bit for bit in range(6))
CTRL_RESET = ENABLE | CAL_EN | TRACK_EN

TOLERANCE = 10e-12
HOLD_CYCLES = model.HOLD_CYCLES
RUN_STEP = 1e-9


class DeckError(RuntimeError):
    pass


@dataclass
class Run:
    data: dict
    events: list
    cpu_s: float
    points: int
    values: dict = field(default_factory=dict)
    log: str = ""

    def column(self, name):
        return self.data[name]

    @property
    def cycles(self):
        return (self.data["time"][-1] - self.values["first"]) * self.values["fref"]


def say(text):
    print(text, flush=True)


# Deck parameters

def deck_defaults(text=None):
    """Every .param of the deck that is a plain number, as floats."""
    text = DECK.read_text() if text is None else text
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([^\s{}]+)\s*$", text, re.MULTILINE):
        try:
            values[name] = spice.spice_number(value)
        except ValueError:
            continue
    return values


def set_params(text, values):
    """Deck text with each named .param line set, each name on exactly one line."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise DeckError(f"the model deck has no single .param {name}")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise DeckError(f"parameter {name} = {value!r} is not a finite number")
        number = str(int(value)) if isinstance(value, (int, np.integer)) else f"{float(value):.12g}"
        text = pattern.sub(f".param {name}={number}", text)
    return text


def split_fitted(fitted):
    """Deck parameters and model.txt figures from one dict of fitted figures."""
    deck, logic = {}, {}
    for name, value in fitted.items():
        if name in FITTED or name in SETTINGS:
            deck[name] = value
        elif name in MODEL_FILE:
            logic[MODEL_FILE[name]] = value
        else:
            raise DeckError(f"{name} is neither a parameter of the model deck nor a figure of the logic's model")
    return deck, logic


def point_paths(text):
    """Deck text with the compiled models given by absolute path."""
    compiled = compile_models()
    for name in MODELS:
        line = f"pre_osdi {name}.osdi"
        if text.count(f"\n{line}\n") != 1:
            raise DeckError(f"the model deck has no single line '{line}'")
        text = text.replace(f"\n{line}\n", f"\npre_osdi {compiled[name]}\n")
    return text


def compile_models(build=BUILD):
    """Compile the deck's Verilog-A models into build/model and return their paths."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    compiled = {}
    for name in MODELS:
        source = model.SOURCES / f"{name}.va"
        target = build / f"{name}.osdi"
        if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
            # compile beside the target and rename, so that a run alongside never loads half a file
            partial = build / f"{name}.{os.getpid()}.osdi"
            proc = subprocess.run(["openvaf", str(source), "-o", str(partial)], capture_output=True, text=True)
            if proc.returncode != 0 or not partial.is_file():
                raise DeckError(f"openvaf failed on {source}: {proc.stdout}{proc.stderr}")
            os.replace(partial, target)
        compiled[name] = target
    return compiled


# Runs

def run(folder, fitted=None, settings=None, writes=(), name="model", timeout=3600):
    """One run of the model deck: waveforms, the logic's events and the run's CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_values, logic = split_fitted(dict(fitted or {}))
    for key, value in (settings or {}).items():
        if key not in SETTINGS:
            raise DeckError(f"{key} is not a run setting of the model deck")
        deck_values[key] = value
    text = set_params(DECK.read_text(), deck_values)
    values = deck_defaults(text)
    if not values["cosim_delay"] > values["bridge"]:
        raise DeckError("the logic's output delay must exceed the bridge delay, or fb edges are lost")

    # write the logic's files and the deck
    logic["output_delay"] = values["cosim_delay"]
    try:
        cosim.write_host(folder, list(writes))
        cosim.write_model(folder, logic)
        cosim.place(folder)
    except cosim.CosimError as error:
        raise DeckError(str(error)) from None
    text = point_paths(text)
    (folder / "model.dat").unlink(missing_ok=True)

    try:
        log = spice.run(text, folder, name, timeout=timeout)
    except spice.SimError as error:
        log_path = folder / f"{name}.log"
        if log_path.is_file():
            logic_events(log_path.read_text())
        raise DeckError(f"model run failed: {error}") from None
    cpu = spice.last_cpu()
    events = logic_events(log)
    data = read_columns(folder / "model.dat")
    if values.get("stop_done") and np.any(data["v(caldonev)"] > 0.5):
        say(f"modeldeck: {name} stopped at cal_done, {data['time'][-1] * 1e6:.3f} us")
    else:
        check_complete(data, values["tstop"], name)
    try:
        points = model.run_stats(log)
    except model.ModelError as error:
        raise DeckError(str(error)) from None
    counted = re.findall(r"^Transient timepoints = (\d+)\s*$", log, re.MULTILINE)
    if len(counted) != 1:
        raise DeckError("the run's log has no single count of transient time points")
    cycles = (float(data["time"][-1]) - values["first"]) * values["fref"]
    say(f"modeldeck: {name} ran {float(data['time'][-1]) * 1e6:.2f} us, {int(counted[0])} points "
        f"({int(counted[0]) / cycles:.0f} a reference cycle, {points['rejected']} rejected), "
        f"{cpu:.1f} core-seconds ({cpu / cycles * 1e3:.2f} ms a cycle), {len(events)} logic events")
    return Run(data=data, events=events, cpu_s=cpu, points=int(counted[0]), values=values, log=log)


def logic_events(log):
    try:
        return cosim.parse(log)
    except cosim.CosimError as error:
        raise DeckError(f"the logic failed: {error}") from None


def check_complete(data, tstop, name="model"):
    """Raise when a run ends short of its stop time, as ngspice can do with exit code 0."""
    end = float(data["time"][-1])
    if not end >= tstop * (1 - 1e-9):
        raise DeckError(f"{name} stopped at {end:.4e} s of {tstop:.4e} s")


def read_columns(path):
    try:
        data = spice.read_wrdata(path)
    except spice.SimError as error:
        raise DeckError(str(error)) from None
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise DeckError(f"{path} has no column {', '.join(missing)}")
    return data


# Measurements

def edges(run_or_data, column, level=0.5):
    data = run_or_data.data if isinstance(run_or_data, Run) else run_or_data
    try:
        return wave.crossings(data["time"], data[column], level, +1)
    except wave.WaveError as error:
        raise DeckError(f"{column}: {error}") from None


def release_time(values):
    """Time at which rst_n crosses half the supply."""
    return values["release"] + 10e-12


def ref_edge(values, cycle):
    """Time of ref's rising edge of a host cycle, counted from the first edge after rst_n rises."""
    tref = 1 / values["fref"]
    first_edge = values["first"] + 10e-12
    after = int(np.floor((release_time(values) - first_edge) / tref)) + 1
    return first_edge + (max(after, 0) + cycle) * tref


def cycle_at(values, time):
    """The host cycle whose ref edge is the first at or after time."""
    tref = 1 / values["fref"]
    zero = ref_edge(values, 0)
    return max(0, int(np.ceil((time - zero) / tref - 1e-9)))


def loop_errors(ref, fb, loop_start, period):
    """fb - ref (s) at each ref edge from loop_start on, each with its nearest fb edge."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    ref = ref[ref >= loop_start]
    fb = fb[fb >= loop_start - period / 2]
    if ref.size == 0 or fb.size == 0:
        raise DeckError("no ref or fb edge after the loop starts")
    ref = ref[ref <= fb[-1] + period / 2]
    errors = wave.pair_edges(ref, fb)
    return ref, errors


def settle_time(ref, errors, start, tolerance=TOLERANCE, hold=HOLD_CYCLES):
    """Time from start to the ref edge from which the error stays within tolerance of its final phase."""
    first = model.settled_at(errors, tolerance, hold)
    if first is None:
        raise DeckError(f"the phase error does not settle within {tolerance * 1e12:.0f} ps of its final phase")
    return float(ref[first] - start)


def events_named(events, name, after=-np.inf, before=np.inf):
    return [(time, value) for time, event, value in events if event == name and after <= time <= before]


# Cold start

def cold_start(folder, fitted=None, n=16, span=6e-6, settings=None):
    """rst_n rises with enable at its reset value, NSEL is written at cycle 0 and cal_en is set.

    Returns coldstart_us from rst_n rising to cal_done, the calibration steps taken, the
    band and the run.
    """
    if not 12 <= n <= 18:
        raise DeckError(f"N = {n} is outside 12 to 18")
    values = dict(settings or {})
    values.setdefault("ratio", n)
    defaults = deck_defaults()
    release = values.get("release", defaults["release"])
    values.setdefault("tstop", release + span)
    values.setdefault("stop_done", 1)
    say(f"modeldeck: cold start at N = {n}, to cal_done or {values['tstop'] * 1e6:.1f} us")
    result = run(Path(folder), fitted, values, [(FIRST, NSEL, n - 12), (FIRST + 1, CTRL, CTRL_RESET)],
                 name="coldstart")
    return cold_start_figures(result)


def cold_start_figures(result):
    start = release_time(result.values)
    done = events_named(result.events, "cal_done", after=start)
    if not done:
        raise DeckError("cal_done never came in the cold start")
    if events_named(result.events, "cal_fail", after=start, before=done[0][0]):
        raise DeckError("the cold start's calibration failed")
    steps = events_named(result.events, "cal_step", after=start, before=done[0][0])
    bands = events_named(result.events, "band", after=start, before=done[0][0])
    if not bands:
        raise DeckError("the logic reported no band in the cold start")
    figures = {
        "coldstart_us": (done[0][0] - start) * 1e6,
        "cal_steps": len(steps),
        "band": bands[-1][1],
        "cal_done_s": done[0][0],
        "core_s": result.cpu_s,
        "run": result,
    }
    say(f"modeldeck: cold start at N = {int(result.values['ratio'])} ends calibration at "
        f"{figures['coldstart_us']:.3f} us in {figures['cal_steps']} steps, band {figures['band']}, "
        f"{result.cpu_s:.1f} core-seconds")
    return figures


# Relock

def relock(folder, fitted=None, n=16, standby=2e-6, after=2.5e-6, start=None, settings=None):
    """Standby set from lock and a finished calibration, held for standby (s), then cleared.

    relock_us runs from the ref edge on which the clear is written to the edge from which
    the phase error stays within 10 ps of its final phase. start is a cold start's figures
    at the same fits and N, or None to run one first.
    """
    folder = Path(folder)
    start_core = 0.0
    if start is None:
        start = cold_start(folder / "coldstart", fitted, n, settings=settings)
        start_core = start["core_s"]
    values = deck_defaults(set_params(DECK.read_text(), dict(settings or {}, ratio=n)))
    enter = cycle_at(values, start["cal_done_s"]) + 64
    leave = enter + int(round(standby * values["fref"]))
    run_values = dict(settings or {}, ratio=n, tstop=ref_edge(values, leave) + after)
    writes = [(FIRST, NSEL, n - 12), (FIRST + 1, CTRL, CTRL_RESET), (enter, CTRL, CTRL_RESET | STANDBY),
              (leave, CTRL, CTRL_RESET)]
    say(f"modeldeck: relock at N = {n}, standby at cycle {enter} for {standby * 1e6:.2f} us")
    result = run(folder, fitted, run_values, writes, name="relock")

    # the clear's own write, as the logic took it
    cleared = [time for time, value in events_named(result.events, "write") if value == (CTRL, CTRL_RESET)]
    if len(cleared) < 2:
        raise DeckError("the logic never took the standby clear")
    figures = relock_figures(result, cleared[-1])
    figures["standby_s"] = standby
    figures["start_core_s"] = start_core
    return figures


def relock_figures(result, clear):
    t = result.data["time"]
    period = 1 / result.values["fref"]
    loop = edges(result, "v(loop_env)")
    loop = loop[loop > clear]
    if loop.size == 0:
        raise DeckError("the loop never restarted after standby")
    if events_named(result.events, "lol", after=clear):
        raise DeckError("the logic lost lock after standby")

    # plates at the clear and phase errors once the loop runs
    at_clear = int(np.searchsorted(t, clear))
    ref, errors = loop_errors(edges(result, "v(refv)"), edges(result, "v(fbv)"), loop[0], period)
    relock_s = settle_time(ref, errors, clear)
    figures = {
        "relock_us": relock_s * 1e6,
        "vctrl_at_clear": float(result.data["v(vctrl)"][at_clear]),
        "vc1_at_clear": float(result.data["v(vc1)"][at_clear]),
        "final_phase_ps": model.final_phase(errors) * 1e12,
        "core_s": result.cpu_s,
        "run": result,
    }
    say(f"modeldeck: relock in {figures['relock_us']:.3f} us from the standby clear, plates at "
        f"{figures['vctrl_at_clear']:.4f} and {figures['vc1_at_clear']:.4f} V, final phase "
        f"{figures['final_phase_ps']:+.2f} ps, {result.cpu_s:.1f} core-seconds")
    return figures


# Drift

def drift(folder, fitted, n=16, temperature=(25.0, 125.0), supply=(0.70, 0.70),
          ramp=20e-6, lead=1e-6, tail=1e-6, start=None, settings=None):
    """Ramp temperature and supply through the operating band's fitted tuning, from lock.

    fitted holds the tuning of the band that the cold start picks at -40 and 125 C and at
    0.665 and 0.735 V (f0_cold and so on). Returns how far vctrl moved and whether lock held.
    """
    if ramp > 50e-6:
        raise DeckError(f"a ramp of {ramp * 1e6:.0f} us is longer than the model's 50 us")
    folder = Path(folder)
    if start is None:
        start = cold_start(folder / "coldstart", fitted, n, settings=settings)
    fitted = dict(fitted or {})
    missing = [name for name in DRIFT if name not in fitted]
    if missing:
        raise DeckError(f"the drift needs the operating band's tuning, and {', '.join(missing)} is missing")

    # the band's own curve at the run's temperature and supply
    band = start["band"]
    defaults = deck_defaults()
    room = {f"{name}_room": fitted.get(f"{name}_{band}", defaults[f"{name}_{band}"]) for name in ("f0", "kv", "k2")}

    ramp_start = start["cal_done_s"] + lead
    run_values = dict(settings or {}, **room, ratio=n, temp_start=temperature[0], temp_end=temperature[1],
                      vdd_start=supply[0], vdd_end=supply[1], ramp_start=ramp_start, ramp_time=ramp,
                      tstop=ramp_start + ramp + tail)
    say(f"modeldeck: drift at N = {n} from {temperature[0]:g} to {temperature[1]:g} C and "
        f"{supply[0]:g} to {supply[1]:g} V over {ramp * 1e6:.0f} us")
    result = run(folder, fitted, run_values, [(FIRST, NSEL, n - 12), (FIRST + 1, CTRL, CTRL_RESET)], name="drift")
    return drift_figures(result, ramp_start, ramp)


def drift_figures(result, ramp_start, ramp):
    t = result.data["time"]
    vctrl = result.data["v(vctrl)"]
    before = (t >= ramp_start - 0.2e-6) & (t < ramp_start)
    after = t >= t[-1] - 0.2e-6
    if not before.any() or not after.any():
        raise DeckError("the drift run holds no lock on one side of its ramp")
    lost = events_named(result.events, "locked", after=ramp_start)
    held = not any(value == 0 for _, value in lost) and \
        not events_named(result.events, "lol", after=ramp_start)
    figures = {
        "vctrl_start": float(vctrl[before].mean()),
        "vctrl_end": float(vctrl[after].mean()),
        "lock_held": held,
        "core_s": result.cpu_s,
        "run": result,
    }
    figures["vctrl_move_mv"] = (figures["vctrl_end"] - figures["vctrl_start"]) * 1e3
    during = t >= ramp_start
    figures["vctrl_range"] = (float(vctrl[during].min()), float(vctrl[during].max()))
    say(f"modeldeck: drift moved vctrl {figures['vctrl_move_mv']:+.1f} mV "
        f"({figures['vctrl_start']:.4f} to {figures['vctrl_end']:.4f} V), lock "
        f"{'held' if held else 'lost'}, {result.cpu_s:.1f} core-seconds")
    return figures


# Phase hold

def hold(folder, fitted=None, band=3, n=16, max_step=50e-12, span=1.5e-6, settings=None):
    """Locked phase error with band and trim forced (code 0) and no calibration.

    Returns the mean phase error over the last held cycles and its spread.
    """
    values = dict(settings or {}, ratio=n, maxstep=max_step)
    defaults = deck_defaults()
    values.setdefault("tstop", values.get("release", defaults["release"]) + span)
    writes = [(FIRST, NSEL, n - 12), (FIRST + 1, BAND, band), (FIRST + 2, TRIM, 0),
              (FIRST + 3, CTRL, ENABLE | BAND_FORCE | TRIM_FORCE)]
    say(f"modeldeck: hold in band {band} at N = {n}, {max_step * 1e12:g} ps maximum step")
    result = run(Path(folder), fitted, values, writes, name="hold")
    loop = edges(result, "v(loop_env)")
    if loop.size == 0:
        raise DeckError("the loop never started")
    ref, errors = loop_errors(edges(result, "v(refv)"), edges(result, "v(fbv)"), loop[-1], 1 / result.values["fref"])
    if errors.size < 4 * HOLD_CYCLES:
        raise DeckError(f"only {errors.size} cycles after the loop starts")
    tail = errors[-HOLD_CYCLES:]
    figures = {"phase_ps": float(tail.mean() * 1e12), "spread_ps": float((tail.max() - tail.min()) * 1e12),
               "core_s": result.cpu_s, "run": result}
    say(f"modeldeck: held phase {figures['phase_ps']:+.4f} ps, spread {figures['spread_ps']:.4f} ps "
        f"over the last {HOLD_CYCLES} cycles, {result.cpu_s:.1f} core-seconds")
    return figures


# Command line

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="model deck runs at the deck's own parameters")
    parser.add_argument("run", choices=("coldstart", "relock", "hold"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "modeldeck"))
    parser.add_argument("--n", type=int, nargs="+", default=[16])
    parser.add_argument("--standby", type=float, default=2e-6, help="standby time (s) of the relock")
    parser.add_argument("--max-step", type=float, default=50e-12, help="maximum step (s) of the hold")
    args = parser.parse_args(argv)

    total = 0.0
    for n in args.n:
        folder = Path(args.folder) / f"{args.run}_n{n}"
        if args.run == "coldstart":
            found = cold_start(folder, n=n)
        elif args.run == "relock":
            found = relock(folder, n=n, standby=args.standby)
            total += found.get("start_core_s", 0.0)
        else:
            found = hold(folder, n=n, max_step=args.max_step)
        total += found["core_s"]
    say(f"modeldeck: {total:.1f} core-seconds in all")


if __name__ == "__main__":
    main()
