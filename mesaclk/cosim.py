"""Logic in the model through d_cosim: build, run-folder files and the event log"""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path("build/model/mesaclk_model.so")
SOURCES = ["model/mesaclk_model.v", "model/divider.sv", "tb/logic_tdc.sv", "Makefile"]

# model.txt, SI units. stage, insertion and td are the TDC's own; divider is the
# delay from a ring edge to fb, and output_delay must equal the delay of the
# d_cosim instance.
MODEL_DEFAULTS = {
    "stage": 15.66e-12,
    "insertion": 68.0e-12,
    "td": 110.0e-12,
    "jitter": 0.0,
    "seed": 5,
    "divider": 75.0e-12,
    "output_delay": 1.0e-12,
}

# Registers leave reset on the second rising edge of ref after rst_n rises.
FIRST_WRITE_CYCLE = 3

STATES = ("OFF", "BIAS", "PRESET", "RING", "SEARCH", "PICK", "CHECK", "RELEASE", "ACQUIRE", "REPRESET",
          "RUN", "STANDBY")

LINE = re.compile(r"mesaclk_model: (.*)$")
EVENT = re.compile(r"t=(\S+) (\w+)(?: (.*))?")
INTEGER = r"(-?\d+)"
VALUES = {
    "state": re.compile(rf"({'|'.join(STATES)})"),
    "band": re.compile(INTEGER),
    "locked": re.compile(r"([01])"),
    "trim": re.compile(rf"{INTEGER} ([01])"),
    "cal_step": re.compile(INTEGER),
    "write": re.compile(rf"{INTEGER} {INTEGER}"),
    "tdc": re.compile(rf"{INTEGER} {INTEGER}"),
    "host": re.compile(r"(none|\d+)"),
    "model": re.compile(r"(none|(\w+) (\S+))"),
}
BARE = {"cal_done", "cal_fail", "lol"}

# Verilator's messages and d_cosim's load failure, which leave ngspice running
FAILURE = re.compile(r"(%Fatal|%Error|d_cosim failed|Cannot open shared library)")


class CosimError(RuntimeError):
    pass


def library(root=ROOT):
    """Path of the built model, which must be newer than each of its sources."""
    root = Path(root)
    path = root / LIBRARY
    if not path.is_file():
        raise CosimError(f"{path} is missing; run make cosim")
    built = path.stat().st_mtime
    sources = [root / name for name in SOURCES] + sorted((root / "rtl").glob("*.sv"))
    for source in sources:
        if not source.is_file():
            raise CosimError(f"{source} is missing")
        if source.stat().st_mtime > built:
            raise CosimError(f"{path} is older than {source}; run make cosim")
    return path


def build(root=ROOT, timeout=1800):
    """Run make cosim under root and return the library."""
    proc = subprocess.run(["make", "cosim"], cwd=root, capture_output=True, text=True, timeout=timeout)
    if proc.returncode != 0:
        raise CosimError(f"make cosim failed:\n{(proc.stdout + proc.stderr)[-3000:]}")
    return library(root)


