"""Offset bench"""

import argparse
import cmath
import math
import re
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mesaclk import cal, pump, spice, tdc, wave  # noqa: E402
from mesaclk.spice import filter_values  # noqa: E402

F_REF = 250e6
RESET_PULSE = 165e-12
# Kvco is not measured here. This is the range bench's figure at tt, from which the
# filter was scaled.
KVCO = 4.47e9
SEEDS = 20
WORKERS = 4
MATCHING_EDGE = 0.20
TDC_OFFSETS_PS = (-20.0, 20.0)
TDC_WINDOWS = 16


def spur_dbc(offset_s, icp, kvco, r, c1, c2, reset_s=RESET_PULSE, f_ref=F_REF):
    """Reference spur (dBc) from a residual static phase offset, narrowband FM.

    In lock the pump sources Icp alone for the offset t and takes the same charge
    Q = Icp t back as a mismatch current spread over the reset pulse tr. The fundamental
    of that doublet is I1 = 2 f_ref Q |exp(-jwt/2) - exp(-jw(t + tr/2)) sinc(w tr/2)|,
    which the filter impedance Z = (R + 1/jwC1) || 1/jwC2 turns into a ripple
    V1 = I1 |Z(jw)| at w = 2 pi f_ref. The ripple frequency-modulates the ring with
    index beta = Kvco V1 / f_ref, and for beta << 1 each sideband is beta/2 of the
    carrier, so the spur is 20 log10(beta / 2).
    """
    values = (icp, reset_s, kvco, f_ref, r, c1, c2)
    if not all(math.isfinite(v) and v > 0 for v in values) or not math.isfinite(offset_s):
        raise ValueError(f"spur inputs must be finite and positive: {offset_s}, {values}")
    if offset_s == 0:
        return -math.inf
    w = 2 * math.pi * f_ref
    t = abs(offset_s)
    x = w * reset_s / 2
    doublet = cmath.exp(-1j * w * t / 2) - cmath.exp(-1j * w * (t + reset_s / 2)) * math.sin(x) / x
    current = 2 * f_ref * icp * t * abs(doublet)
    z1 = r + 1 / (1j * w * c1)
    z2 = 1 / (1j * w * c2)
    ripple = current * abs(z1 * z2 / (z1 + z2))
    beta = kvco * ripple / f_ref
    return 20 * math.log10(beta / 2)


def dedupe_netlist(text):
    """Netlist text with repeated, identical .subckt blocks dropped; differing repeats are refused.

    The signoff netlist carries a kit cell's extracted subcircuits once for every listed cell
    that uses it, and the mismatch copier refuses a name defined twice.
    """
    kept = []
    seen = {}
    block = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if block is not None or len(words) < 2:
                raise ValueError(f"unexpected .subckt line: {line!r}")
            block = (words[1].lower(), [line])
            continue
        if block is not None:
            block[1].append(line)
            if head == ".ends":
                name, lines = block
                body = "\n".join(lines)
                if name not in seen:
                    seen[name] = body
                    kept.extend(lines)
                elif seen[name] != body:
                    raise ValueError(f"subcircuit {name} is defined twice, differently")
                block = None
            continue
        kept.append(line)
    if block is not None:
        raise ValueError(f"subcircuit {block[0]} is not closed")
    return "\n".join(kept) + "\n"


def vctrl_points(vdd):
    return (MATCHING_EDGE, vdd / 2, vdd - MATCHING_EDGE)


def plan(seeds, vdd, first=1):
    """Seed numbers with their vctrl, cycling over both ends and the middle of the matching range."""
    points = vctrl_points(vdd)
    return [(seed, points[(seed - 1) % len(points)]) for seed in range(first, first + seeds)]


def run_seed(seed, vctrl, header, netlist, folder, tdc_windows=TDC_WINDOWS, tdc_step=None):
    """Offset before trim, TDC fit, calibration and offset after trim of one seed."""
    start = time.time()
    folder = Path(folder) / f"seed{seed}"
    lines = []

    def report(line):
        lines.append(line)
        print(f"seed {seed}: {line}", flush=True)

    def balance(code, sign):
        tag = f"{code}{'p' if sign > 0 else 'm'}"
        value = pump.balance(header, netlist, folder / f"balance_{tag}", vctrl, code, sign, seed=seed)
        report(f"balance code {code} sign {sign:+d} at {vctrl:.3f} V gives {value * 1e12:+.2f} ps")
        return value

    try:
        before = balance(0, +1)
        options = {} if tdc_step is None else {"step": tdc_step}
        fit, _ = tdc.characterise(header, netlist, folder / "tdc", TDC_OFFSETS_PS, seed=seed,
                                  windows=tdc_windows, report=report, **options)
        report(f"tdc fit stage {fit.stage_ps:.3f} ps, windows {fit.intercept_normal:.2f} and "
               f"{fit.intercept_swapped:.2f} ps")
        known = {cal.key(0, +1): before}

        def offset(code, sign):
            setting = cal.key(code, sign)
            if setting not in known:
                known[setting] = balance(*setting)
            return known[setting]

        result = cal.calibrate(cal.counts_from_fit(fit), offset, folder / "cal", report=report)
        after = offset(result.code, result.sign)
    except Exception as error:
        report(f"failed, {type(error).__name__}: {error}")
        return {"seed": seed, "vctrl": vctrl, "error": f"{type(error).__name__}: {error}",
                "trace": traceback.format_exc(), "seconds": time.time() - start}
    seconds = time.time() - start
    report(f"vctrl {vctrl:.3f} V before {before * 1e12:+.2f} ps, code {result.code} sign {result.sign:+d}, "
           f"after {after * 1e12:+.2f} ps, steps {result.steps}, fail {int(result.fail)}, "
           f"range {int(result.out_of_range)}, balances {len(known)}, {seconds:.0f} s")
    return {"seed": seed, "vctrl": vctrl, "before": before, "after": after, "steps": result.steps,
            "code": result.code, "sign": result.sign, "fail": result.fail,
            "out_of_range": result.out_of_range, "balances": len(known), "seconds": seconds}


