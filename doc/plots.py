#!/usr/bin/env python3
"""Datasheet plots from the latest bench runs"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mesaclk import cosim, model, spice, wave  # noqa: E402

RUNS = [ROOT / "build/signoff/mesaclk/spec", ROOT / "build/signoff/mesaclk.sim.loop/spec",
        ROOT / "build/signoff/mesaclk.sim.range/spec", ROOT / "build/signoff/mesaclk.sim.model/spec"]


def latest(pattern):
    found = [path for base in RUNS for path in base.glob(pattern)]
    if not found:
        raise SystemExit(f"plots: no run left {pattern} under build/signoff; run make loop first")
    return max(found, key=lambda path: path.stat().st_mtime)


def lock_transient(out):
    settle = latest("loop/tt/settle/settle.dat")
    data = spice.read_wrdata(settle)
    t = data["time"]
    ref = wave.crossings(t, data["v(ref)"], 0.35, +1)
    fb = wave.crossings(t, data["v(fb)"], 0.35, +1)
    errors = model.phase_errors(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(t * 1e9, data["v(vctrl)"], label="vctrl")
    top.plot(t * 1e9, data["v(vc1)"], label="vc1")
    top.set_ylabel("V")
    top.legend()
    top.set_title("Settling run at tt: transistor PFD, pump, filter", fontsize=10)
    bottom.plot(ref[: errors.size] * 1e9, errors * 1e12, ".-")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True)
    figure.text(0.01, 0.005, f"doc/plots.py from {settle.relative_to(ROOT)}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=110)
    print(f"plots: wrote {out / 'lock_transient.png'}")


def tuning_curves(out):
    table = latest("range/tt/range_table.json")
    bands = json.loads(table.read_text())
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for band, points in sorted(bands.items(), key=lambda item: int(item[0])):
        vctrl, frequency = zip(*points)
        axis.plot(vctrl, np.array(frequency) / 1e9, ".-", label=f"band {band}")
    axis.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Band tuning at tt, loaded ring on transistors")
    axis.legend(fontsize=6, ncol=4)
    axis.grid(True)
    figure.text(0.01, 0.005, f"doc/plots.py from {table.relative_to(ROOT)}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=110)
    print(f"plots: wrote {out / 'tuning.png'}")


def cold_start(out):
    run = latest("model/tt/cold16/model.dat").parent
    data = spice.read_wrdata(run / "model.dat")
    events = cosim.parse((run / "coldstart.log").read_text())
    t = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(t, data["v(vctrl)"], label="vctrl")
    top.plot(t, data["v(vc1)"], label="vc1")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.set_title("Cold start at tt, N = 16: model with the logic through d_cosim", fontsize=10)

    # band, lock and calibration steps from the logic's events
    bands = [(time * 1e6, int(value)) for time, event, value in events if event == "band"]
    if bands:
        times, codes = zip(*bands)
        bottom.step(list(times) + [t[-1]], list(codes) + [codes[-1]], where="post", label="band")
    for time, event, value in events:
        if event == "cal_step":
            bottom.axvline(time * 1e6, color="C2", linestyle="--", linewidth=0.8)
            bottom.text(time * 1e6, 15, f" step {value}", fontsize=7, color="C2", va="top")
        elif event == "locked" and str(value).strip() == "1":
            bottom.axvline(time * 1e6, color="C3", linewidth=0.8)
            bottom.text(time * 1e6, 1, " locked", fontsize=7, color="C3")
        elif event == "cal_done":
            bottom.axvline(time * 1e6, color="k", linewidth=0.8)
            bottom.text(time * 1e6, 8, " cal_done", fontsize=7)
    bottom.set_ylim(-0.5, 15.5)
    bottom.set_ylabel("band code")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    figure.text(0.01, 0.005, f"doc/plots.py from {run.relative_to(ROOT)}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "cold_start.png", dpi=110)
    print(f"plots: wrote {out / 'cold_start.png'}")


def main():
    out = ROOT / "doc"
    lock_transient(out)
    tuning_curves(out)
    cold_start(out)


if __name__ == "__main__":
    main()
