"""ngspice runs for the benches"""

import os
import re
import signal
import subprocess
import threading
from pathlib import Path

import numpy as np

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice can give up on a tiny time step and still exit 0, so the log is read too.
# A singular-matrix warning during gmin stepping is left out: the stepping that follows
# either completes or ends in one of these messages.
FATAL = re.compile(
    r"(timestep too small|no convergence|simulation\(s\) aborted"
    r"|error on line|unknown subckt|could not find|fatal error|^error|Error:)",
    re.IGNORECASE | re.MULTILINE,
)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}

# CPU of the latest run, in seconds, kept for each thread because the loop bench runs two
# decks at once
last_cpu_s = float("nan")
_this_thread = threading.local()


class SimError(RuntimeError):
    pass


def signoff_env():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimError(f"{path} is missing")
    return header, netlist, folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {OSDI}\n"
    )


def run(deck, folder, name, timeout=1800):
    """Run one deck in batch mode in its own folder and return the log text."""
    global last_cpu_s
    folder = Path(folder)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.Popen(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    timer = threading.Timer(timeout, proc.kill)
    timer.start()
    log = proc.stdout.read()
    proc.stdout.close()

    # reap the run here to read its own CPU, which stays right when runs share a process
    _, status, usage = os.wait4(proc.pid, 0)
    timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    log_path.write_text(log)
    if proc.returncode == -signal.SIGKILL:
        raise SimError(f"{name}: ngspice ran past {timeout} s")
    last_cpu_s = _this_thread.cpu_s = usage.ru_utime + usage.ru_stime
    print(f"spice: {name} took {last_cpu_s:.1f} s of CPU", flush=True)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}, see {log_path}")
    bad = FATAL.search(log)
    if bad:
        raise SimError(f"{name}: '{bad.group(0).strip()}' in {log_path}")
    return log


def stopped_on_step(log_path):
    """True when a run's log shows that ngspice gave up on its time step."""
    log_path = Path(log_path)
    return log_path.is_file() and "timestep too small" in log_path.read_text().lower()


def last_cpu():
    """CPU (s) of the latest run started from this thread."""
    return getattr(_this_thread, "cpu_s", last_cpu_s)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as err:
            raise SimError(f"{path}: {err}") from None
    if data.size == 0 or data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names, data shape {data.shape}")
    return {name: data[:, i] for i, name in enumerate(names)}


def measures(log, names):
    """Values of .meas results printed in a log, each required."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimError(f"measure {name} failed or is missing")
        found[name] = float(match.group(1))
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def filter_values(netlist_text, rspread, cspread):
    """R, C1 and C2 of the lpf subcircuit, scaled to the corner."""
    block = re.search(r"^\s*\.subckt\s+lpf\s+vctrl\s+vc1\s+vss\s*$(.*?)^\s*\.ends", netlist_text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not block:
        raise ValueError("the netlist holds no lpf vctrl vc1 vss subcircuit")
    found = {}
    for line in block.group(1).splitlines():
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() not in "rc":
            continue
        nodes = tuple(w.lower() for w in words[1:3])
        value = re.fullmatch(r"\{?\s*([^*}\s]+)\s*(?:\*\s*(rspread|cspread))?\s*\}?", words[3], re.IGNORECASE)
        if not value:
            raise ValueError(f"cannot read {line.strip()!r}")
        number = spice_number(value.group(1))
        spread = {"rspread": rspread, "cspread": cspread}.get((value.group(2) or "").lower(), 1.0)
        part = {("vctrl", "vc1"): "r", ("vc1", "vctrl"): "r", ("vc1", "vss"): "c1", ("vss", "vc1"): "c1",
                ("vctrl", "vss"): "c2", ("vss", "vctrl"): "c2"}.get(nodes)
        if part is None or (part == "r") != (words[0][0].lower() == "r"):
            raise ValueError(f"unexpected filter element {line.strip()!r}")
        if part in found:
            raise ValueError(f"the filter has two {part} elements")
        found[part] = number * spread
    if set(found) != {"r", "c1", "c2"}:
        raise ValueError(f"the filter lacks {sorted({'r', 'c1', 'c2'} - set(found))}")
    return found["r"], found["c1"], found["c2"]