def summarise(results):
    """Worst offsets with their sign, most steps, and the seed count; refuses failed seeds."""
    if not results:
        raise ValueError("no seed results")
    failed = [r for r in results if "error" in r]
    if failed:
        raise ValueError(f"seeds {', '.join(str(r['seed']) for r in failed)} failed")
    for r in results:
        for name in ("before", "after"):
            if not math.isfinite(r[name]):
                raise ValueError(f"seed {r['seed']}: {name} offset is not finite")
    return {
        "before_trim_ps": wave.worst([r["before"] for r in results]) * 1e12,
        "after_trim_ps": wave.worst([r["after"] for r in results]) * 1e12,
        "cal_steps": max(r["steps"] for r in results),
        "seeds": len(results),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="static phase offset before and after calibration")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--tdc-windows", type=int, default=TDC_WINDOWS)
    parser.add_argument("--tdc-step", type=float, default=None)
    args = parser.parse_args(argv)
    if (not 1 <= args.workers <= WORKERS or args.seeds < 1 or args.tdc_windows < 1
            or args.tdc_step is not None and not args.tdc_step > 0):
        parser.error(f"seeds and TDC windows must be 1 or more, workers 1 to {WORKERS}, step positive")

    header, netlist, folder = spice.signoff_env()
    corner = spice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    merged = folder / "cells_merged.sp"
    merged.write_text(dedupe_netlist(netlist.read_text()))
    netlist = merged
    params = pump.header_params(header)
    jobs = plan(args.seeds, params["vdd"], args.first_seed)
    print(f"offset: corner {corner}, {len(jobs)} seeds, {args.workers} workers, vctrl "
          f"{' '.join(f'{v:.3f}' for v in vctrl_points(params['vdd']))} V, TDC fit from "
          f"{args.tdc_windows} windows at {(args.tdc_step or tdc.STEP) * 1e12:g} ps steps", flush=True)

    start = time.time()
    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs))) as pool:
        futures = [pool.submit(run_seed, seed, vctrl, header, netlist, folder, args.tdc_windows, args.tdc_step)
                   for seed, vctrl in jobs]
        results = [future.result() for future in futures]
    elapsed = time.time() - start

    failed = [r for r in results if "error" in r]
    for r in failed:
        print(f"offset: seed {r['seed']} failed\n{r['trace']}", file=sys.stderr)
    if failed:
        print(f"offset: {len(failed)} of {len(results)} seeds failed", file=sys.stderr)
        return 1

    seconds = [r["seconds"] for r in results]
    print(f"offset: {elapsed:.0f} s wall, {sum(seconds):.0f} s in seeds, "
          f"{max(seconds):.0f} s for the slowest seed", flush=True)
    for r in results:
        if r["fail"] or r["out_of_range"]:
            print(f"offset: seed {r['seed']} ended with cal_fail {int(r['fail'])} "
                  f"cal_range {int(r['out_of_range'])}", flush=True)

    figures = summarise(results)

    # pump current at mid-range, no mismatch
    try:
        icp = pump.currents(header, netlist, folder / "icp", params["vdd"] / 2)["up"]
    except Exception as error:
        print(f"offset: pump current run failed, {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    r, c1, c2 = filter_values(netlist.read_text(), params["rspread"], params["cspread"])
    print(f"offset: spur from Icp {icp * 1e6:.1f} uA, filter {r:.0f} Ohm {c1 * 1e12:.2f} pF "
          f"{c2 * 1e12:.2f} pF, Kvco {KVCO / 1e9:.2f} GHz/V", flush=True)
    spur = spur_dbc(figures["after_trim_ps"] * 1e-12, icp=icp, kvco=KVCO, r=r, c1=c1, c2=c2)
    run = f"offset bench at {corner}, {figures['seeds']} seeds, TDC fit from {args.tdc_windows} windows"
    print(f"before_trim_ps = {figures['before_trim_ps']:.2f} ({run}, transistors)")
    print(f"after_trim_ps = {figures['after_trim_ps']:.2f} ({run}, transistors with the logic)")
    print(f"cal_steps = {figures['cal_steps']} ({run}, logic on transistor offsets)")
    print(f"spur_dbc = {spur:.1f} ({run}, worst offset after trim on transistors, "
          f"Icp and filter of this run, plan reset pulse, Kvco of the range bench at tt)")
    print(f"seeds = {figures['seeds']} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
