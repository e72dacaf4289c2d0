"""Behavioural loop model and the settling run"""

import os
import re
import subprocess
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from mesaclk import fold, loopcalc, spice, wave

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model"
BUILD = ROOT / "build" / "model"

FREF = 250e6
TREF = 1 / FREF
TOLERANCE = 10e-12
HOLD_CYCLES = 20
FIRST_EDGE = 2e-9
EDGE_RISE = 20e-12
CLOCK_DELAY = 20e-12


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class ModelParams:
    vdd: float = 0.70
    band: int = 8
    n: int = 16
    fref: float = FREF
    f0: float = 4.0e9
    kv: float = 2.0e9
    k2: float = 0.0
    v0: float = 0.35
    i_up: float = 100e-6
    i_down: float = 100e-6
    i_unit: float = 1e-6
    reset_pulse: float = 165e-12
    divider_delay: float = 0.0
    r: float = 4.24e3
    c1: float = 18.9e-12
    c2: float = 1.18e-12
    rspread: float = 1.0
    cspread: float = 1.0

    def check(self):
        for name, value in asdict(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        for name in ("vdd", "n", "fref", "f0", "i_up", "i_down", "reset_pulse", "r", "c1", "c2",
                     "rspread", "cspread"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        if not 0 <= self.band <= 15:
            raise ModelError(f"band {self.band} is outside 0 to 15")
        if self.i_unit < 0 or self.divider_delay < 0:
            raise ModelError("unit current and divider delay must not be negative")
        return self

    def frequency(self, vctrl):
        x = np.asarray(vctrl, dtype=float) - self.v0
        return self.f0 + self.kv * x + self.k2 * x * x

    def kvco(self, vctrl):
        return self.kv + 2 * self.k2 * (vctrl - self.v0)


# Fit

def fit_tuning(vctrl, frequency, v0=None):
    """Quadratic f = f0 + kv x + k2 x^2 with x = vctrl - v0, from three or more points."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
        raise ModelError("the tuning fit needs three or more (vctrl, f) pairs")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ModelError("the tuning curve holds a non-finite value")
    if np.unique(vctrl).size != vctrl.size or np.any(frequency <= 0):
        raise ModelError("the tuning curve repeats a vctrl or holds a frequency of zero or less")
    if v0 is None:
        v0 = float(np.mean(vctrl))
    k2, kv, f0 = np.polyfit(vctrl - v0, frequency, 2)
    residual = frequency - (f0 + kv * (vctrl - v0) + k2 * (vctrl - v0) ** 2)
    return float(f0), float(kv), float(k2), float(v0), float(np.max(np.abs(residual)))


def fit(blocks):
    """Model parameters from block measurements at one corner.

    blocks holds vdd, band, n, rspread, cspread, the tuning curve (vctrl and
    frequency lists), the pump's up, down and unit currents (A), the PFD's reset
    pulse and the divider's delay (s).
    """
    try:
        f0, kv, k2, v0, residual = fit_tuning(blocks["vctrl"], blocks["frequency"])
        params = ModelParams(
            vdd=float(blocks["vdd"]), band=int(blocks["band"]), n=int(blocks["n"]),
            f0=f0, kv=kv, k2=k2, v0=v0,
            i_up=float(blocks["i_up"]), i_down=float(blocks["i_down"]), i_unit=float(blocks["i_unit"]),
            reset_pulse=float(blocks["reset_pulse"]), divider_delay=float(blocks["divider_delay"]),
            rspread=float(blocks.get("rspread", 1.0)), cspread=float(blocks.get("cspread", 1.0)),
        )
    except KeyError as missing:
        raise ModelError(f"block measurement {missing.args[0]} is missing") from None
    except (TypeError, ValueError) as err:
        raise ModelError(f"block measurement is garbled: {err}") from None
    if residual > 0.01 * f0:
        raise ModelError(f"the tuning curve is not quadratic (residual {residual / 1e6:.0f} MHz)")
    if kvco_floor(params, blocks["vctrl"]) <= 0:
        raise ModelError("the fitted tuning curve does not rise with vctrl")
    return params.check()


def kvco_floor(params, vctrl):
    return min(params.kvco(v) for v in (min(vctrl), max(vctrl)))


def lock_vctrl(params):
    """vctrl at which the operating band runs at N fref."""
    target = params.n * params.fref
    a, b, c = params.k2, params.kv, params.f0 - target
    if abs(a) * abs(c) < 1e-9 * b * b:
        x = -c / b
    else:
        disc = b * b - 4 * a * c
        if disc < 0:
            raise ModelError(f"band {params.band} never reaches {target / 1e9:.3f} GHz")
        x = (-b + np.sqrt(disc)) / (2 * a)
        if params.kvco(params.v0 + x) <= 0:
            x = (-b - np.sqrt(disc)) / (2 * a)
    vctrl = params.v0 + x
    if not 0 < vctrl < params.vdd:
        raise ModelError(f"band {params.band} reaches {target / 1e9:.3f} GHz only at vctrl {vctrl:.3f} V")
    return float(vctrl)


def blocks_from_benches(header, netlist, folder, band, n, vctrl_list, vdd, rspread=1.0, cspread=1.0):
    """Run the block benches at the corner and gather what fit() needs."""
    from mesaclk import divider, pump, ring

    folder = Path(folder)
    frequency = ring.tuning(header, netlist, folder / "tuning", band, vctrl_list)
    vlock = float(np.interp(n * FREF, frequency, vctrl_list))
    currents = pump.currents(header, netlist, folder / "pump", vlock)
    return {
        "vdd": vdd, "band": band, "n": n, "rspread": rspread, "cspread": cspread,
        "vctrl": list(vctrl_list), "frequency": list(frequency),
        "i_up": currents["up"], "i_down": currents["down"], "i_unit": currents["unit"],
        "reset_pulse": pump.reset_pulse(header, netlist, folder / "reset", vlock),
        "divider_delay": divider.delay(header, netlist, folder / "divider", n, n * FREF),
    }


# Loop figures

def loop_params(params):
    """Loop calculation inputs at the lock point, with the corner's spread on R and C."""
    vlock = lock_vctrl(params)
    return loopcalc.LoopParams(
        icp=(params.i_up + params.i_down) / 2, kvco=params.kvco(vlock), n=params.n,
        r=params.r * params.rspread, c1=params.c1 * params.cspread, c2=params.c2 * params.cspread,
        tref=1 / params.fref,
    )


def model_figures(params):
    f_c, margin = loopcalc.crossover(loop_params(params.check()))
    return {"bandwidth_mhz": float(f_c / 1e6), "phase_margin_deg": float(margin)}


# Edges and settling

def phase_errors(ref_edges, fb_edges, period=TREF):
    """fb minus ref (s) at each ref edge, paired with the nearest fb edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1 or ref_edges.size == 0 or fb_edges.size == 0:
        raise ModelError("no edges to pair")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise ModelError("an edge time is not finite")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ModelError("edge times must rise")
    errors = wave.pair_edges(ref_edges, fb_edges)
    if np.any(np.abs(errors) > period / 2):
        raise ModelError("a ref edge has no fb edge within half a period")
    return errors


def final_phase(errors, hold=HOLD_CYCLES):
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold or not np.all(np.isfinite(errors)):
        raise ModelError(f"fewer than {hold} finite phase errors")
    return float(np.mean(errors[-hold:]))


def settled_at(errors, tolerance=TOLERANCE, hold=HOLD_CYCLES):
    """First cycle from which every error stays within tolerance of the final phase, or None.

    The final phase is the mean of the last `hold` cycles, and the run must hold at
    least that many cycles after the settling point to count. The static offset is
    left to the offset calibration, so it does not count here.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite phase errors")
    if errors.size < hold:
        return None
    outside = np.flatnonzero(np.abs(errors - final_phase(errors, hold)) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < hold:
        return None
    return first


def hold_pp(errors, hold=HOLD_CYCLES):
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold:
        raise ModelError(f"fewer than {hold} cycles to judge the hold")
    tail = errors[-hold:]
    return float(tail.max() - tail.min())


# Decks

def compile_models(build=BUILD):
    """Compile the Verilog-A sources into build/model and return the .osdi paths."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    compiled = {}
    for name in ("vco", "lpf"):
        source = SOURCES / f"{name}.va"
        target = build / f"{name}.osdi"
        if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
            # compile beside the target and rename, so that a bench running alongside never loads half a file
            partial = build / f"{name}.{os.getpid()}.osdi"
            proc = subprocess.run(["openvaf", str(source), "-o", str(partial)],
                                  capture_output=True, text=True)
            if proc.returncode != 0 or not partial.is_file():
                raise ModelError(f"openvaf failed on {source}: {proc.stdout}{proc.stderr}")
            os.replace(partial, target)
        compiled[name] = target
    return compiled


def start_phase(params, vctrl, first_fb):
    """phase0 of the divided output so that its first rising edge falls near first_fb."""
    f = float(params.frequency(vctrl))
    return float(np.mod(-params.fref * first_fb + f * params.divider_delay / params.n, 1.0))


def vco_card(params, phase0, polarity=1, sharp=40.0, rout=10.0, name="vcomodel"):
    band = params.band
    return (
        f".model {name} vco_model (v0={params.v0:.6g} f0_{band}={params.f0:.9g} "
        f"kv_{band}={params.kv:.6g} k2_{band}={params.k2:.6g} fnom={params.n * params.fref:.9g} "
        f"n={params.n} phase0={phase0:.9f} delay={params.divider_delay:.6g} vhigh={params.vdd:.4f} "
        f"vth={params.vdd / 2:.4f} sharp={sharp:g} rout={rout:g} polarity={polarity})"
    )


def band_sources(params, node_prefix="band"):
    lines = []
    for bit in range(4):
        level = params.vdd if (params.band >> bit) & 1 else 0.0
        lines.append(f"V{node_prefix}{bit} {node_prefix}{bit} 0 {level:.4f}")
    return "\n".join(lines)


def ref_source_file(edges, period, stop):
    """d_source lines with a rising edge at each time in edges and a half-period high."""
    lines = ["0 0s"]
    for edge in edges:
        if edge + period / 2 > stop:
            lines.append(f"{edge:.6e} 1s")
            break
        lines.append(f"{edge:.6e} 1s")
        lines.append(f"{edge + period / 2:.6e} 0s")
    return "\n".join(lines) + "\n"


def behavioural_deck(params, osdi, vctrl_start, phase0, stop, trim=0, tsign=1, max_step=50e-12,
                     sharp=200.0, rout=3.0, vc1_start=None):
    """The loop with XSPICE PFD, behavioural pump, lpf.va and vco.va.

    The filter's plates start at vctrl_start, or vc1 at vc1_start where that is given.
    """
    p = params
    if vc1_start is None:
        vc1_start = vctrl_start
    up_current = p.i_up + (trim * p.i_unit if tsign else 0.0)
    down_current = p.i_down + (0.0 if tsign else trim * p.i_unit)

    # share the reset path so that the later output stays high for the fitted reset pulse
    gate_delay = 10e-12
    reset_delay = 10e-12
    buffer_delay = p.reset_pulse - gate_delay - reset_delay
    if buffer_delay <= 0:
        raise ModelError(f"reset pulse {p.reset_pulse * 1e12:.0f} ps is shorter than the gate delays")
    return f"""* mesaclk behavioural loop
.options method=trap
.param vdd={p.vdd:.4f}

* compiled models
.control
pre_osdi {osdi['vco']}
pre_osdi {osdi['lpf']}
.endc

* oscillator and divider
{vco_card(p, phase0, sharp=sharp, rout=rout)}
Nvco vctrl en 0 band0 band1 band2 band3 out div 0 vcomodel
Ven en 0 {p.vdd:.4f}
{band_sources(p)}

* filter
.model filter lpf_model (r={p.r:.6g} c1={p.c1:.6g} c2={p.c2:.6g} rspread={p.rspread:.4g} cspread={p.cspread:.4g})
Nlpf vctrl vc1 0 filter

* reference edges and feedback threshold
Aref [ref] refsource
.model refsource d_source (input_file="ref.txt")
Afb [div] [fb] threshold
.model threshold adc_bridge (in_low={p.vdd / 2:.4f} in_high={p.vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)

* detector
Aone one high
.model high d_pullup (load=0)
Aup one ref NULL reset up upn flop
Adn one fb NULL reset dn dnn flop
.model flop d_dff (clk_delay={CLOCK_DELAY:.3e} set_delay=10e-12 reset_delay={reset_delay:.3e} rise_delay=1e-12 fall_delay=1e-12)
Aboth [up dn] both gate
.model gate d_and (rise_delay={gate_delay:.3e} fall_delay={gate_delay:.3e})
Adelay both reset line
.model line d_buffer (rise_delay={buffer_delay:.4e} fall_delay=1e-12)

* pump with its fitted currents
Aswitch [up dn] [upa dna] switch
.model switch dac_bridge (out_low=0 out_high=1 t_rise={EDGE_RISE:.3e} t_fall={EDGE_RISE:.3e})
Bpump 0 vctrl I = {up_current:.6e}*v(upa) - {down_current:.6e}*v(dna)

.ic v(vctrl)={vctrl_start:.6f} v(vc1)={vc1_start:.6f}
.tran 1e-12 {stop:.6e} 0 {max_step:.3e}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(div) v(vctrl) v(vc1)
.endc
.end
"""


def run_behavioural(params, folder, name, ref_edges, vctrl_start, first_fb, stop, **options):
    """Run the model loop and return its fb edges, time and vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_models()
    (folder / "ref.txt").write_text(ref_source_file(ref_edges, 1 / params.fref, stop))
    phase0 = start_phase(params, vctrl_start, first_fb)
    deck = behavioural_deck(params, osdi, vctrl_start, phase0, stop, **options)
    (folder / "loop.dat").unlink(missing_ok=True)
    spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / "loop.dat")
    if data["time"][-1] < 0.999 * stop:
        raise ModelError(f"{name} stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    fb_edges = wave.crossings(data["time"], data["v(div)"], params.vdd / 2, +1)
    return fb_edges, data["time"], data["v(vctrl)"]


def reference_edges(params, cycles, step=0.0, step_at=None):
    edges = FIRST_EDGE + np.arange(cycles) / params.fref
    if step_at is not None:
        edges[step_at:] += step
    return edges


def model_lock(params, folder, cycles=400, preset_error=0.02, phase_error=0.3e-9):
    """Model loop from a filter off the lock point and a phase error, run for a count of cycles."""
    params = params.check()
    vlock = lock_vctrl(params)
    ref = reference_edges(params, cycles)
    stop = ref[-1] + 0.5 / params.fref
    fb, t, vctrl = run_behavioural(params, folder, "lock", ref, vlock + preset_error,
                                   ref[0] + phase_error, stop)
    errors = phase_errors(ref, fb)
    return {"errors": errors, "settled_at": settled_at(errors), "time": t, "vctrl": vctrl,
            "vlock": vlock}


def model_phase_step(params, step_s, folder, cycles=10, lead_cycles=60, relative=False):
    """Phase error fb - ref (s) at the cycles ref edges from the first stepped one.

    The loop starts at the lock point and runs lead_cycles before the reference steps
    later by step_s, so that any static offset of the pump is already in place.
    relative=True subtracts the mean error of the ten edges before the step.
    """
    params = params.check()
    vlock = lock_vctrl(params)
    ref = reference_edges(params, lead_cycles + cycles, step_s, lead_cycles)
    stop = ref[-1] + 0.5 / params.fref
    fb, _, _ = run_behavioural(params, folder, "step", ref, vlock, ref[0], stop)
    errors = phase_errors(ref, fb)
    offset = np.mean(errors[lead_cycles - 10:lead_cycles]) if relative else 0.0
    return errors[lead_cycles:lead_cycles + cycles] - offset


# Settling run on transistors

SETTLE_DECK = ROOT / "bench" / "settle.sp"

# Start of the settling run: both filter plates at least PRESET_ERROR above lock, and a
# phase error of at least LEAST_PHASE_ERROR that puts the model loop on its fast path, so
# that the filter's slow mode is barely excited. Off that path the slow mode takes 60 to
# 100 cycles to die away.
PRESET_ERROR = 0.005
LEAST_PHASE_ERROR = 200e-12
FIRST_REF = 3e-9
CHUNK = 5
SPAN = 5e-12
CREEP = 1e-12
RETRY_ABSTOL = 1e-12


def deck_params(text, values):
    """Deck text with each named .param line set; each name must have exactly one such line."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise ModelError(f"the settling deck has no single .param {name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
        number = str(value) if isinstance(value, int) else f"{value:.9g}"
        text = pattern.sub(f".param {name}={number}", text)
    return text


def settling_deck(header, netlist, params, osdi, vctrl_start, phase0, stop, first_ref,
                  trim=0, tsign=1, max_step=100e-12, chunk=CHUNK, chgtol=1e-18, abstol=1e-12):
    """bench/settle.sp set for one run: PFD, pump, bias and filter on transistors around the model.

    The run checks its settling every chunk cycles from the hold on, and stops at the
    first check that finds the held cycles settled, or at stop.
    """
    from mesaclk.pump import detector_ic

    p = params
    if not 0 <= trim <= 31:
        raise ModelError(f"trim code {trim} is outside 0 to 31")
    cycles = int(round((stop - first_ref) * p.fref + 0.5))
    text = deck_params(SETTLE_DECK.read_text(), {
        "fref": p.fref, "ratio": p.n, "first": first_ref, "vstart": vctrl_start,
        "trim": int(trim), "tsign": 1 if tsign else 0,
        "v0": p.v0, "f0": p.f0, "kv": p.kv, "k2": p.k2, "phase0": phase0, "delay": p.divider_delay,
        "cycles": cycles, "held": HOLD_CYCLES, "chunk": int(chunk), "span": SPAN, "creep": CREEP,
        "maxstep": max_step, "chgtol": chgtol, "abstol": abstol,
    })

    # point the includes at this corner's files
    for line, path in ((".include header.spice", header), (".include cells.spice", netlist),
                       ("pre_osdi vco.osdi", osdi["vco"])):
        pattern = re.compile(rf"^{re.escape(line)}$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise ModelError(f"the settling deck has no single line '{line}'")
        text = pattern.sub(f"{line.rsplit(' ', 1)[0]} {Path(path).resolve()}", text)

    # write the detector's reset state at this supply
    block = re.search(r"^\* detector held in reset with both clocks low\n(?:\.ic .*\n)+", text, re.MULTILINE)
    if block is None:
        raise ModelError("the settling deck has no detector start block")
    text = text[:block.start()] + "* detector held in reset with both clocks low\n" + \
        detector_ic("xpfd", p.vdd) + text[block.end():]
    return text


def settle_log(log):
    """Cycles run, settling flag, end time and checks that the settling deck printed."""
    found = {}
    for name in ("settle_cycles", "settle_flag", "settle_end"):
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise ModelError(f"the settling run printed {len(values)} lines '{name} = number'")
        found[name] = float(values[0])
    checks = re.findall(r"^settle_check \d+ cycle (\S+) mean (\S+) spread (\S+) shift (\S+)\s*$", log, re.MULTILINE)
    if not checks:
        raise ModelError("the settling run printed no settling check")
    number = re.compile(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?")
    if not all(number.fullmatch(value) for check in checks for value in check):
        raise ModelError("a settling check holds a value that is not a number")
    if float(checks[-1][0]) != found["settle_cycles"] or found["settle_flag"] not in (0, 1):
        raise ModelError("the settling run's last check and its summary disagree")
    return {"cycles": int(found["settle_cycles"]), "settled": found["settle_flag"] == 1,
            "end": found["settle_end"],
            "checks": [(int(float(cycle)), float(mean), float(spread), float(shift))
                       for cycle, mean, spread, shift in checks]}


def count_devices(netlist, cells=("pfd", "cp", "bias", "lpf")):
    """BSIM-CMG devices in the listed cells, kit cells expanded one level."""
    text = re.sub(r"\$.*$", "", Path(netlist).read_text(), flags=re.MULTILINE)
    text = re.sub(r"\n\s*\+", " ", text)
    blocks = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks[match.group(1).lower()] = match.group(2)

    def devices(name, depth=0):
        body = blocks.get(name.lower())
        if body is None or depth > 8:
            raise ModelError(f"cell {name} is not in {netlist}")
        total = len(re.findall(r"^\s*[Nn]\S*\s", body, re.MULTILINE))
        for line in re.findall(r"^\s*[Xx]\S*\s.*$", body, re.MULTILINE):
            total += devices(line.split()[-1], depth + 1)
        return total

    return {cell: devices(cell) for cell in cells}


def settle_stop(errors, hold=HOLD_CYCLES, chunk=CHUNK, span=SPAN, creep=CREEP):
    """Cycle at which the settling deck would stop on these phase errors, or None.

    The deck checks after hold cycles and every chunk cycles after that, and stops when
    the last hold errors span `span` at most, peak to peak, and the means of their two
    halves differ by creep at most.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelError("phase errors must be finite and one-dimensional")
    split = hold // 2
    for done in range(hold, errors.size + 1, chunk):
        window = errors[done - hold:done]
        if (window.max() - window.min() <= span
                and abs(window[split:].mean() - window[:split].mean()) <= creep):
            return done
    return None


def slow_mode(errors, after=30, span=10, hold=HOLD_CYCLES):
    """What is left of the filter's slow mode: mean error over cycles after to after + span, less the final phase."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < after + span + hold:
        raise ModelError(f"{errors.size} cycles are too few to read the slow mode")
    return float(np.mean(errors[after:after + span]) - final_phase(errors, hold))


def fast_start(params, folder, preset_error=PRESET_ERROR, guesses=(-0.2e-9, -0.5e-9), cycles=200, steps=5):
    """Preset and phase error that start the model loop on its fast path.

    The slow mode left at cycle 30 is nearly linear in the starting errors, so a secant
    search finds the phase error that cancels it for preset_error, and both are scaled
    up together where that phase error is under LEAST_PHASE_ERROR. Returns the preset,
    the phase error and the model's own run from them.
    """
    limit = 0.5 / params.fref - 150e-12

    def tail(phase, preset=preset_error):
        run = model_lock(params, Path(folder) / "start", cycles=cycles, preset_error=preset,
                         phase_error=phase)
        return slow_mode(run["errors"]), run

    (x0, (y0, _)), x1 = (guesses[0], tail(guesses[0])), guesses[1]
    y1, run = tail(x1)
    for _ in range(steps):
        if y1 == y0:
            break
        x0, x1, y0 = x1, float(np.clip(x1 - y1 * (x1 - x0) / (y1 - y0), -limit, limit)), y1
        y1, run = tail(x1)
        if abs(y1) < 0.2e-12:
            break
    if x1 == 0:
        raise ModelError("the model's fast path starts in phase lock")
    if abs(x1) < LEAST_PHASE_ERROR:
        scale = LEAST_PHASE_ERROR / abs(x1)
        preset_error, x1 = preset_error * scale, x1 * scale
        _, run = tail(x1, preset_error)
    return preset_error, x1, run


def settling_run(header, netlist, folder, params, preset_error=PRESET_ERROR, phase_error=None,
                 cycles=None, max_cycles=400, trim=0, tsign=1, max_step=100e-12, chunk=CHUNK,
                 abstol=1e-9, fold_units=True):
    """Settling run with transistor PFD, pump, bias and filter, and the fitted model oscillator.

    The filter starts preset_error (V) off the lock point and the first fb edge
    phase_error (s) after the first ref edge, by default on the model loop's fast path.
    Without a cycle count, the model loop from the same start sets the most cycles:
    the cycle at which the deck's rule stops it, times 1.2, plus ten. The deck stops
    sooner when the transistor loop meets that rule first.
    """
    params = params.check()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vlock = lock_vctrl(params)

    # place the start and size the run from the model loop
    if phase_error is None:
        preset_error, phase_error, trial = fast_start(params, folder / "model", preset_error)
    elif cycles is None:
        trial = model_lock(params, folder / "model", cycles=max_cycles,
                           preset_error=preset_error, phase_error=phase_error)
    if cycles is None:
        stop_at = settle_stop(trial["errors"], chunk=chunk)
        if stop_at is None or trial["settled_at"] is None:
            raise ModelError(f"the model loop does not settle within {trial['errors'].size} cycles")
        cycles = min(max_cycles, int(1.2 * stop_at) + 10)
        print(f"settling: start {preset_error * 1e3:.1f} mV and {phase_error * 1e12:.0f} ps off lock, "
              f"model settles at cycle {trial['settled_at']} and stops at {stop_at}, "
              f"running {cycles} cycles at most", flush=True)

    if cycles < HOLD_CYCLES:
        raise ModelError(f"a settling run of {cycles} cycles is shorter than the hold")
    first_ref = FIRST_REF
    if not -0.5 / params.fref + 150e-12 < phase_error < 0.5 / params.fref - 150e-12:
        raise ModelError(f"phase error {phase_error * 1e12:.0f} ps is not within half a period")
    stop = first_ref + (cycles - 0.5) / params.fref
    vctrl_start = vlock + preset_error
    phase0 = start_phase(params, vctrl_start, first_ref + phase_error)
    osdi = compile_models()
    if fold_units:
        folded = fold.fold_trim(Path(netlist).read_text(), int(trim))
        netlist = folder / f"cells_code{int(trim)}.sp"
        netlist.write_text(folded.text)
        print(f"settling: {folded.describe()}", flush=True)
    deck = settling_deck(header, netlist, params, osdi, vctrl_start, phase0, stop, first_ref,
                         trim=trim, tsign=tsign, max_step=max_step, chunk=chunk, abstol=abstol)

    # run, once more at 1 pA if ngspice gives up on its step, and read
    # An abstol of 1 nA cuts the points a cycle by about a quarter, but at ff one run stopped on
    # an fb ramp with a time step of 1e-22 s, and the same run at 1 pA went through.
    started = time.monotonic()
    cpu = 0.0
    while True:
        (folder / "settle.dat").unlink(missing_ok=True)
        try:
            log = spice.run(deck, folder, "settle", timeout=3600)
            cpu += spice.last_cpu()
            break
        except spice.SimError as error:
            cpu += spice.last_cpu()
            if "timestep too small" not in str(error).lower() or abstol <= RETRY_ABSTOL:
                raise
        print(f"settling: the run gave up on its step at abstol {abstol:g} A, run again at {RETRY_ABSTOL:g} A",
              flush=True)
        abstol = RETRY_ABSTOL
        deck = deck_params(deck, {"abstol": abstol})
    run_time = time.monotonic() - started
    printed = settle_log(log)
    data = spice.read_wrdata(folder / "settle.dat")
    t = data["time"]
    check = first_ref + (printed["cycles"] - 0.5) / params.fref - 11e-12
    if t[-1] < check or abs(t[-1] - printed["end"]) > 1e-12:
        raise ModelError(f"settling run stopped at {t[-1]:.4e} s, short of its check at {check:.4e} s")
    if not printed["settled"] and printed["cycles"] != cycles:
        raise ModelError(f"settling run stopped unsettled after {printed['cycles']} of {cycles} cycles")
    figures = settle_figures(data, params.vdd, first_ref, params.fref)
    stats = run_stats(log)
    print(f"settling: stopped {'settled' if printed['settled'] else 'at its end'} after "
          f"{printed['cycles']} of {cycles} cycles, {len(printed['checks'])} checks, {t.size} points, "
          f"{stats['iterations']} Newton iterations, {stats['rejected']} rejected steps, {cpu:.0f} s of CPU",
          flush=True)
    return dict(figures, model_lock_vctrl=vlock, run_time_s=run_time, cpu_s=cpu, cycles=printed["cycles"],
                time_points=int(t.size), log=log)


def run_stats(log):
    """Transient iterations and rejected time points from ngspice's rusage report."""
    found = {}
    for key, label in (("iterations", "Transient iterations"), ("rejected", "Rejected timepoints")):
        values = re.findall(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise ModelError(f"the run's log has {len(values)} lines '{label} = number'")
        found[key] = int(values[0])
    return found


def settle_figures(data, vdd, first_ref, fref=FREF):
    """Phase errors, settling and hold of a settling run's waveforms.

    lock_vctrl is the mean vctrl over the held cycles. A run shorter than the hold
    gives no final phase and no hold.
    """
    try:
        t, ref_wave, fb_wave, vctrl = (np.asarray(data[name], dtype=float)
                                       for name in ("time", "v(ref)", "v(fb)", "v(vctrl)"))
    except KeyError as missing:
        raise ModelError(f"the settling run wrote no {missing.args[0]}") from None
    if not (t.shape == ref_wave.shape == fb_wave.shape == vctrl.shape) or t.size < 2:
        raise ModelError("the settling run's columns differ in length or are empty")
    try:
        ref = wave.crossings(t, ref_wave, vdd / 2, +1)
        fb = wave.crossings(t, fb_wave, vdd / 2, +1)
    except wave.WaveError as err:
        raise ModelError(f"settling run: {err}") from None
    ref = ref[ref > first_ref - 0.25 / fref]
    errors = phase_errors(ref, fb, 1 / fref)
    first = settled_at(errors)

    # lock vctrl over the held cycles
    held = errors.size >= HOLD_CYCLES
    tail = t >= ref[-min(HOLD_CYCLES, ref.size)]
    if np.count_nonzero(tail) < 2:
        raise ModelError("the settling run ends at its last ref edge")
    lock = float(np.trapezoid(vctrl[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    return {
        "errors": errors,
        "settled": first is not None,
        "settled_cycle": first,
        "final_phase_ps": final_phase(errors) * 1e12 if held else None,
        "hold_pp_ps": hold_pp(errors) * 1e12 if held else None,
        "lock_vctrl": lock,
    }
