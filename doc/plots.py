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

from mesaclk import model, spice, wave  # noqa: E402

RUNS = [ROOT / "build/signoff/mesaclk/spec", ROOT / "build/signoff/mesaclk.sim.loop/spec",
        ROOT / "build/signoff/mesaclk.sim.range/spec"]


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


def main():
    out = ROOT / "doc"
    lock_transient(out)
    tuning_curves(out)


if __name__ == "__main__":
    main()
