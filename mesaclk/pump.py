"""Phase detector and charge pump benches"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from mesaclk import mismatch, spice
from mesaclk.cal import CODE0_SIGN

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench"
PERIOD = 4e-9
TRIMS = 31

# A balance run samples two cycles this far either side of the expected zero.
SPAN = 8e-12

# The plan's trim unit, used to place a balance run until two codes have been measured.
UNIT_GUESS = 1.65e-12

# A one-cycle balance run is trusted when its zero lies this close to where it was run.
TRUST = 3e-12

# Two one-cycle runs of the first setting this far apart give the part's own slope.
SECANT_SPAN = 1e-12

# A one-cycle run at exactly zero offset puts the ref and fb edges on one time point, where
# ngspice can stop on its time step (5 of 20 seeds at tt), so a zero not yet known is guessed
# this far from it.
FIRST_GUESS = 0.5e-12

# A run this close to its zero gives the ripple there without a second run; its residual
# charge then adds about 0.5 uV to a ripple of 3 to 30 uV.
RIPPLE_TRUST = 0.05e-12

# Fourier sums and levels of a one-cycle run, each linear in the run's waveform
RIPPLE_MEASURES = ("ripple_cos", "ripple_sin", "va0", "va2")

# quiet instants of a one-cycle balance run: before its edge, where the Fourier sums of vctrl
# start, and its last one, once the pump and tdummy have settled
RIPPLE_START = 0.4e-9
ONE_CYCLE_END = 3.5e-9

# Settings tried in turn for a transient deck: its own options and largest step first, then a
# tighter charge tolerance, then short steps as well. ngspice with these OSDI models cannot
# recover from a Newton failure, and which edge trips it moves with the step sequence.
ATTEMPTS = ((50e-12, None), (50e-12, "chgtol=1e-18"), (5e-12, "chgtol=1e-18"))

# Detector in reset with both clocks low, as the bench decks start it (1 is vdd).
PFD_START = {
    "up": 0, "upb": 1, "dn": 0, "dnb": 1,
    "xpfd.rst": 1, "xpfd.qu": 0, "xpfd.qd": 0, "xpfd.both": 1,
    "xpfd.xffu.ckb": 1, "xpfd.xffu.m1": 0, "xpfd.xffu.m2": 0, "xpfd.xffu.s1": 1,
    "xpfd.xffd.ckb": 1, "xpfd.xffd.m1": 0, "xpfd.xffd.m2": 0, "xpfd.xffd.s1": 1,
    "xpfd.d1": 0, "xpfd.r1": 0, "xpfd.l1": 1, "xpfd.d2": 1, "xpfd.d3": 0,
    "xpfd.d4": 1, "xpfd.r4": 1, "xpfd.l4": 0, "xpfd.d5": 0, "xpfd.d6": 1,
    "xpfd.d7": 0, "xpfd.r7": 0, "xpfd.l7": 1, "xpfd.d8": 1, "xpfd.d9": 0, "xpfd.d10": 1,
    "xpfd.ub1": 1, "xpfd.uc1": 1, "xpfd.uc2": 0, "xpfd.db1": 1, "xpfd.dc1": 1, "xpfd.dc2": 0,
}

# The detector's other nodes and the balance deck's edge drivers in that state, as starting
# guesses (1 is vdd). Without them the first Newton step of the balance deck meets a singular
# matrix in the detector's flip-flops and falls back to gmin stepping.
PFD_REST = {
    "ref": 0, "fb": 0, "rm": 1, "fm": 1, "xpfd.bx": 0, "xpfd.rx": 1,
    **{f"xpfd.xff{side}.{node}": level for side in "ud"
       for node, level in (("en", 0), ("ep", 1), ("fn", 0), ("fp", 1), ("gn", 1), ("gp", 1),
                           ("mp", 1), ("sp", 1))},
}


class PumpError(ValueError):
    pass


def header_params(header):
    """The .param values of a signoff header (vdd, rspread, cspread, cwire)."""
    text = Path(header).read_text()
    found = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE):
        found[name.lower()] = float(value)
    for name in ("vdd", "cspread", "rspread"):
        if name not in found:
            raise PumpError(f"{header} sets no .param {name}")
    return found


# pure measurements

def cycle_charges(vctrl, vc1, c1, c2):
    """Net charge delivered in each interval between quiet instants, from both filter plates."""
    vctrl = np.asarray(vctrl, dtype=float)
    vc1 = np.asarray(vc1, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != vc1.shape or vctrl.size < 2:
        raise PumpError("plate voltages must be equal 1-D arrays of two or more instants")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vc1))):
        raise PumpError("plate voltage is not finite")
    if not (c1 > 0 and c2 > 0):
        raise PumpError("capacitances must be positive")
    return c2 * np.diff(vctrl) + c1 * np.diff(vc1)


def zero_offset(offsets, charges, reach=1.0):
    """fb - ref offset at which the straight-line fit of charge against offset crosses zero.

    Charge rises as fb lags, so a fit with a slope that is not positive is refused, and so is a
    crossing more than reach times the sampled span outside it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise PumpError("need two or more offsets, each with one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("offset or charge is not finite")
    span = offsets.max() - offsets.min()
    if span <= 0:
        raise PumpError("offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise PumpError(f"charge falls as fb lags (slope {slope:.3g} C/s)")
    root = -intercept / slope
    if root < offsets.min() - reach * span or root > offsets.max() + reach * span:
        raise PumpError(f"zero charge at {root:.3g} s lies far outside the sampled offsets")
    return float(root), float(slope)


def pulse_width(up_rise, up_fall, dn_rise, dn_fall):
    """Time (s) in which one up pulse and one dn pulse are both high."""
    times = np.array([up_rise, up_fall, dn_rise, dn_fall], dtype=float)
    if not np.all(np.isfinite(times)):
        raise PumpError("a pulse edge is not finite")
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise PumpError("a pulse falls before it rises")
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if width <= 0:
        raise PumpError("up and dn do not overlap")
    return float(width)


def unit_step(up_units, down_units):
    """Largest difference of one unit from its branch's mean unit, as a share of that mean.

    The sign is kept, so -0.2 is a unit 20% below the mean of its branch. Each branch has
    its own mean because the calibration fits the unit of the branch that it uses.
    """
    worst = 0.0
    for name, units in (("up", up_units), ("down", down_units)):
        units = np.asarray(units, dtype=float)
        if units.shape != (TRIMS,):
            raise PumpError(f"expected {TRIMS} {name} units, got shape {units.shape}")
        if not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise PumpError(f"{name} units must be finite and positive")
        share = units / units.mean() - 1.0
        biggest = share[np.argmax(np.abs(share))]
        if abs(biggest) > abs(worst):
            worst = float(biggest)
    return worst


def unit_error(unit, icp):
    """Mean unit less 1% of Icp, as a share of that 1%."""
    if not (math.isfinite(unit) and math.isfinite(icp) and unit > 0 and icp > 0):
        raise PumpError(f"unit {unit} A and Icp {icp} A must be finite and positive")
    return unit / (0.01 * icp) - 1.0


def excursion(levels, vctrl):
    """Level furthest from vctrl, less vctrl (V), sign kept."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)) or not math.isfinite(vctrl):
        raise PumpError("levels must be finite and given")
    error = levels - vctrl
    return float(error[np.argmax(np.abs(error))])


def predict_offset(known, code, sign, unit=UNIT_GUESS):
    """Expected offset (s) at a trim setting from the settings already balanced.

    known maps (code, sign) to its offset. Units on the up side move the offset negative, so
    the offset is a line in the signed code sign * code. One point gives the line with the plan's
    unit; two or more give it by a least-squares fit.
    """
    if not known:
        return 0.0
    signed = np.array([c * s for c, s in known], dtype=float)
    offsets = np.array(list(known.values()), dtype=float)
    if not np.all(np.isfinite(offsets)):
        raise PumpError("a known offset is not finite")
    target = code * sign
    if np.unique(signed).size < 2:
        return float(offsets.mean() - unit * (target - signed[0]))
    slope, intercept = np.polyfit(signed, offsets, 1)
    return float(intercept + slope * target)


# decks

PARAM = re.compile(r"^(\s*\.param\s+(\w+)\s*=\s*)(\S+)(.*)$", re.MULTILINE | re.IGNORECASE)


def set_params(text, values):
    """Deck text with the named .param lines set; each name must have exactly one such line."""
    counts = {name.lower(): 0 for name in values}
    lowered = {name.lower(): value for name, value in values.items()}

    def swap(match):
        name = match.group(2).lower()
        if name not in lowered:
            return match.group(0)
        counts[name] += 1
        value = lowered[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise PumpError(f"parameter {name} = {value!r} is not a finite number")
        return f"{match.group(1)}{value:.9g}{match.group(4)}"

    result = PARAM.sub(swap, text)
    wrong = {name: count for name, count in counts.items() if count != 1}
    if wrong:
        raise PumpError(f"deck has {wrong} .param lines for these names, one each expected")
    return result


def _instances(deck_text):
    """Top-level subcircuit instances of a deck, continuation lines joined."""
    lines = []
    for raw in deck_text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and lines[-1] is not None:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped[:1].lower() == "x":
            lines.append(stripped.split("$")[0].strip())
        else:
            lines.append(None)
    return [line for line in lines if line]


def _drop_subckt(text, name):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*\n?",
                         re.MULTILINE | re.IGNORECASE | re.DOTALL)
    result, count = pattern.subn("", text)
    if count != 1:
        raise PumpError(f"netlist defines subcircuit {name} {count} times")
    return result


def seeded_cells(netlist_text, deck_text, seed):
    """Netlist in which each block that the deck instantiates carries the seed's offsets.

    The seeded copy of each block takes the block's own name, so the deck runs unchanged. The
    offsets depend on the seed and the instance path alone, so two decks that name their
    instances alike see the same part.
    """
    instances = _instances(deck_text)
    blocks = [line.split()[-1].lower() for line in instances]
    if len(set(blocks)) != len(blocks):
        raise PumpError("a block instantiated twice cannot take its seeded copy's place")
    cells, renamed = mismatch.apply(netlist_text, "\n".join(instances), seed)
    for block, line in zip(blocks, renamed.strip().splitlines()):
        copy = line.split()[-1]
        if copy.lower() == block:
            continue
        cells = _drop_subckt(cells, block)
        cells = re.sub(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(copy)}\b", rf"\g<1>{block}", cells,
                       flags=re.MULTILINE | re.IGNORECASE)
    return cells


def with_bias(netlist_text):
    """The netlist, with the project's bias block added when the bench did not list it."""
    if re.search(r"^\s*\.subckt\s+bias\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return netlist_text
    return netlist_text.rstrip("\n") + "\n\n" + (ROOT / "cells" / "bias.sp").read_text()


def stage(deck, folder, header, netlist, params=None, seed=None):
    """Deck text with its parameters set, and header.sp and cells.sp placed beside it.

    seed is a mismatch seed, or a mismatch.FixedPart whose offsets the cells take.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / deck).read_text()
    if params:
        text = set_params(text, params)
    (folder / "header.sp").write_text(Path(header).read_text())
    cells = with_bias(Path(netlist).read_text())
    if isinstance(seed, mismatch.FixedPart):
        cells = seed.apply(cells)
    elif seed is not None:
        cells = seeded_cells(cells, text, seed)
    (folder / "cells.sp").write_text(cells)
    return text


def _values(text, names):
    found = {}
    for name in names:
        # an integral's measure prints its interval after the value
        number = r"([-+0-9.eE]+|-?nan|-?inf)"
        interval = r"(\s+from=\s*\S+\s+to=\s*\S+)?"
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*{number}{interval}\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise PumpError(f"{name} is missing from the run's output")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise PumpError(f"{name} is not finite")
        found[name] = value
    return found


# operating point

UP_UNITS = [f"@n.xcp.nup{k}b[ids]" for k in range(TRIMS)]
DOWN_UNITS = [f"@n.xcp.ndn{k}b[ids]" for k in range(TRIMS)]
COMMON = ["v(vctrl)", "v(xcp.dummy)", "v(xcp.tdummy)", "i(vout)", "@n.xcp.npsrc[ids]", "@n.xcp.nsk8[ids]"]


def read_operating_point(log):
    """Figures of the operating point in a pump_dc log."""
    return _point(_values(log, COMMON + UP_UNITS + DOWN_UNITS))


def _point(got):
    vctrl = got["v(vctrl)"]
    return {
        "vctrl": vctrl,
        "up": abs(got["@n.xcp.npsrc[ids]"]),
        "down": abs(got["@n.xcp.nsk8[ids]"]),
        "up_units": np.abs([got[name] for name in UP_UNITS]),
        "down_units": np.abs([got[name] for name in DOWN_UNITS]),
        "tracking": got["v(xcp.dummy)"] - vctrl,
        "tdummy": got["v(xcp.tdummy)"] - vctrl,
        "out": got["i(vout)"],
    }


def operating_point(header, netlist, folder, vctrl, sign, seed=None, code=TRIMS, enable=True):
    """Idle pump at a held vctrl, with the code on the units of one sign.

    Currents are those of the devices at the operating point: the main source and sink, and the
    second device of each unit's stack. The servo and the trim servo are in their settled state.
    """
    if not 0 <= code <= TRIMS or sign not in (-1, +1):
        raise PumpError(f"trim code {code} sign {sign} is not a setting of the pump")
    params = {"vset": vctrl, "code": code, "enable": int(bool(enable)), "sign": int(sign > 0)}
    text = stage("pump_dc.sp", folder, header, netlist, params, seed)
    return read_operating_point(spice.run(text, folder, f"pump_dc_{'up' if sign > 0 else 'down'}"))


# Columns of walk.txt that hold the figures of an operating point.
WALK_COLUMNS = {"v(vctrl)": "vctrl", "v(xcp.dummy)": "xcp.dummy", "v(xcp.tdummy)": "xcp.tdummy",
                "i(vout)": "vout#branch"}
KNOTS = 9


def read_walk(path, count):
    """Operating points at knots 0 to count - 1 of a pump_walk sweep, from its walk.txt."""
    data = spice.read_wrdata(path)
    if "along" not in data:
        raise PumpError(f"{path} has no column along")
    along = data["along"]
    points = []
    for knot in range(count):
        rows = np.flatnonzero(np.abs(along - knot) < 1e-6)
        if rows.size == 0:
            raise PumpError(f"{path} has no row at knot {knot}")
        got = {}
        for name in COMMON + UP_UNITS + DOWN_UNITS:
            column = WALK_COLUMNS.get(name, name)
            if column not in data:
                raise PumpError(f"{path} has no column {column}")
            value = float(data[column][rows[-1]])
            if not math.isfinite(value):
                raise PumpError(f"{column} at knot {knot} is not finite")
            got[name] = value
        points.append(_point(got))
    return points


def walk(header, netlist, folder, vctrls, sign, seed=None, code=TRIMS, steps=20):
    """Operating points of the idle pump at each vctrl of one continuous sweep, at one setting.

    One ngspice run solves the first vctrl from nothing and each later point from the one
    before, so a path through several control voltages costs one full operating point.
    """
    vctrls = [float(vctrl) for vctrl in vctrls]
    if not 1 <= len(vctrls) <= KNOTS:
        raise PumpError(f"a walk takes 1 to {KNOTS} control voltages, not {len(vctrls)}")
    if not 0 <= code <= TRIMS or sign not in (-1, +1):
        raise PumpError(f"trim code {code!r} sign {sign!r} is not a setting of the pump")
    params = {"code": code, "sign": int(sign > 0), "final": len(vctrls) - 1, "steps": steps}
    padded = vctrls + [vctrls[-1]] * (KNOTS - len(vctrls))
    params.update({f"v{index}": vctrl for index, vctrl in enumerate(padded)})
    name = f"pump_walk_{'up' if sign > 0 else 'down'}"
    text = stage("pump_walk.sp", folder, header, netlist, params, seed)
    spice.run(text, folder, name)
    return read_walk(Path(folder) / "walk.txt", len(vctrls))


def both_signs(header, netlist, folder, vctrl, seed=None):
    """Operating points with the code on the up units, then on the down units."""
    return [operating_point(header, netlist, folder, vctrl, sign, seed) for sign in (+1, -1)]


def pump_figures(up, down, vctrl, vdd):
    """Currents (A) and dummy-node errors (V) from the points with the code up, then down.

    Without a down point, the main currents alone are given.
    """
    if not (up["up"] > 0 and up["down"] > 0):
        raise PumpError(f"pump currents are not positive at {vctrl} V")
    result = {"up": up["up"], "down": up["down"], "tracking": up["tracking"], "vdd": vdd}
    if down is not None:
        result.update({
            "unit": float(up["up_units"].mean()),
            "unit_up": float(up["up_units"].mean()),
            "unit_down": float(down["down_units"].mean()),
            "tdummy": excursion([up["tdummy"] + vctrl, down["tdummy"] + vctrl], vctrl),
        })
    return result


def currents(header, netlist, folder, vctrl, seed=None, units=True):
    """Up, down and mean unit currents (A) at a held vctrl, and the idle dummy-node errors (V).

    Without units, one operating point gives the main currents alone.
    """
    points = both_signs(header, netlist, folder, vctrl, seed) if units else [
        operating_point(header, netlist, folder, vctrl, +1, seed)]
    up, down = points[0], points[-1]
    return pump_figures(up, down if units else None, vctrl, header_params(header)["vdd"])


def seed_figures(header, netlist, folder, vctrl, seed):
    """Icp (A), worst unit step (share of a unit) and tdummy excursion at code 31 (V) of one seed."""
    up, down = both_signs(header, netlist, folder, vctrl, seed)
    return {
        "icp": 0.5 * (up["up"] + up["down"]),
        "unit_step": unit_step(up["up_units"], down["down_units"]),
        "tdummy": excursion([up["tdummy"] + vctrl, down["tdummy"] + vctrl], vctrl),
    }


def off_current(header, netlist, folder, vctrl, seed=None):
    """Current (A) into vctrl with en low and every up unit on."""
    point = operating_point(header, netlist, folder, vctrl, +1, seed, enable=False)
    return abs(point["out"])


def pump_state(header, netlist, folder, vctrl, code, sign, seed=None):
    """Node voltages of the idle pump (with its bias) held at vctrl, as .ic lines.

    Detector nodes are given their state in reset with both clocks low.
    """
    if not 0 <= code <= TRIMS:
        raise PumpError(f"trim code {code} is outside 0 to {TRIMS}")
    vdd = header_params(header)["vdd"]
    params = {"vset": vctrl, "code": code, "sign": int(sign > 0)}
    text = stage("pump_state.sp", folder, header, netlist, params, seed)
    spice.run(text, folder, "pump_state")
    data = spice.read_wrdata(Path(folder) / "state.txt")
    nodes = {name: float(value[0]) for name, value in data.items() if "#" not in name and name != "time"}
    for name in ("xcp.vbp", "ibias", "xcp.dummy", "xcp.tg"):
        if name not in nodes:
            raise PumpError(f"pump state lacks node {name}")
    nodes.update({"vdd": vdd, "vctrl": vctrl, "vc1": vctrl})
    nodes.update({name: vdd * high for name, high in PFD_START.items()})
    return "\n".join(f".ic v({name})={value:.6e}" for name, value in nodes.items()) + "\n"


def detector_ic(prefix, vdd):
    """.ic lines that hold a detector instance in reset with both clocks low."""
    lines = []
    for name, high in PFD_START.items():
        if name.startswith("xpfd."):
            lines.append(f".ic v({prefix}.{name[5:]})={vdd * high:.4f}")
    return "\n".join(lines) + "\n"


class DeckSession:
    """One ngspice process on a bench deck, run once for each setting with alterparam and reset."""

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.name = name
        spice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _command(self, lines):
        self.runs += 1
        marker = f"{self.name} run {self.runs} ends"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return "".join(output)
            output.append(line)
        raise PumpError(f"ngspice stopped during {self.name} run {self.runs}, see {self.log.name}")

    def cpu_seconds(self):
        """User CPU (s) of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return int(fields[11]) / os.sysconf("SC_CLK_TCK")

    def run(self, params, names):
        """Measures named by names after a run at params, trying each entry of ATTEMPTS in turn."""
        problem = None
        for step, options in ATTEMPTS:
            lines = [f"alterparam {name}={value:.9g}" for name, value in params.items()]
            lines += [f"alterparam maxstep={step:.9g}", "reset"]
            if options:
                lines.append(f"option {options}")
            output = self._command(lines + ["run"])
            bad = spice.FATAL.search(output)
            try:
                if bad:
                    raise PumpError(f"'{bad.group(0).strip()}'")
                return _values(output, names)
            except PumpError as error:
                problem = error
        raise PumpError(f"{self.name} failed with every setting tried: {problem}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def reset_pulse(header, netlist, folder, vctrl=None, seed=None):
    """Overlap (s) of up and dn with ref and fb coincident, the detector driving the pump."""
    vctrl = header_params(header)["vdd"] / 2 if vctrl is None else vctrl
    text = stage("pump_reset.sp", folder, header, netlist, seed=seed)
    with DeckSession(text, folder, "pump_reset") as session:
        got = session.run({"vset": vctrl}, ["uprise", "upfall", "dnrise", "dnfall"])
    return pulse_width(got["uprise"], got["upfall"], got["dnrise"], got["dnfall"])


# balance

QUIET = ("0", "1", "2")

# A trim unit's internal nodes: its stack and its output, on the up (tp) or down (tn) side.
UNIT_NODE = re.compile(r"^xcp\.t[pn]m?(\d+)(_\d+)?$")

# The references a balance start is built from: (code, sign) of the part's idle operating point.
START_REFERENCES = ((TRIMS, +1), (TRIMS, -1), (0, +1), (0, -1))


def node_voltages(log):
    """Node voltages (V) that an operating point's print all gave, by lower-case node name."""
    found = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if any(mark in name for mark in "@#[()"):
            continue
        found[name.lower()] = float(value)
    if not found:
        raise PumpError("the operating point printed no node voltages")
    return found


def balance_starts(references):
    """.nodeset lines for bench/balance.sp that follow its code and sign parameters.

    references maps each (code, sign) of START_REFERENCES to the node voltages of the idle
    pump there. Trim unit k takes its voltages from the reference at code 31 while code > k,
    and from code 0 otherwise, on the side that sign selects; every other node of the pump and
    bias moves from the code 0 reference to the code 31 one in proportion to the code. These
    are only starting guesses: the operating point still solves the seeded part, but from here
    its plain Newton iteration converges in a few steps, where from nothing it needs 600 to 1900
    iterations of gmin stepping.
    """
    missing = [key for key in START_REFERENCES if key not in references]
    if missing:
        raise PumpError(f"balance starts need operating points at (code, sign) {missing}")
    on_up, on_down, off_up, off_down = (references[key] for key in START_REFERENCES)
    names = sorted(set(on_up) & set(on_down) & set(off_up) & set(off_down))
    lines = ["* nodesets that follow the code and sign, from idle operating points at code 0 and 31"]
    for name in names:
        if not (name.startswith(("xcp.", "xbias.")) or name in ("ibias", "ivco")) or name in PFD_START:
            continue
        unit = UNIT_NODE.match(name)
        weight = f"(code>{unit.group(1)})" if unit else f"(code/{TRIMS})"
        up = f"{off_up[name]:.6e}+{weight}*({on_up[name] - off_up[name]:.6e})"
        down = f"{off_down[name]:.6e}+{weight}*({on_down[name] - off_down[name]:.6e})"
        lines.append(f".nodeset v({name})={{sign*({up})+(1-sign)*({down})}}")
    lines.append("* the detector at rest with both clocks low, and the edge drivers")
    lines += [f".nodeset v({name})={{vdd*{level}}}" for name, level in PFD_REST.items()]
    return "\n".join(lines) + "\n"


# Without nodesets, the plain Newton attempt of the operating point does not converge here.
NO_STARTS = "* no nodesets: the operating point starts with gmin stepping\n.options noopiter\n"


class BalanceSession:
    """One ngspice process that balances one part at one vctrl for each trim code asked of it.

    The deck is bench/balance.sp. Each run sets the code, sign and fb offsets with alterparam,
    resets and runs. starts, from balance_starts, are the nodesets of its operating point at
    this vctrl; without them the operating point begins with gmin stepping. offset() returns
    the fb - ref offset (s) at which the pump delivers no net charge: positive means fb lags ref
    in lock, and units on the up side (sign +1) move it negative. Code 0 is balanced on
    CODE0_SIGN, whichever sign is asked for.

    Without slope, the first setting is balanced from two cycles either side of its expected
    zero, which also gives the part's charge per second of offset. With slope (C/s, the nominal
    part's), every setting takes one cycle at its expected zero, and a second only when the
    zero lies more than TRUST away from it; two runs of the first setting replace slope with
    the part's own.
    """

    nominal_slope = None
    one_cycle_end = ONE_CYCLE_END
    measures = None
    last_runs = None
    opposite = None

    def __init__(self, header, netlist, folder, vctrl, seed=None, starts=None, slope=None,
                 one_cycle_end=None):
        self.vctrl = float(vctrl)
        params = header_params(header)
        text = stage("balance.sp", folder, header, netlist, {"vset": self.vctrl}, seed)
        (Path(folder) / "balance_start.sp").write_text(starts or NO_STARTS)
        _, self.c1, self.c2 = spice.filter_values((Path(folder) / "cells.sp").read_text(),
                                                  params["rspread"], params["cspread"])
        self.session = DeckSession(text, folder, "balance")
        self.known = {}
        self.previous = {}
        self.base_slope = None
        self.last_runs = {}
        self.opposite = None
        if slope is not None:
            if not (math.isfinite(slope) and slope > 0):
                raise PumpError(f"a balance slope of {slope!r} C/s is not finite and positive")
            self.nominal_slope = float(slope)
        if one_cycle_end is not None:
            self.one_cycle_end = float(one_cycle_end)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    @property
    def runs(self):
        return self.session.runs

    def cpu_seconds(self):
        return self.session.cpu_seconds()

    @staticmethod
    def setting(code, sign):
        """(code, sign) as the pump sees it; at code 0 the sign is the logic's."""
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= TRIMS) or sign not in (-1, +1):
            raise PumpError(f"trim code {code!r} sign {sign!r} is not a setting of the pump")
        return (int(code), sign) if code else (0, CODE0_SIGN)

    def charges(self, code, sign, early, late=None):
        """Net charge (C) of each cycle, whose fb edges lag ref by early and late.

        Without late, one cycle is run and one charge returned, and the run's measures are
        kept in self.measures.
        """
        cycles = 1 if late is None else 2
        params = {"vset": self.vctrl, "code": code, "sign": int(sign > 0), "early": early,
                  "late": early if late is None else late, "cycles": cycles, "tone": self.one_cycle_end}
        names = [f"v{plate}{k}" for k in QUIET for plate in "ab"] + ["ripple_cos", "ripple_sin"]
        got = self.session.run(params, names)
        self.measures = dict(got, start=RIPPLE_START, end=self.one_cycle_end)
        vctrl = [got[f"va{k}"] for k in QUIET[:cycles + 1]]
        vc1 = [got[f"vb{k}"] for k in QUIET[:cycles + 1]]
        return cycle_charges(vctrl, vc1, self.c1, self.c2)

    def slope(self, code, sign, offset):
        """Expected charge per second of offset near a zero at offset.

        A lagging fb adds up-only time, a leading one down-only time, and the units of the
        selected sign add their current on their own side.
        """
        lagging = offset > 0
        base = self.nominal_slope if self.base_slope is None else self.base_slope
        return base * (1 + 0.01 * code * (lagging == (sign > 0)))

    def _two_cycles(self, code, sign, centre):
        samples = np.array([centre - SPAN, centre + SPAN])
        root, slope = zero_offset(samples, self.charges(code, sign, *samples), reach=4.0)
        if not samples.min() <= root <= samples.max():
            samples = np.array([root - SPAN, root + SPAN])
            root, slope = zero_offset(samples, self.charges(code, sign, *samples), reach=1.0)
        self.base_slope = slope / (1 + 0.005 * code)
        return root

    def _one_cycle(self, code, sign, centre):
        """Zero from one-cycle runs, the first at centre, each later one at the last zero.

        Returns the zero and the last run's offset, charge and measures.
        """
        runs = []
        for _ in range(3):
            charge = self.charges(code, sign, centre)[0]
            runs.append((centre, charge))
            if self.base_slope is None and len(runs) == 2 and abs(runs[1][0] - runs[0][0]) >= SECANT_SPAN:
                # two runs of the part's first setting give its own slope
                (first, q_first), (second, q_second) = runs
                secant = (q_second - q_first) / (second - first)
                if not secant > 0:
                    raise PumpError(f"charge falls as fb lags at code {code} sign {sign:+d}")
                self.base_slope = secant / (1 + 0.005 * code)
                root = second - q_second / secant
            else:
                root = centre - charge / self.slope(code, sign, centre)
            if abs(root - centre) <= TRUST:
                return root, (centre, charge, self.measures)
            centre = root
        raise PumpError(f"balance at code {code} sign {sign:+d} did not settle near one offset")

    def offset(self, code, sign):
        setting = self.setting(code, sign)
        if setting in self.known:
            return self.known[setting]
        code, sign = setting
        centre = predict_offset(self.known or self.previous, code, sign)
        if self.base_slope is None and self.nominal_slope is None:
            root = self._two_cycles(code, sign, centre)
        else:
            if not (self.known or self.previous):
                centre = FIRST_GUESS
            root, last = self._one_cycle(code, sign, centre)
            self.last_runs = self.last_runs or {}
            self.last_runs[setting] = last
        self.known[setting] = root
        return root

    def sign_step(self):
        """Zero at code 0 on the sign that the logic drives there, less that on the other sign (s).

        The other sign takes one one-cycle run at the offset of the last run on the logic's sign,
        so the step comes from the two charges at one offset, and an error in placing code 0's
        zero drops out.
        """
        own = self.offset(0, CODE0_SIGN)
        if self.opposite is None:
            if self.base_slope is None and self.nominal_slope is None:
                raise PumpError("a sign step needs the slope of a balance first")
            at, charge, _ = (self.last_runs or {}).get((0, CODE0_SIGN), (own, 0.0, None))
            other = self.charges(0, -CODE0_SIGN, at)[0]
            self.opposite = (other - charge) / self.slope(0, -CODE0_SIGN, at)
        return self.opposite if CODE0_SIGN < 0 else -self.opposite

    def ripple(self, code, sign):
        """Fourier sums and levels of vctrl over a one-cycle run at a setting's zero.

        In lock the pump delivers no net charge. A run near its zero leaves a residual charge on
        the ripple shunt, which relaxes into the integrating plate over the period and adds a
        ripple of its own (about 10 uV for 1 ps of offset, seed 1 at 0.20 V and tt), so it is
        not a ramp. The sums of the setting's last run and of a run at its zero are therefore
        interpolated to zero net charge. A setting balanced from two cycles, or whose last run
        lay within RIPPLE_TRUST of its zero, takes one run as it is.
        """
        setting = self.setting(code, sign)
        root = self.offset(*setting)
        self.last_runs = self.last_runs or {}
        last = self.last_runs.get(setting)
        if last is not None and abs(last[0] - root) <= RIPPLE_TRUST:
            return dict(last[2], at=last[0], zero=root, runs=1)
        charge = self.charges(*setting, root)[0]
        measures = self.measures
        if last is None:
            self.last_runs[setting] = (root, charge, measures)
            return dict(measures, at=root, zero=root, runs=1)
        at, previous, earlier = last
        if charge == previous:
            raise PumpError(f"two runs at code {code} sign {sign:+d} gave one charge")
        weight = previous / (previous - charge)
        found = {name: earlier[name] + weight * (measures[name] - earlier[name]) for name in RIPPLE_MEASURES}
        return dict(measures, **found, at=at + weight * (root - at), zero=root, runs=2)

    def move(self, vctrl):
        """Balance at another vctrl from here on, placing the first run where the last zeros were."""
        self.previous = dict(self.known) or self.previous
        self.known = {}
        self.last_runs = {}
        self.opposite = None
        self.vctrl = float(vctrl)

    def close(self):
        self.session.close()


def balance(header, netlist, folder, vctrl, code, sign, seed=None):
    """Static phase offset (s) at one trim setting, from a session of its own."""
    with BalanceSession(header, netlist, folder, vctrl, seed) as session:
        return session.offset(code, sign)
