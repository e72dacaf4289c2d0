"""Ten reference cycles of the transistor core, started in lock with a phase step"""

import re
from pathlib import Path

import numpy as np

from mesaclk import spice, wave

ROOT = Path(__file__).resolve().parent.parent
TREF = 4e-9
RAMP = 100e-12
SUPPLY_HELD = {"xcp.vbp", "xbias.cpg"}
RING_START = 200e-12
RELEASE = 2.0e-9


class LockError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def controls(vdd, band, n, trim=0, tsign=1):
    """Static levels of the logic's outputs, as DC sources."""
    levels = {"bias_en": 1, "preset": 0, "hold": 0, "tsign": tsign, "swap": 0, "arm": 0, "clr": 1}
    for bit, value in enumerate(code_bits(band, 4)):
        levels[f"band{bit}"] = value
    for bit, value in enumerate(code_bits(n - 12, 3)):
        levels[f"s{bit}"] = value
    for unit in range(31):
        levels[f"trim{unit}"] = int(unit < trim)
    return "\n".join(f"V{name} {name} 0 {'PWL(0 0 %.3e %.4f)' % (RAMP, vdd) if value else 0}"
                     for name, value in levels.items())


def core_instance():
    trims = " ".join(f"trim{i}" for i in range(31))
    counts = " ".join(f"cnt{i}" for i in range(7))
    phases = " ".join(f"tph{i}" for i in range(8))
    clocks = " ".join(f"ck{i}" for i in range(8))
    return (
        "Xcore ref fb en loop_en bias_en preset hold band0 band1 band2 band3 tsign\n"
        f"+ {trims}\n+ s0 s1 s2 rst_n swap arm clr {counts} ovf {phases}\n"
        f"+ vctrl vc1 {clocks} vdd vss core"
    )


def edge(name, node, vdd, at, rise=20e-12):
    """A logic output stepping high at a given time."""
    return f"V{name} {node} 0 PWL(0 0 {at:.4e} 0 {at + rise:.4e} {vdd:.4f})"


def deck(header, netlist, vdd, band, n, vctrl, stop, ref_first=None, loop_at=None, state="", step=1e-12,
         max_step=3e-12):
    """Core deck: ring started from rest at vctrl, divider released, reference and loop optional.

    abstol is 1 nA, against the 1 pA default: the run then takes four Newton iterations a
    time point instead of twelve, and the smallest current that matters is a 1 uA trim unit.
    The core starts from uic with only the filter plates set, because the dividers and the
    GRO have no operating point that Newton finds from scratch. The supply and the logic's
    high levels ramp up from zero, so that every node starts where uic puts it.
    """
    if ref_first is None:
        reference = f"Vref ref 0 0"
    else:
        reference = (
            f"Vrefsrc refsrc 0 PULSE(0 {vdd:.4f} {ref_first - 15e-12:.5e} 30p 30p {TREF / 2 - 30e-12:.4e} {TREF:.4e})\n"
            "Rref refsrc ref 200"
        )
    loop = "Vloop_en loop_en 0 0" if loop_at is None else edge("loop_en", "loop_en", vdd, loop_at)
    probes = "v(xcore.p0) v(fb) v(ref) v(vctrl) v(vc1) i(vdd)"
    return f"""* mesaclk core, ten reference cycles
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'core.sp'}
.options method=trap reltol=1e-3 abstol=1e-9 rshunt=1e12 klu
Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd:.4f})
Vss vss 0 0
{controls(vdd, band, n)}
{edge("en", "en", vdd, RING_START)}
{edge("rst_n", "rst_n", vdd, RELEASE)}
{loop}
{reference}
{core_instance()}
.ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}
{state}
.control
set wr_singlescale
set wr_vecnames
tran {step:.3e} {stop:.4e} 0 {max_step:.3e} uic
wrdata core.txt {probes}
.endc
.end
"""


def core_state(pump_lines, vdd):
    """The pump's and bias's settled node voltages, moved into the core.

    The pump's servo settles over tens of nanoseconds from a cold start, far longer than the
    run, so its operating point from a pump-only deck is set by .ic. The servo node and the
    gate of the bias's pump current source hang on capacitors to vdd, so they ride up with the
    supply ramp: their values are given less vdd, or they would start above the supply with
    their sources off.
    """
    lines = []
    for line in pump_lines.splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line.strip())
        if not match:
            raise LockError(f"unreadable pump state line: {line!r}")
        name, value = match.groups()
        if name in SUPPLY_HELD:
            lines.append(f".ic v(xcore.{name})={float(value) - vdd:.6e}")
        elif name.startswith(("xcp.", "xbias.")):
            lines.append(f".ic v(xcore.{name})={value}")
        elif name == "ibias":
            lines.append(f".ic v(xcore.icp)={value}")
    if not any(".xcp." in line for line in lines):
        raise LockError("the pump state holds no node of the pump")
    return "\n".join(lines)


def run_core(folder, name, text):
    spice.run(text, folder, name)
    return spice.read_wrdata(Path(folder) / "core.txt")


def ring_edges(data, vdd, start=0.0):
    edges = wave.crossings(data["time"], data["v(xcore.p0)"], vdd / 2, +1)
    return edges[edges >= start]


def cycles_per_period(osc_edges, fb_edges):
    """Oscillator edges in each feedback period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise LockError("fewer than two feedback edges")
    return wave.count_between(osc_edges, fb_edges[:-1], fb_edges[1:])


def phase_errors(ref_edges, fb_edges):
    """fb minus ref at each reference edge that has a feedback edge near it."""
    errors = wave.pair_edges(ref_edges, fb_edges)
    return errors[np.abs(errors) < TREF / 4]


def correction_ok(errors, vctrl_start, vctrl_end):
    """The loop pulls fb toward ref: a lagging fb raises vctrl and the error shrinks.

    vctrl_start and vctrl_end bracket the first reaction (the bench reads the integrating
    plate before the step and two cycles after it), because a type II loop returns vctrl to
    where it started once the phase error is gone.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3:
        raise LockError("too few phase errors to judge the correction")
    if abs(errors[-1]) >= abs(errors[0]):
        return False
    return np.sign(vctrl_end - vctrl_start) == np.sign(errors[0])
