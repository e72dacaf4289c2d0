#!/usr/bin/env python3
# wake case writer

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from mesaclk import spice  # noqa: E402

COLUMNS = ("v(vctrl)", "v(xcp.dummy)", "v(xcp.tdummy)")
STEP = 1e-9


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: wake_case.py RUN_WAKE_TXT OUT_TXT 'source of the run'")
    source, target, note = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    data = spice.read_wrdata(source)

    # resample on a 1 ns grid to keep the case small
    times = np.arange(0.0, data["time"][-1] + STEP / 2, STEP)
    rows = [times] + [np.interp(times, data["time"], data[name]) for name in COLUMNS]
    lines = [" ".join(("time",) + COLUMNS),
             f"# written by tests/cases/wake_case.py from {note}, on a 1 ns grid"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*rows)]
    target.write_text("\n".join(lines) + "\n")
    print(f"wake case: {len(times)} rows from {source} to {target}", flush=True)


if __name__ == "__main__":
    main()
