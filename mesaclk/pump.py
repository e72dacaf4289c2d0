"""Phase detector and charge pump benches"""

import re
from pathlib import Path

import numpy as np

from mesaclk import mismatch, spice, wave

PERIOD = 4e-9
TRIMS = 31
EDGE = 30e-12

# Kit flip-flops stall ngspice's step control when the step may grow past a few ps, so every
# run here holds the step at STEP. Trapezoidal integration rings on the kit cells' tiny
# extracted RC sections above 2 ps and then gives up at the fast corner, so these runs use gear.
STEP = 3e-12
METHOD = "gear"

# The reset pulse reads 3 ps long at STEP, so its own run takes 1 ps steps.
RESET_STEP = 1e-12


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


def overlaps(time, up, dn, level):
    """Width of each interval in which up and dn are both above level."""
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(dn, dtype=float))
    rises = wave.crossings(time, both, level, +1)
    falls = wave.crossings(time, both, level, -1)
    if rises.size == 0:
        raise PumpError("up and dn never overlap")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        widths.append(later[0] - rise)
    if not widths:
        raise PumpError("no overlap ends inside the run")
    return np.asarray(widths)


# decks

def _bias(netlist_text):
    """Bias lines for the pump's ibias pin, and the bias instance if the netlist has the block."""
    if re.search(r"^\s*\.subckt\s+bias\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        dut = "Xbias vdd 0 0 vctrl vc1 ibias ivco vdd vdd 0 bias\n"
        fixed = "Nvload ivco ivco vdd vdd pmos_lvt nfin=20\n"
        return fixed, dut
    # Until the bias block is listed, a resistor from vdd into a diode stands in for it.
    fixed = (
        "Rbias vdd nbias {43k*rspread}\n"
        "Nbdio nbias nbias 0 0 nmos_lvt nfin=4\n"
        "Nbout ibias nbias 0 0 nmos_lvt nfin=4\n"
    )
    return fixed, ""


def _trim_pins(code, on="vdd"):
    if not 0 <= code <= TRIMS:
        raise PumpError(f"trim code {code} is outside 0 to {TRIMS}")
    return " ".join(on if k < code else "0" for k in range(TRIMS))


def _driver(name, source, out):
    return (
        f"X{name}1 0 vdd {source} {name}_m INVx1_ASAP7_75t_R\n"
        f"X{name}2 0 vdd {name}_m {out} INVx1_ASAP7_75t_R\n"
    )


def _deck(title, header, netlist, folder, name, fixed, dut, control, seed):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    bias_fixed, bias_dut = _bias(netlist_text)
    dut = dut + bias_dut
    include = Path(netlist).resolve()
    if seed is not None:
        netlist_text, dut = mismatch.apply(netlist_text, dut, seed)
        include = folder / f"{name}.netlist.sp"
        include.write_text(netlist_text)
    return (
        f"* {title}\n"
        f".include {Path(header).resolve()}\n"
        f".include {include}\n"
        "Vdd vdd 0 {vdd}\n"
        + bias_fixed + fixed + dut
        + f".options method={METHOD}\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\n" + control + "quit\n.endc\n.end\n"
    )


# The servo and the two followers are high-gain loops, and ngspice's gmin stepping through them
# meets a singular matrix at some corners before it finds the solution. Decks that need an
# operating point therefore take it from a 200 ns settling transient (optran), which left vbp
# within 0.1 mV of the gmin-stepped result where both worked. Such a deck must hold no slow node
# of its own (the filter's R C1 is 80 ns), so the filter is left out and vctrl is held by a source.
OPTRAN = "optran 0 0 0 100p 200n 0\n"

# Decks without the filter hold the bias block's vc1 pin at vctrl.
PLATE = "Rplate vc1 vctrl 1k\n"


def currents(header, netlist, folder, vctrl, seed=None):
    """Up, down and unit current (A) at a held vctrl, and the idle dummy-node error (V).

    The pump idles with both currents in the dummy branch. Both switches are then closed
    together (as in the reset pulse) to read up - down, the trims are enabled on the up side and
    both switches closed again to read 31 units, and last up alone is closed to read up.
    """
    params = header_params(header)
    fixed = (
        f"Vout vctrl 0 {vctrl}\n" + PLATE
        + "Vsu su 0 pwl(0 0 0.2n 0 0.23n {vdd} 0.6n {vdd} 0.63n 0 2.5n 0 2.53n {vdd} 2.9n {vdd} 2.93n 0"
        " 3.5n 0 3.53n {vdd} 3.85n {vdd} 3.88n 0)\n"
        "Vsd sd 0 pwl(0 0 0.2n 0 0.23n {vdd} 0.6n {vdd} 0.63n 0 2.5n 0 2.53n {vdd} 2.9n {vdd} 2.93n 0"
        " 4.5n 0 4.53n {vdd} 4.85n {vdd} 4.88n 0)\n"
        "Vtrim tall 0 pwl(0 0 1.0n 0 1.05n {vdd})\n"
        + "Xdu1 0 vdd su upb INVx1_ASAP7_75t_R\nXdu2 0 vdd upb up INVx1_ASAP7_75t_R\n"
        + "Xdd1 0 vdd sd dnb INVx1_ASAP7_75t_R\nXdd2 0 vdd dnb dn INVx1_ASAP7_75t_R\n"
    )
    dut = f"Xcp up upb dn dnb vdd vdd {_trim_pins(TRIMS, 'tall')} ibias vctrl vdd 0 cp\n"
    control = (
        f"tran {STEP:.3e} 5n 0 {STEP:.3e}\n"
        "meas tran dummy_err avg v(xcp.dummy) from=0.05n to=0.18n\n"
        "meas tran net0 avg i(vout) from=0.4n to=0.6n\n"
        "meas tran net31 avg i(vout) from=2.7n to=2.9n\n"
        "meas tran up31 avg i(vout) from=3.7n to=3.85n\n"
        "meas tran dn31 avg i(vout) from=4.7n to=4.85n\n"
    )
    name = f"currents_{vctrl:.3f}"
    deck = _deck(f"pump currents at {vctrl:.3f} V", header, netlist, folder, name, fixed, dut, OPTRAN + control, seed)
    log = spice.run(deck, folder, name)
    got = spice.measures(log, ["dummy_err", "net0", "net31", "up31", "dn31"])
    unit = (got["net31"] - got["net0"]) / TRIMS
    up = got["up31"] - TRIMS * unit
    down = up - got["net0"]
    if not (up > 0 and got["dn31"] < 0 and unit > 0):
        raise PumpError(f"pump currents have the wrong sign at {vctrl} V: {got}")
    return {
        "up": up,
        "down": down,
        "down_alone": -got["dn31"],
        "unit": unit,
        "tracking": got["dummy_err"] - vctrl,
        "vdd": params["vdd"],
    }


def off_current(header, netlist, folder, vctrl, seed=None):
    """Current (A) into vctrl with en low, every unit on and up and dn low, as the PFD holds them."""
    fixed = (
        f"Vout vctrl 0 {vctrl}\n" + PLATE
        + "Xdu1 0 vdd 0 upb INVx1_ASAP7_75t_R\nXdu2 0 vdd upb up INVx1_ASAP7_75t_R\n"
        "Xdd1 0 vdd 0 dnb INVx1_ASAP7_75t_R\nXdd2 0 vdd dnb dn INVx1_ASAP7_75t_R\n"
    )
    dut = f"Xcp up upb dn dnb 0 vdd {_trim_pins(TRIMS)} ibias vctrl vdd 0 cp\n"
    control = f"tran {STEP:.3e} 1n 0 {STEP:.3e}\nmeas tran off avg i(vout) from=0.5n to=1n\n"
    deck = _deck(f"pump off at {vctrl:.3f} V", header, netlist, folder, "off", fixed, dut, OPTRAN + control, seed)
    return abs(spice.measures(spice.run(deck, folder, "off"), ["off"])["off"])


def _loop_parts(code, sign):
    trims = _trim_pins(code)
    tsign = "vdd" if sign > 0 else "0"
    fixed = (
        _driver("dr", "sref", "ref") + _driver("df", "sfb", "fb")
        + "Ven pen 0 pwl(0 0 0.3n 0 0.33n {vdd})\n"
    )
    dut = (
        "Xpfd ref fb pen up upb dn dnb vdd 0 pfd\n"
        f"Xcp up upb dn dnb vdd {tsign} {trims} ibias vctrl vdd 0 cp\n"
        "Xlpf vctrl vc1 0 lpf\n"
    )
    return fixed, dut


# Reset held, clocks low: the state that the PFD and its drivers start from.
PFD_START = {
    "up": 0, "dn": 0, "upb": 1, "dnb": 1, "ref": 0, "fb": 0, "dr_m": 1, "df_m": 1,
    "xpfd.qnu": 1, "xpfd.qnd": 1, "xpfd.qu": 0, "xpfd.qd": 0, "xpfd.both": 1, "xpfd.rstn": 0,
    "xpfd.ub1": 0, "xpfd.db1": 0, "xpfd.ut": 1, "xpfd.dt": 1,
    **{f"xpfd.d{k}": k % 2 == 0 for k in range(1, 11)},
}


def pump_state(header, netlist, folder, vctrl, code, sign, seed=None):
    """Node voltages of the idle pump (with its bias) held at vctrl, as .ic lines.

    The kit flip-flop has no operating point at the fast corner, so runs with the PFD start
    from uic, and this operating point of the pump alone supplies its settled servo and bias.
    """
    params = header_params(header)
    tsign = "vdd" if sign > 0 else "0"
    fixed = f"Vout vctrl 0 {vctrl}\n" + PLATE
    dut = f"Xcp 0 vdd 0 vdd vdd {tsign} {_trim_pins(code)} ibias vctrl vdd 0 cp\n"
    control = "op\nwrdata state.txt all\n"
    deck = _deck(f"pump state at {vctrl:.3f} V", header, netlist, folder, "state", fixed, dut, OPTRAN + control, seed)
    spice.run(deck, folder, "state")
    data = spice.read_wrdata(Path(folder) / "state.txt")
    nodes = {name: float(value[0]) for name, value in data.items() if "#" not in name and name != "time"}
    for name in ("xcp.vbp", "xcp.vbn", "xcp.dummy", "ibias"):
        if name not in nodes:
            raise PumpError(f"pump state lacks node {name}")
    nodes["vdd"] = params["vdd"]
    nodes["vctrl"] = vctrl
    nodes["vc1"] = vctrl
    nodes.update({name: params["vdd"] * float(high) for name, high in PFD_START.items()})
    lines = [f".ic v({name})={value:.6e}" for name, value in nodes.items()]
    return "\n".join(lines) + "\n"


def reset_pulse(header, netlist, folder, vctrl=None, seed=None):
    """Overlap of up and dn (s) with ref and fb coincident, the PFD driving the pump."""
    params = header_params(header)
    vctrl = params["vdd"] / 2 if vctrl is None else vctrl
    fixed, dut = _loop_parts(0, +1)
    fixed += (
        f"Vref sref 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} 2n {PERIOD})\n"
        f"Vfb sfb 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} 2n {PERIOD})\n"
        + pump_state(header, netlist, folder, vctrl, 0, +1, seed)
    )
    control = f"tran {RESET_STEP:.3e} 6n 0 {RESET_STEP:.3e} uic\nwrdata reset.txt v(up) v(dn)\n"
    deck = _deck("reset pulse", header, netlist, folder, "reset", fixed, dut, control, seed)
    spice.run(deck, folder, "reset")
    data = spice.read_wrdata(Path(folder) / "reset.txt")
    widths = overlaps(data["time"], data["v(up)"], data["v(dn)"], params["vdd"] / 2)
    if widths.size < 2:
        raise PumpError(f"expected two reset pulses, found {widths.size}")
    return float(widths[-1])


def charge_run(header, netlist, folder, vctrl, code, sign, offsets, seed=None, name="balance", state=None):
    """Net charge (C) of one reference cycle at each fb - ref offset, in one run.

    The PFD leaves reset 0.7 ns before the first edge. The plates are read 0.1 ns before the
    first reference edge and 1 ns before each later one.
    """
    params = header_params(header)
    offsets = [float(o) for o in offsets]
    if not offsets or any(abs(o) > PERIOD / 4 for o in offsets):
        raise PumpError("offsets must be given and lie within a quarter period")
    fixed, dut = _loop_parts(code, sign)
    start = 1e-9
    edges = [start + PERIOD * k for k in range(len(offsets))]
    delays = offsets
    ref_pwl = []
    fb_pwl = []
    for edge, delay in zip(edges, delays):
        ref_pwl.append((edge, edge + EDGE, edge + PERIOD / 2, edge + PERIOD / 2 + EDGE))
        fb_pwl.append((edge + delay, edge + delay + EDGE, edge + delay + PERIOD / 2, edge + delay + PERIOD / 2 + EDGE))

    def pwl(points):
        text = ["0 0"]
        for rise, top, fall, bottom in points:
            text.append(f"{rise:.6e} 0 {top:.6e} {{vdd}} {fall:.6e} {{vdd}} {bottom:.6e} 0")
        return " ".join(text)

    fixed += (
        f"Vref sref 0 pwl({pwl(ref_pwl)})\n"
        f"Vfb sfb 0 pwl({pwl(fb_pwl)})\n"
        + (state or pump_state(header, netlist, folder, vctrl, code, sign, seed))
    )
    quiet = [start - 0.1e-9] + [edge + PERIOD - 1e-9 for edge in edges]
    stop = quiet[-1] + 0.05e-9
    control = f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic\n"
    names = []
    for k, instant in enumerate(quiet):
        control += f"meas tran va{k} find v(vctrl) at={instant:.6e}\n"
        control += f"meas tran vb{k} find v(vc1) at={instant:.6e}\n"
        names += [f"va{k}", f"vb{k}"]
    deck = _deck(f"pump balance at {vctrl:.3f} V", header, netlist, folder, name, fixed, dut, control, seed)
    log = spice.run(deck, folder, name)
    got = spice.measures(log, names)
    va = [got[f"va{k}"] for k in range(len(quiet))]
    vb = [got[f"vb{k}"] for k in range(len(quiet))]
    _, c1, c2 = spice.filter_values(Path(netlist).read_text(), params["rspread"], params["cspread"])
    charges = cycle_charges(va, vb, c1, c2)
    return np.asarray(offsets), charges


def balance(header, netlist, folder, vctrl, code, sign, seed=None, offsets=(-20e-12, 20e-12)):
    """Static phase offset (s): the fb - ref edge time at which the pump delivers no net charge.

    Positive means the fb edge arrives after the ref edge in lock. A larger up current, or trim
    units on the up side (sign +1), moves it negative. A crossing outside the first span gets
    one more run centred on it.
    """
    offsets = np.asarray(offsets, dtype=float)
    state = pump_state(header, netlist, folder, vctrl, code, sign, seed)
    sampled, charges = charge_run(header, netlist, folder, vctrl, code, sign, offsets, seed, "balance", state)
    root, _ = zero_offset(sampled, charges, reach=4.0)
    if offsets.min() <= root <= offsets.max():
        return root
    moved = offsets - offsets.mean() + root
    sampled, charges = charge_run(header, netlist, folder, vctrl, code, sign, moved, seed, "balance2", state)
    root, _ = zero_offset(sampled, charges, reach=1.0)
    return root
