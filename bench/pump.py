#!/usr/bin/env python3
# detector and pump bench

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import pump, spice, wave  # noqa: E402


def figure(name, value, run, parts="transistors"):
    print(f"{name} = {value:.4g} ({run}, {parts})", flush=True)


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = pump.header_params(header)["vdd"]
    corner = spice.corner()
    matching = (("low", 0.20), ("mid", vdd / 2), ("high", vdd - 0.20))
    compliance = (("edge_low", 0.15), ("edge_high", vdd - 0.15))
    start = time.time()

    # reset pulse
    print(f"reset: {corner}, ref and fb coincident", flush=True)
    width = pump.reset_pulse(header, netlist, folder / "reset")
    figure("reset_pulse_ps", width * 1e12, "reset")

    # currents over the matching range and at the compliance edges, one walk a sign
    print("currents: code 31 on the up units from vctrl 0.15 V to vdd - 0.15 V, then on the "
          "down units from vdd - 0.20 V to 0.20 V", flush=True)
    rising = compliance[:1] + matching + compliance[1:]
    falling = matching[::-1]
    up_points = dict(zip([label for label, _ in rising],
                         pump.walk(header, netlist, folder / "currents", [v for _, v in rising], +1)))
    down_points = dict(zip([label for label, _ in falling],
                           pump.walk(header, netlist, folder / "currents", [v for _, v in falling], -1)))
    mismatches, trackings, unit_errors = [], [], []
    for label, vctrl in matching + compliance:
        edge = (label, vctrl) in compliance
        run = f"currents at {vctrl:.3f} V"
        got = pump.pump_figures(up_points[label], None if edge else down_points[label], vctrl, vdd)
        icp = 0.5 * (got["up"] + got["down"])
        mismatch = (got["up"] - got["down"]) / icp
        figure(f"up_ua_{label}", got["up"] * 1e6, run)
        figure(f"down_ua_{label}", got["down"] * 1e6, run)
        figure(f"mismatch_pct_{label}", mismatch * 100, run)
        figure(f"tracking_mv_{label}", got["tracking"] * 1e3, run)
        if edge:
            continue
        figure(f"unit_up_ua_{label}", got["unit_up"] * 1e6, run)
        figure(f"unit_down_ua_{label}", got["unit_down"] * 1e6, run)
        figure(f"tdummy_mv_{label}", got["tdummy"] * 1e3, run)
        if label == "mid":
            figure("icp_ua", icp * 1e6, run)
        mismatches.append(mismatch)
        trackings.append(got["tracking"])
        unit_errors += [pump.unit_error(got["unit_up"], icp), pump.unit_error(got["unit_down"], icp)]
    runs = "currents at 0.20 V, vdd/2, vdd - 0.20 V"
    figure("mismatch_pct_worst", wave.worst(mismatches) * 100, runs)
    figure("tracking_mv_worst", wave.worst(trackings) * 1e3, runs)
    figure("unit_error_pct", wave.worst(unit_errors) * 100, runs)

    # pump disabled
    print("off: en low, every up unit enabled, up and dn low", flush=True)
    figure("off_na", pump.off_current(header, netlist, folder / "off", vdd / 2) * 1e9, "off")

    # balance at code 0 over the matching range, one session for all three
    with pump.BalanceSession(header, netlist, folder / "balance", matching[0][1]) as session:
        for label, vctrl in matching:
            print(f"balance: vctrl {vctrl:.3f} V, code 0", flush=True)
            session.move(vctrl)
            offset = session.offset(0, +1)
            figure(f"offset_ps_{label}", offset * 1e12, f"balance at {vctrl:.3f} V")

    print(f"done: {corner} in {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, pump.PumpError, wave.WaveError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)
