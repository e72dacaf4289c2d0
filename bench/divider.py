"""Divider bench"""

import argparse
import resource
import sys

import numpy as np

from mesaclk import divider, spice

F_REF = 250e6
DELAY_N = 16
RING_RATIOS = (12, 18)

# Sets only the run length of the ring run. Band 0 must top the specification's
# 4.5 GHz at every corner, so at least one full fb period is always simulated.
RING_GUESS = 4.5e9


def child_seconds():
    """User CPU time of the finished ngspice runs."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def report(label, n, edges, started):
    """Print one divider's counts and return (wrong periods, measured clock frequency)."""
    counts = divider.ratios(edges)
    wrong = divider.wrong_periods(counts, n)
    clock = edges["clk"][edges["clk"] >= edges["fb"][0]]
    f_measured = (clock.size - 1) / (clock[-1] - clock[0])
    verdict = "right" if wrong == 0 else f"WRONG in {wrong} of {len(counts)} periods"
    first = int(np.searchsorted(edges["pout"], edges["fb"][0]))
    print(f"case {label}: N {n}, clock {f_measured / 1e9:.3f} GHz, counts {' '.join(map(str, counts))}, "
          f"{verdict}, first fb on prescaler edge {first} after release, {child_seconds() - started:.0f} core-s",
          flush=True)
    return wrong, f_measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tight", action="store_true",
                        help="1 ps steps and default tolerances, to hold the bench's own settings once")
    args = parser.parse_args(argv)
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    settings = divider.TIGHT if args.tight else None
    if args.tight:
        steps = "steps 1 ps, default tolerances"
    else:
        steps = f"steps {divider.DRIVEN['maxstep'] * 1e12:g} and {divider.RING['maxstep'] * 1e12:g} ps"
    print(f"divider: corner {corner}, {divider.PERIODS} fb period a case, {steps}", flush=True)
    wrong_cases = 0
    failed = []
    delay_ps = None
    top_ghz = []

    # each ratio at its own output frequency, from the sine source
    for n in range(12, 19):
        label = f"own_n{n}"
        started = child_seconds()
        try:
            edges = divider.simulate(header, netlist, folder, n, n * F_REF, name=label, settings=settings)
            wrong, _ = report(label, n, edges, started)
            if n == DELAY_N:
                delay_ps = divider.fb_delay(edges) * 1e12
                print(f"case {label}: clock edge to fb rising edge {delay_ps:.1f} ps", flush=True)
        except (spice.SimError, divider.CountError) as error:
            print(f"case {label}: failed, {error}", flush=True)
            failed.append(label)
            continue
        wrong_cases += wrong > 0

    # top of band 0, both ratios on one loaded ring, counted in ring edges
    label = "band0_top"
    started = child_seconds()
    try:
        both = divider.simulate_ring(header, netlist, folder, RING_RATIOS, RING_GUESS, name=label,
                                     settings=settings)
        for n, edges in zip(RING_RATIOS, both):
            wrong, f_measured = report(f"{label}_n{n}", n, edges, started)
            wrong_cases += wrong > 0
            top_ghz.append(f_measured / 1e9)
    except (spice.SimError, divider.CountError) as error:
        print(f"case {label}: failed, {error}", flush=True)
        failed.append(label)

    if failed:
        print(f"divider: {len(failed)} cases could not run: {' '.join(failed)}", file=sys.stderr)
        return 1
    run = f"divider bench at {corner}" + (", tight run" if args.tight else "")
    print(f"wrong_ratios = {wrong_cases} ({run}, N 12 to 18 at N x 250 MHz and N 12, 18 at the top of band 0, "
          f"transistors)")
    print(f"band0_top_ghz = {np.min(top_ghz):.3f} ({run}, ring band 0 at vctrl = vdd - "
          f"{divider.RING_HEADROOM:g} V, transistors)")
    print(f"divider_delay_ps = {delay_ps:.1f} ({run}, N {DELAY_N} at 4 GHz, transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
