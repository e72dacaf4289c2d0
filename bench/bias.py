#!/usr/bin/env python3
"""Bias and preset bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mesaclk import spice  # noqa: E402
from mesaclk import bias as measure  # noqa: E402
from mesaclk import mismatch  # noqa: E402
from mesaclk import wave  # noqa: E402

SOURCE_OHMS = 300
EDGE = 20e-12
START = 2e-9
SETTLE_SPAN = 20e-9
CURRENT_BAND = 0.01
PRESET_SPAN = 150e-9
PRESET_BAND = 5e-3
PROBE_CURRENT = 20e-6
PULL_OHMS = 70e6
HOLD_SPAN = 3e-6
HOLD_START = 0.20
MATCHING_MARGIN = 0.20
# Start the preset runs 1 mV inside the rails. A plate held exactly at a rail leaves the
# off driver with no conductance at its drain, and the operating point then reports a
# singular matrix at some corners.
RAIL_OFFSET = 1e-3
SEEDS = range(1, 11)


# Convergence aids, tried in order. Large off drivers leave an internal drain node
# with almost no conductance, and gmin stepping then prints a singular matrix warning
# before it converges. Which aid avoids it changes with the corner, so a run that
# prints the warning is repeated with the next aid, and fails when none is left.
AIDS = ["rshunt=1e10", "itl1=1000", "gminsteps=0"]


def deck(header, netlist, title, body, control, aid):
    # Integrate with gear. Under trap the ammeter currents alternate from one time
    # point to the next (9.6 and 10.5 uA about a true 10.07 uA at tt).
    options = f".options method=gear {aid}"
    lines = [f"* {title}", f".include {header}", f".include {netlist}", options, ""]
    lines += body
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(header, netlist, folder, name, title, body, control):
    """Run a deck with the first convergence aid that gives a clean log."""
    for index, aid in enumerate(AIDS):
        try:
            return spice.run(deck(header, netlist, title, body, control, aid), folder, name)
        except spice.SimError as error:
            if "singular matrix" not in str(error) or index == len(AIDS) - 1:
                raise
            print(f"retry: {name} warned of a singular matrix with {aid}, next {AIDS[index + 1]}", flush=True)


def control_inputs(en, preset, hold):
    """Logic inputs from sources through a real resistance, each a level or a rise at START."""
    lines = []
    for name, level in (("en", en), ("preset", preset), ("hold", hold)):
        if level == "rise":
            source = f"pwl(0 0 {START:g} 0 {START + EDGE:g} {{vdd}})"
        else:
            source = "{vdd}" if level else "0"
        lines += [f"V{name} {name}_src 0 {source}", f"R{name} {name}_src {name} {SOURCE_OHMS}"]
    return lines


def loads():
    """Consumer diodes on their own supply, each through an ammeter."""
    return [
        "Vload vload 0 {vdd}",
        "Vmcp icp cp_diode 0",
        "Xcp_diode cp_diode 0 cp_diode $ the pump's input diode",
        "Vmvco vco_diode ivco 0",
        "Nvco vco_diode vco_diode vload vload pmos_lvt nfin=4 $ ring input diode, as in the ring",
        "Vmtdc vload itdc 0 $ parked on vdd as in the core",
    ]


def run_settle(header, netlist, folder, vdd):
    print("run: settle, en rises with loaded outputs", flush=True)
    body = ["Vdd vdd 0 {vdd}"] + control_inputs("rise", 0, 0) + loads() + [
        "Xb en preset hold vctrl vc1 icp ivco itdc vdd 0 bias",
        "Xf vctrl vc1 0 lpf",
        ".ic v(vctrl)={vdd/2} v(vc1)={vdd/2}",
    ]
    control = [f"tran 1p {START + SETTLE_SPAN:g}", "wrdata settle.txt i(vmcp) i(vmvco) i(vmtdc) i(vdd)"]
    simulate(header, netlist, folder, "settle", "bias settle", body, control)
    data = spice.read_wrdata(folder / "settle.txt")
    time = data["time"]
    figures = {}
    settle = 0.0
    for name, vector in (("icp", "i(vmcp)"), ("ivco", "i(vmvco)"), ("itdc", "i(vmtdc)")):
        final = measure.final_value(time, data[vector], 5e-9)
        figures[f"{name}_ua"] = final * 1e6
        settle = max(settle, measure.settle_time(time, data[vector], START, final, CURRENT_BAND * abs(final)))
    figures["settle_ns"] = settle * 1e9
    figures["active_uw"] = -vdd * measure.final_value(time, data["i(vdd)"], 5e-9) * 1e6
    return figures


def run_preset(header, netlist, folder, vdd, start_level, name, en=1):
    print(f"run: {name}, both plates from {start_level:g} V", flush=True)
    body = ["Vdd vdd 0 {vdd}"] + control_inputs(en, "rise", 0) + loads() + [
        "Xb en preset hold vctrl vc1 icp ivco itdc vdd 0 bias",
        "Xf vctrl vc1 0 lpf",
        f".ic v(vctrl)={start_level:g} v(vc1)={start_level:g}",
    ]
    control = [f"tran 10p {START + PRESET_SPAN:g}", f"wrdata {name}.txt v(vctrl) v(vc1) i(vdd)"]
    simulate(header, netlist, folder, name, f"bias {name}", body, control)
    data = spice.read_wrdata(folder / f"{name}.txt")
    time = data["time"]
    worst = 0.0
    finals = {}
    for plate in ("vctrl", "vc1"):
        trace = data[f"v({plate})"]
        finals[plate] = measure.final_value(time, trace, 5e-9)
        worst = max(worst, measure.settle_time(time, trace, START, finals[plate], PRESET_BAND))
    power = -vdd * measure.final_value(time, data["i(vdd)"], 5e-9) * 1e6
    return worst * 1e9, finals, power


def run_resistance(header, netlist, folder, seed=None):
    """Small-signal resistance of each preset driver and its free voltage."""
    body = ["Vdd vdd 0 {vdd}"] + control_inputs(1, 1, 0) + loads() + [
        "Xb en preset hold vctrl vc1 icp ivco itdc vdd 0 bias",
        "Ivctrl 0 vctrl 0",
        "Ivc1 0 vc1 0",
    ]
    name = "rout"
    if seed is not None:
        name = f"rout_seed{seed}"
        text, instances = mismatch.apply(Path(netlist).read_text(), "\n".join(body), seed)
        netlist = folder / f"{name}.cells.sp"
        netlist.write_text(text)
        body = instances.splitlines()
    control = ["op", "let icp_op = i(vmcp)", "let ivco_op = i(vmvco)", "print icp_op ivco_op"]
    for plate in ("vctrl", "vc1"):
        for sign, label in ((1, "plus"), (-1, "minus")):
            control += [
                f"alter I{plate} dc={sign * PROBE_CURRENT:g}",
                "op",
                f"let {plate}_{label} = v({plate})",
                f"print {plate}_{label}",
            ]
        control.append(f"alter I{plate} dc=0")
    log = simulate(header, netlist, folder, name, "bias preset resistance", body, control)
    names = [f"{p}_{s}" for p in ("vctrl", "vc1") for s in ("plus", "minus")]
    values = spice.measures(log, names + ["icp_op", "ivco_op"])
    resistance = {
        plate: measure.output_resistance(values[f"{plate}_plus"], values[f"{plate}_minus"], PROBE_CURRENT)
        for plate in ("vctrl", "vc1")
    }
    free = {plate: 0.5 * (values[f"{plate}_plus"] + values[f"{plate}_minus"]) for plate in ("vctrl", "vc1")}
    currents = {"icp": values["icp_op"], "ivco": values["ivco_op"]}
    return resistance, free, currents


def run_release(header, netlist, folder, vdd):
    levels = [MATCHING_MARGIN, vdd / 2, vdd - MATCHING_MARGIN]
    print("run: release, preset low, plates forced across the matching range", flush=True)
    body = ["Vdd vdd 0 {vdd}"] + control_inputs(1, 0, 0) + loads() + [
        "Xb en preset hold vctrl vc1 icp ivco itdc vdd 0 bias",
        "Vfvctrl vctrl 0 0",
        "Vfvc1 vc1 0 0",
    ]
    control = []
    names = []
    for index, level in enumerate(levels):
        control += [f"alter Vfvctrl dc={level:g}", f"alter Vfvc1 dc={level:g}", "op"]
        for plate in ("vctrl", "vc1"):
            name = f"leak_{plate}_{index}"
            control += [f"let {name} = i(vf{plate})", f"print {name}"]
            names.append(name)
    log = simulate(header, netlist, folder, "release", "bias release", body, control)
    values = spice.measures(log, names)
    return wave.worst(list(values.values()))


def run_standby(header, netlist, folder, vdd):
    print("run: standby, en low and hold high, a few nA pulling each plate", flush=True)
    body = ["Vdd vdd 0 {vdd}"] + control_inputs(0, 0, 1) + loads() + [
        "Xb en preset hold vctrl vc1 icp ivco itdc vdd 0 bias",
        "Xf vctrl vc1 0 lpf",
        f"Rpull_vctrl vctrl 0 {PULL_OHMS:g}",
        f"Rpull_vc1 vc1 0 {PULL_OHMS:g}",
    ]
    control = [
        "op",
        "let standby_supply = -i(vdd)",
        "let standby_load = -i(vload)",
        "let hold_vctrl = v(vctrl)",
        "let hold_vc1 = v(vc1)",
        "print standby_supply standby_load hold_vctrl hold_vc1",
    ]
    log = simulate(header, netlist, folder, "standby", "bias standby", body, control)
    values = spice.measures(log, ["standby_supply", "standby_load", "hold_vctrl", "hold_vc1"])

    print(f"run: hold, plates released from {HOLD_START:g} V for {HOLD_SPAN * 1e6:g} us", flush=True)
    body.append(f".ic v(vctrl)={HOLD_START:g} v(vc1)={HOLD_START:g}")
    control = [f"tran 1n {HOLD_SPAN:g}", "wrdata hold.txt v(vctrl) v(vc1)"]
    simulate(header, netlist, folder, "hold", "bias hold", body, control)
    data = spice.read_wrdata(folder / "hold.txt")
    held = {plate: float(data[f"v({plate})"][-1]) for plate in ("vctrl", "vc1")}
    return values, held


def main():
    header, netlist, folder = spice.signoff_env()
    vdd = spice.vdd()
    corner = spice.corner()
    folder = Path(folder)
    print(f"bench: bias at {corner}, vdd {vdd:g} V", flush=True)

    lines = []
    settle = run_settle(header, netlist, folder, vdd)
    for name in ("settle_ns", "icp_ua", "ivco_ua", "itdc_ua", "active_uw"):
        lines.append(measure.figure(name, settle[name], "settle"))

    print("run: rout, preset drivers with a probe current on each plate", flush=True)
    resistance, _, _ = run_resistance(header, netlist, folder)
    lines.append(measure.figure("preset_rout_vctrl_ohm", resistance["vctrl"], "rout"))
    lines.append(measure.figure("preset_rout_vc1_ohm", resistance["vc1"], "rout"))

    # repeat with threshold mismatch
    worst = 0.0
    levels = []
    outputs = {"icp": [], "ivco": []}
    for seed in SEEDS:
        resistance, free, currents = run_resistance(header, netlist, folder, seed)
        worst = max(worst, *resistance.values())
        levels += list(free.values())
        for name, value in currents.items():
            outputs[name].append(value * 1e6)
        print(f"rout: seed {seed} gives {resistance['vctrl']:.0f} and {resistance['vc1']:.0f} Ohm, "
              f"icp {currents['icp'] * 1e6:.2f} uA", flush=True)
    run = f"rout seeds {SEEDS[0]} to {SEEDS[-1]}"
    lines.append(measure.figure("preset_rout_seeds_max_ohm", worst, run))
    lines.append(measure.figure("vpre_seeds_min_v", min(levels), run))
    lines.append(measure.figure("vpre_seeds_max_v", max(levels), run))
    for name, values in outputs.items():
        lines.append(measure.figure(f"{name}_seeds_min_ua", min(values), run))
        lines.append(measure.figure(f"{name}_seeds_max_ua", max(values), run))

    leak = run_release(header, netlist, folder, vdd)
    lines.append(measure.figure("release_leak_na", leak * 1e9, "release"))

    low_ns, finals, preset_uw = run_preset(header, netlist, folder, vdd, RAIL_OFFSET, "preset_low")
    high_ns, _, _ = run_preset(header, netlist, folder, vdd, vdd - RAIL_OFFSET, "preset_high")
    lines.append(measure.figure("vpre_v", finals["vc1"], "preset_low"))
    lines.append(measure.figure("preset_from_vss_ns", low_ns, "preset_low"))
    lines.append(measure.figure("preset_from_vdd_ns", high_ns, "preset_high"))
    lines.append(measure.figure("preset_uw", preset_uw, "preset_low"))

    standby, held = run_standby(header, netlist, folder, vdd)
    lines.append(measure.figure("standby_uw", standby["standby_supply"] * vdd * 1e6, "standby"))
    lines.append(measure.figure("standby_outputs_na", standby["standby_load"] * 1e9, "standby"))
    lines.append(measure.figure("hold_dc_v", standby["hold_vc1"], "standby"))
    lines.append(measure.figure("hold_vctrl_v", held["vctrl"], "hold"))
    lines.append(measure.figure("hold_vc1_v", held["vc1"], "hold"))

    # wake from the held level, en and preset rising together
    wake_ns, _, _ = run_preset(header, netlist, folder, vdd, standby["hold_vc1"], "wake", en="rise")
    lines.append(measure.figure("wake_preset_ns", wake_ns, "wake"))

    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.BiasError, mismatch.MismatchError, wave.WaveError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
