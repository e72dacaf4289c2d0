#!/usr/bin/env python3
# detector and pump bench

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mesaclk import pump, spice  # noqa: E402


def figure(name, value, run):
    print(f"{name} = {value:.4g} ({run}, transistors)", flush=True)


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

    # currents over the matching range and at the compliance edges
    worst_mismatch = 0.0
    worst_tracking = 0.0
    for label, vctrl in matching + compliance:
        print(f"currents: vctrl {vctrl:.3f} V", flush=True)
        run = f"currents_{label}"
        got = pump.currents(header, netlist, folder / run, vctrl)
        mismatch = (got["up"] - got["down"]) / (0.5 * (got["up"] + got["down"]))
        figure(f"up_ua_{label}", got["up"] * 1e6, run)
        figure(f"down_ua_{label}", got["down"] * 1e6, run)
        figure(f"mismatch_pct_{label}", mismatch * 100, run)
        figure(f"unit_ua_{label}", got["unit"] * 1e6, run)
        figure(f"tracking_mv_{label}", got["tracking"] * 1e3, run)
        if (label, vctrl) in matching:
            worst_mismatch = max(worst_mismatch, abs(mismatch))
            worst_tracking = max(worst_tracking, abs(got["tracking"]))
    figure("mismatch_pct_worst", worst_mismatch * 100, "currents_low, _mid, _high")
    figure("tracking_mv_worst", worst_tracking * 1e3, "currents_low, _mid, _high")

    # pump disabled
    print("off: en low, every unit on, up and dn low", flush=True)
    figure("off_na", pump.off_current(header, netlist, folder / "off", vdd / 2) * 1e9, "off")

    # balance at code 0 over the matching range
    for label, vctrl in matching:
        print(f"balance: vctrl {vctrl:.3f} V, code 0", flush=True)
        run = f"balance_{label}"
        offset = pump.balance(header, netlist, folder / run, vctrl, 0, +1)
        figure(f"offset_ps_{label}", offset * 1e12, run)

    print(f"done: {corner} in {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, pump.PumpError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)
