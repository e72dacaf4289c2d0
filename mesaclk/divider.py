"""Feedback divider runs and counts"""

from pathlib import Path

import numpy as np

from mesaclk import ring, spice, wave

RELEASE = 0.4e-9
MAX_STEP = 2e-12
PERIODS = 1
FIRST_FB_CYCLES = 12
SUPPLY_RAMP = 100e-12


class CountError(ValueError):
    pass


def swallow_bits(n):
    if not 12 <= n <= 18:
        raise CountError(f"N = {n} is outside 12 to 18")
    return [((n - 12) >> bit) & 1 for bit in range(3)]


def cycles_per_period(clock_edges, fb_edges):
    """Input rising edges in each period between consecutive fb rising edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if clock_edges.size == 0:
        raise CountError("no clock edges")
    if fb_edges.size < 2:
        raise CountError(f"{fb_edges.size} fb edges, a period needs two")
    if fb_edges[0] < clock_edges[0] or fb_edges[-1] > clock_edges[-1]:
        raise CountError("fb edges run outside the clock record")
    counts = wave.count_between(clock_edges, fb_edges[:-1], fb_edges[1:])
    return [int(count) for count in counts]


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


def clock_source(f_clock, vdd):
    """Pulse source with 20 ps edges through two kit inverters and the ring tap."""
    # Use kit cells that the counter already holds, because only those come
    # with the netlist that signoff hands over.
    period = 1.0 / f_clock
    edge = 20e-12
    width = period / 2 - edge
    return "\n".join([
        f"Vsrc src 0 PULSE(0 {vdd:.4f} 150p {edge:.3e} {edge:.3e} {width:.4e} {period:.4e})",
        "Xdrv1 0 vdd src drv1 INVx3_ASAP7_75t_R",
        "Xdrv2 0 vdd drv1 drv2 INVx3_ASAP7_75t_R",
        "Xtap drv2 clk vdd 0 tap",
    ])


def ring_clock(vdd, band=0, headroom=0.15):
    """Loaded ring with vctrl at the top of its compliance range; the tap on p0 is the clock."""
    # The ring's 1.5 fF stand-in for the prescaler stays on tout0 beside the
    # real prescaler, so the clock edge there is a little slower than in the core.
    return "\n".join([ring.loaded_ring(band, f"{vdd - headroom:.4f}"), ring.kick()])


def divider_stage(n, vdd, release=RELEASE, clock_node="clk"):
    """Prescaler, counter, static swallow count, reset release and the fb load."""
    bits = swallow_bits(n)
    lines = [f"Vs{bit} s{bit} 0 {value * vdd:.4f}" for bit, value in enumerate(bits)]
    lines += [
        f"Vrst rstsrc 0 PWL(0 0 {release:.4e} 0 {release + 20e-12:.4e} {vdd:.4f})",
        "Xrst1 0 vdd rstsrc rstb INVx1_ASAP7_75t_R",
        "Xrst2 0 vdd rstb rst_n INVx1_ASAP7_75t_R",
        f"Xpre {clock_node} mc pout vdd 0 prescaler",
        "Xswl pout s0 s1 s2 rst_n fb mc vdd 0 swallow",
        "* detector flip-flop clock and TDC input as the fb load",
        "Xpfdload 0 vdd fb vdd vdd vdd pfdq DFFASRHQNx1_ASAP7_75t_R",
        "Xtdcload1 0 vdd fb tdc1 INVx1_ASAP7_75t_R",
        "Xtdcload2 0 vdd fb tdc2 INVx1_ASAP7_75t_R",
    ]
    return "\n".join(lines)


def deck(header, netlist, n, f_clock, vdd, from_ring=False, periods=PERIODS,
         max_step=MAX_STEP, release=RELEASE, wrdata="divider.txt"):
    """Transient deck of one divider case, clocked from the kit driver or the loaded ring.

    With the ring, f_clock is only the expected frequency that sets the run length.
    """
    step = max_step
    stop = release + (FIRST_FB_CYCLES + periods * n + 2) / f_clock
    if from_ring:
        clock_node = "tout0"
        source = ring_clock(vdd)
    else:
        clock_node = "clk"
        source = f"""* ramp the supply from the all-zero uic state
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})
{clock_source(f_clock, vdd)}"""
    return f"""* divider N = {n} at {f_clock / 1e9:.3f} GHz
.include {header}
.include {netlist}
{source}
{divider_stage(n, vdd, release, clock_node)}
* Nodes held only by leakage (an AND gate of the static swallow decode with an
* input at 0, the ring's disabled bias paths) made the step collapse with the
* default abstol of 1 pA. 100 pA is far below every switching current, and
* rshunt of 1 TOhm gives such nodes a path. A Newton failure at a step of
* 4 ps or more did not always recover in the kit cells (ff, ring cases).
.options method=trap klu abstol=1e-10 rshunt=1e12
.tran {step:.4e} {stop:.4e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wrdata} v({clock_node}) v(pout) v(fb)
.endc
.end
"""


def require_cells(netlist, names):
    text = Path(netlist).read_text().lower()
    missing = [name for name in names if f".subckt {name.lower()} " not in text]
    if missing:
        raise spice.SimError(f"{netlist} lacks {' '.join(missing)}")


def simulate(header, netlist, folder, n, f_clock, name=None, **options):
    """Run one case and return its clock, prescaler and fb rising edges."""
    needed = ["prescaler", "swallow", "tap", "INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]
    from_ring = options.get("from_ring", False)
    if from_ring:
        needed += ["vco", "bias", "phbuf", "sampler"]
    require_cells(netlist, needed)
    vdd = spice.vdd()
    name = name or f"divider_n{n}_{f_clock / 1e9:.2f}g".replace(".", "p")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck(header, netlist, n, f_clock, vdd, wrdata=f"{name}.txt", **options), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt")
    time = data["time"]
    level = vdd / 2
    release = options.get("release", RELEASE)

    # drop the start-up glitches of the uic start
    edges = {}
    for key, node in (("clk", "tout0" if from_ring else "clk"), ("pout", "pout"), ("fb", "fb")):
        found = wave.crossings(time, data[f"v({node})"], level, +1)
        edges[key] = found[found > release]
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
    """Measured input cycles per fb period over several periods."""
    return ratios(simulate(header, netlist, folder, n, f_clock, **options))


def delay(header, netlist, folder, n, f_clock, **options):
    """Mean delay from the input clock edge to the fb rising edge (s)."""
    return fb_delay(simulate(header, netlist, folder, n, f_clock, **options))
