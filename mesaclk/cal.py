"""Calibration logic run on counts from measured offsets"""

import math
import numbers
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("tb/cal_harness.sv", "tb/cal_tdc_model.sv", "rtl/cal.sv", "rtl/tdc_meas.sv", "rtl/tdc_decode.sv")
CALK_RESET = 224
WINDOWS = 64
# A window that would close before it opens stays open for a whole period in
# the TDC, so its run overflows. Such a run is handed to the logic as this count.
OVERFLOW_COUNT = 1100
RUNS = 6

MEASURE = re.compile(r"^measure: pair (\d+) code (\d+) sign ([01]) normal (-?\d+) swapped (-?\d+)$")
REQUEST = re.compile(r"^request: pair (\d+) code (\d+) sign ([01])$")
RESULT = re.compile(r"^result: code (\d+) sign ([01]) steps (\d) done ([01]) fail ([01]) range ([01])$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class CalError(RuntimeError):
    pass


@dataclass
class Result:
    code: int
    sign: int
    steps: int
    done: bool
    fail: bool
    out_of_range: bool
    pairs: list = field(default_factory=list)
    offsets: dict = field(default_factory=dict)


# The logic holds tsign low (the down sign) at code 0.
CODE0_SIGN = -1


def key(code, sign):
    """Balance key of a trim setting; at code 0 the sign is the one the logic drives."""
    return (code, sign if code else CODE0_SIGN)


def parse(text):
    """('request', pair, code, sign) or ('result', Result) from one harness run."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line) or MEASURE.match(line):
            continue
        match = REQUEST.match(line)
        if match:
            pair, code, sign = (int(g) for g in match.groups())
            found.append(("request", pair, code, +1 if sign else -1))
            continue
        match = RESULT.match(line)
        if match:
            code, sign, steps, done, fail, out_of_range = (int(g) for g in match.groups())
            found.append(("result", Result(code, +1 if sign else -1, steps, bool(done), bool(fail),
                                           bool(out_of_range))))
            continue
        raise CalError(f"harness printed {line!r}")
    if len(found) != 1:
        raise CalError(f"harness gave {len(found)} requests or results, expected one")
    return found[0]


def counts_from_fit(fit, windows=WINDOWS):
    """Counts (normal, swapped) of a window run at an offset in seconds, from a TDC fit."""
    def counts(offset_s):
        if not math.isfinite(offset_s):
            raise CalError(f"offset {offset_s} is not finite")
        values = []
        for swap in (False, True):
            count = fit.count(offset_s * 1e12, swap, windows)
            values.append(OVERFLOW_COUNT if count < 0 else int(math.floor(count)))
        return tuple(values)
    return counts


def handed(values):
    """Counts (normal, swapped) for the harness from (normal, swapped) or (normal, swapped, ovf).

    With ovf set both counts become OVERFLOW_COUNT. The logic aborts on an overflow
    in either order, so which order overflowed does not change its result.
    """
    try:
        values = tuple(values)
    except TypeError:
        raise CalError(f"counts {values!r} are not a tuple") from None
    if len(values) not in (2, 3):
        raise CalError(f"counts {values!r}: expected (normal, swapped) or (normal, swapped, ovf)")
    for count in values[:2]:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise CalError(f"count {count!r} is not a whole number of stages")
    overflow = values[2] if len(values) == 3 else False
    if overflow not in (0, 1):
        raise CalError(f"overflow flag {overflow!r} is not a bit")
    if overflow:
        return OVERFLOW_COUNT, OVERFLOW_COUNT
    return int(values[0]), int(values[1])


def build(folder):
    """Compile the harness into folder and return the binary."""
    compiler = shutil.which("iverilog")
    if compiler is None or shutil.which("vvp") is None:
        raise CalError("iverilog and vvp must be on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "cal_harness.vvp"
    proc = subprocess.run(
        [compiler, "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True, timeout=120,
    )
    if proc.returncode != 0 or not binary.is_file():
        raise CalError(f"harness does not compile: {proc.stderr.strip()}")
    return binary


def calibrate(counts, offset, folder, calk=CALK_RESET, report=print):
    """Run the calibration logic against a plant.

    counts(offset_s) gives the two window counts at an offset, with or without an overflow
    flag after them, and offset(code, sign) the static phase offset (s) with that trim,
    sign +1 on the up side. The harness is rerun from reset with one more pair of counts
    each time it asks for one, so every trim code that the logic tries costs one call of
    offset().
    """
    folder = Path(folder)
    binary = build(folder)
    table = folder / "cal_counts.txt"
    offsets = {}
    pairs = []
    for _ in range(RUNS):
        table.write_text("".join(f"{normal} {swapped}\n" for _, _, normal, swapped in pairs))
        proc = subprocess.run(
            [shutil.which("vvp"), "-n", str(binary), f"+counts={table}", f"+calk={calk}"],
            capture_output=True, text=True, timeout=120, cwd=folder,
        )
        (folder / "cal_harness.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise CalError(f"harness exit {proc.returncode}: {(proc.stdout + proc.stderr).strip()[-400:]}")
        kind, *rest = parse(proc.stdout + proc.stderr)
        if kind == "result":
            result = rest[0]
            result.pairs = pairs
            result.offsets = offsets
            return result
        pair, code, sign = rest
        if pair != len(pairs):
            raise CalError(f"harness asked for pair {pair} with {len(pairs)} given")
        setting = key(code, sign)
        if setting not in offsets:
            offsets[setting] = offset(*setting)
        normal, swapped = handed(counts(offsets[setting]))
        pairs.append((code, sign, normal, swapped))
        report(f"cal: pair {pair} code {code} sign {setting[1]:+d} offset {offsets[setting] * 1e12:+.2f} ps "
               f"counts {normal} {swapped}")
    raise CalError(f"no result after {RUNS} harness runs")
