"""Divider bench"""

import sys
import time

import numpy as np

from mesaclk import divider, spice

F_REF = 250e6
DELAY_N = 16

# Sets only the run length of a ring case. It sits below every band-0 top
# expected, so that at least one full fb period is always simulated.
RING_GUESS = 4.0e9


def run_case(header, netlist, folder, n, f_clock, label, **options):
    """Simulate one case, print its counts and return (wrong periods, edges)."""
    start = time.time()
    edges = divider.simulate(header, netlist, folder, n, f_clock, name=label, **options)
    counts = divider.ratios(edges)
    wrong = divider.wrong_periods(counts, n)
    clock = edges["clk"][edges["clk"] >= edges["fb"][0]]
    f_measured = (clock.size - 1) / (clock[-1] - clock[0])
    verdict = "right" if wrong == 0 else f"WRONG in {wrong} of {len(counts)} periods"
    first = int(np.searchsorted(edges["pout"], edges["fb"][0]))
    print(f"case {label}: N {n}, clock {f_measured / 1e9:.3f} GHz, counts {' '.join(map(str, counts))}, "
          f"{verdict}, first fb on prescaler edge {first} after release, {time.time() - start:.0f} s", flush=True)
    return wrong, edges, f_measured


def main():
    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    print(f"divider: corner {corner}, {divider.PERIODS} fb period a case from the kit driver, "
          f"step {divider.MAX_STEP * 1e12:.0f} ps", flush=True)
    wrong_cases = 0
    failed = []
    delay_ps = None
    top_ghz = []

    # each ratio at its own output frequency, from the kit inverter driver
    for n in range(12, 19):
        label = f"own_n{n}"
        try:
            wrong, edges, _ = run_case(header, netlist, folder, n, n * F_REF, label)
            if n == DELAY_N:
                delay_ps = divider.fb_delay(edges) * 1e12
                print(f"case {label}: clock edge to fb rising edge {delay_ps:.1f} ps", flush=True)
        except (spice.SimError, divider.CountError) as error:
            print(f"case {label}: failed, {error}", flush=True)
            failed.append(label)
            continue
        wrong_cases += wrong > 0

    # top of band 0, clocked by the loaded ring through its tap
    for n in (12, 18):
        label = f"band0_top_n{n}"
        try:
            wrong, _, f_measured = run_case(header, netlist, folder, n, RING_GUESS, label, from_ring=True)
        except (spice.SimError, divider.CountError) as error:
            print(f"case {label}: failed, {error}", flush=True)
            failed.append(label)
            continue
        wrong_cases += wrong > 0
        top_ghz.append(f_measured / 1e9)

    if failed:
        print(f"divider: {len(failed)} cases could not run: {' '.join(failed)}", file=sys.stderr)
        return 1
    run = f"divider bench at {corner}"
    print(f"wrong_ratios = {wrong_cases} ({run}, N 12 to 18 at N x 250 MHz and N 12, 18 at the top of band 0, transistors)")
    print(f"band0_top_ghz = {np.min(top_ghz):.3f} ({run}, ring band 0 at vctrl = vdd - 0.15 V, transistors)")
    print(f"divider_delay_ps = {delay_ps:.1f} ({run}, N {DELAY_N} at 4 GHz, transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