def place(folder, root=ROOT):
    """Copy the built model into a run folder, where the decks load ./mesaclk_model.so."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / LIBRARY.name
    shutil.copyfile(library(root), target)
    return target


def write_model(folder, values=None):
    """Write model.txt with the defaults replaced by values; every name must be known."""
    merged = dict(MODEL_DEFAULTS)
    for name, value in (values or {}).items():
        if name not in MODEL_DEFAULTS:
            raise CosimError(f"model.txt has no parameter {name!r}")
        merged[name] = value
    for name, value in merged.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CosimError(f"model parameter {name} = {value!r} must be a finite number, 0 or more")
    for name in ("stage", "td"):
        if merged[name] <= 0:
            raise CosimError(f"model parameter {name} must be above 0")
    if int(merged["seed"]) != merged["seed"]:
        raise CosimError("the seed must be a whole number")
    if merged["divider"] < merged["output_delay"]:
        raise CosimError("the divider delay must be at least the d_cosim output delay")
    path = Path(folder) / "model.txt"
    path.write_text("".join(f"{name} {float(value):.12g}\n" for name, value in merged.items()))
    return path


def write_host(folder, writes):
    """Write host.txt from (cycle, addr, data) triples, cycles rising from the third."""
    last = FIRST_WRITE_CYCLE - 1
    lines = []
    for entry in writes:
        if len(entry) != 3 or not all(isinstance(item, int) and not isinstance(item, bool) for item in entry):
            raise CosimError(f"host write {entry!r} must be three whole numbers")
        cycle, addr, data = entry
        if cycle <= last:
            raise CosimError(f"host write {entry!r} comes before cycle {last + 1}")
        if not 0 <= addr <= 7 or not 0 <= data <= 0xFFFF:
            raise CosimError(f"host write {entry!r} is out of range")
        lines.append(f"{cycle} {addr} {data}\n")
        last = cycle
    path = Path(folder) / "host.txt"
    path.write_text("".join(lines))
    return path


def _value(event, text):
    if event in BARE:
        if text is not None:
            raise ValueError
        return None
    pattern = VALUES.get(event)
    if pattern is None or text is None:
        raise ValueError
    match = pattern.fullmatch(text)
    if not match:
        raise ValueError
    if event == "state":
        return match.group(1)
    if event == "host":
        return None if match.group(1) == "none" else int(match.group(1))
    if event == "model":
        return None if match.group(1) == "none" else (match.group(2), float(match.group(3)))
    numbers = tuple(int(item) for item in match.groups())
    return numbers[0] if len(numbers) == 1 else numbers


def parse(log):
    """[(time_s, event, value)] of every line the cosim top printed, in order.

    A line that cannot be read, a message from Verilator or a library that did not load
    raises, and so does a log in which the cosim top printed nothing.
    """
    events = []
    for number, line in enumerate(log.splitlines(), 1):
        failed = FAILURE.search(line)
        if failed:
            raise CosimError(f"log line {number}: {line.strip()}")
        found = LINE.search(line)
        if not found:
            continue
        match = EVENT.fullmatch(found.group(1).rstrip())
        try:
            if not match:
                raise ValueError
            time = float(match.group(1))
            value = _value(match.group(2), match.group(3))
        except ValueError:
            raise CosimError(f"log line {number} is not an event: {line.strip()}") from None
        events.append((time, match.group(2), value))
    if not events:
        raise CosimError("the cosim top printed no event")
    return events


def select(events, name):
    """[(time_s, value)] of one event."""
    return [(time, value) for time, event, value in events if event == name]


def code(data, names, vdd):
    """Integer code over time of bridged bits, most significant first, read at vdd/2."""
    if not names:
        raise CosimError("no bits to decode")
    value = 0
    for name in names:
        if name not in data:
            raise CosimError(f"the waveform file has no {name}")
        value = value * 2 + (data[name] > vdd / 2).astype(int)
    return value


def settled_from(time, codes, wanted):
    """Time from which codes hold wanted to the end of the record."""
    wrong = [index for index, item in enumerate(codes) if item != wanted]
    if not wrong:
        return float(time[0])
    if wrong[-1] == len(codes) - 1:
        raise CosimError(f"the code ends at {codes[-1]}, not {wanted}")
    return float(time[wrong[-1] + 1])


def swallow_cycles(nsel):
    """Ring cycles in each of the divider's six prescaler cycles."""
    if not 0 <= nsel <= 7:
        raise CosimError(f"NSEL {nsel} is not a 3-bit value")
    count = min(nsel, 6)
    return [3 if cycle < count else 2 for cycle in range(6)]


def ring_start(offset, ref_edge, after, nsel, ring_period, ref_period, divider):
    """Start of a ring source, at or after after, that puts fb offset after a ref edge.

    The divider takes the first ring edge after its release, and fb rises two prescaler
    cycles later plus the divider delay. The ring must run at N times the reference.
    """
    lengths = swallow_cycles(nsel)
    if abs(sum(lengths) * ring_period - ref_period) > 1e-6 * ref_period:
        raise CosimError("the ring period is not the reference period over N")
    lead = (lengths[0] + lengths[1]) * ring_period + divider
    start = ref_edge + offset - lead
    cycles = math.ceil((after - start) / ref_period)
    return start + max(cycles, 0) * ref_period


def tdc_counts(offset, stage, td, windows=64):
    """Normal and swapped counts of the TDC plant for fb offset after ref, with no jitter.

    The ring is cleared before each run and holds its part-stage between windows, so a run
    counts the whole stages in the sum of its windows. A window is the stop delay plus the
    offset in the normal order and minus it in the swapped order.
    """
    if stage <= 0 or td <= abs(offset):
        raise CosimError("the offset must lie within the stop delay, and the stage above 0")
    return (math.floor(windows * (td + offset) / stage + 1e-9),
            math.floor(windows * (td - offset) / stage + 1e-9))
