"""Logic bench: the Verilator testbench around the plant, and the reset test"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/logic_tb.sv", "tb/logic_loop.sv", "tb/logic_tdc.sv"]
MISSES = Path("tests/cases/logic_misses.toml")
GROWTH = 1.10

# reset test, as the logic's port description gives it
RESET_BUILD = "iverilog -g2012 -o build/reset_tb.vvp tb/reset_tb.sv rtl/*.sv"
RESET_RUN = "vvp -n build/reset_tb.vvp"
RESET_FIGURE = re.compile(r"^logic\.reset_unknowns = (\d+)$")

NAME = re.compile(r"^name: (\d+) (.+)$")
CASE = re.compile(r"^case: (.+)$")
RESULT = re.compile(r"^(pass|FAIL): (.+) \(figure (-?[\d.]+) (\w+), (\d+) of (\d+) checks failed\)$")
DETAIL = re.compile(r"^(note|fail): .+$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")


class BenchError(Exception):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def run(command, cwd, timeout, shell=False):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout, shell=shell)


def build(root, folder, optimise=True):
    """Build the testbench from the sources under root into folder, and return the binary.

    Without optimisation the build takes about 40% less CPU and the cases about five times more, which
    suits a run of one or two cases.
    """
    root = Path(root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(root / path) for path in SOURCES] + sorted(str(path) for path in (root / "rtl").glob("*.sv"))
    command = ["verilator", "--binary", "--timing", "-O2", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "--Mdir", str(folder / "obj")] + sources
    if not optimise:
        command[4:4] = ["-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    proc = run(command, folder, 900)
    (folder / "build.log").write_text(proc.stdout + proc.stderr)
    binary = folder / "obj" / "Vlogic_tb"
    if proc.returncode != 0 or not binary.exists():
        raise BenchError(f"Verilator build failed, see {folder / 'build.log'}:\n{proc.stderr[-3000:]}")
    return binary


def names(binary):
    """[(index, name)] of every case the testbench holds."""
    proc = run([str(binary), "+list", "+verilator+quiet"], binary.parent, 60)
    if proc.returncode != 0:
        raise BenchError(f"case list exit {proc.returncode}: {proc.stderr[-2000:]}")
    listed = []
    for line in proc.stdout.splitlines():
        match = NAME.match(line)
        if match:
            listed.append((int(match.group(1)), match.group(2)))
        elif line.strip() and not FINISH.match(line):
            raise BenchError(f"case list printed {line!r}")
    if not listed:
        raise BenchError("the testbench lists no case")
    return listed


def parse(name, text):
    """(passed, figure, unit, failed_checks, lines) of one case's output, refusing any line it does not expect."""
    result = None
    started = False
    details = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        match = CASE.match(line)
        if match:
            if started or match.group(1) != name:
                raise BenchError(f"case {name!r} printed {line!r}")
            started = True
            continue
        match = RESULT.match(line)
        if match:
            word, printed, figure, unit, failed, checks = match.groups()
            if not started or printed != name or result is not None:
                raise BenchError(f"case {name!r} printed {line!r}")
            if (word == "pass") != (int(failed) == 0) or int(checks) == 0 or int(failed) > int(checks):
                raise BenchError(f"case {name!r} printed an inconsistent result {line!r}")
            result = (word == "pass", float(figure), unit, int(failed))
            continue
        if DETAIL.match(line) and started and result is None:
            details.append(line)
            continue
        raise BenchError(f"case {name!r} printed {line!r}")
    if result is None:
        raise BenchError(f"case {name!r} printed no result")
    return result + (details,)


def run_case(binary, index, name):
    proc = run([str(binary), f"+case={index}", "+verilator+quiet"], binary.parent, 600)
    if proc.returncode != 0:
        raise BenchError(f"case {name!r} exit {proc.returncode}: {(proc.stdout + proc.stderr)[-2000:]}")
    if proc.stderr.strip():
        raise BenchError(f"case {name!r} wrote to stderr: {proc.stderr[-2000:]}")
    return parse(name, proc.stdout)


def listed_misses(path):
    """{case: (figure, unit, reason)} of the listed misses."""
    entries = tomllib.loads(Path(path).read_text()).get("miss", [])
    misses = {}
    for entry in entries:
        case = str(entry.get("case", "")).strip()
        reason = str(entry.get("reason", "")).strip()
        figure = entry.get("figure")
        unit = str(entry.get("unit", "")).strip()
        if not case or not reason or not unit or isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise BenchError(f"listed miss {entry!r} needs a case, a numeric figure, its unit and a reason")
        if case in misses:
            raise BenchError(f"case {case!r} is listed twice")
        misses[case] = (float(figure), unit, reason)
    return misses


def count_failures(results, misses):
    """Failed checks of unlisted cases, plus listed misses grown past their figure by more than 10%."""
    failures = 0
    for case in sorted(set(misses) - set(results)):
        say(f"listed miss {case!r} names no case")
        failures += 1
    for case, (passed, figure, unit, failed, _) in results.items():
        if passed:
            if case in misses:
                say(f"listed miss {case!r} passes (figure {figure:g} {unit})")
            continue
        if case not in misses:
            failures += failed
            continue
        recorded, recorded_unit, _ = misses[case]
        if unit != recorded_unit:
            say(f"listed miss {case!r} reads {unit}, listed in {recorded_unit}")
            failures += 1
        elif figure > GROWTH * recorded:
            say(f"listed miss {case!r} grew to {figure:g} {unit} from {recorded:g}")
            failures += 1
        else:
            say(f"listed miss {case!r} at {figure:g} {unit}, listed {recorded:g}")
    return failures


def reset_test(root):
    """Output bits unknown after reset, from the Icarus reset test."""
    (Path(root) / "build").mkdir(exist_ok=True)
    proc = run(RESET_BUILD, root, 300, shell=True)
    if proc.returncode != 0:
        raise BenchError(f"reset test build failed: {(proc.stdout + proc.stderr)[-2000:]}")
    proc = run(RESET_RUN, root, 600, shell=True)
    figures = [RESET_FIGURE.match(line.strip()) for line in (proc.stdout + proc.stderr).splitlines()]
    figures = [int(match.group(1)) for match in figures if match]
    if len(figures) != 1:
        raise BenchError(f"reset test printed {len(figures)} figure lines, exit {proc.returncode}: "
                         f"{(proc.stdout + proc.stderr)[-2000:]}")
    if proc.returncode != 0 and figures[0] == 0:
        raise BenchError(f"reset test exit {proc.returncode} with no unknown output")
    return figures[0]


def main():
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "logic_tb"

    # build and list
    say(f"building the testbench in {folder}")
    binary = build(ROOT, folder)
    cases = names(binary)
    misses = listed_misses(ROOT / MISSES)
    say(f"{len(cases)} cases, {len(misses)} listed misses")
    say("the plant is behavioural, with the tt figures of the model, range, tdc and offset benches, "
        "and the logic is the RTL; nothing here runs on transistors")

    # every case in turn
    results = {}
    for index, name in cases:
        print(f"case: {name}", flush=True)
        outcome = run_case(binary, index, name)
        for line in outcome[4]:
            print(f"  {line}", flush=True)
        passed, figure, unit, failed, _ = outcome
        word = "pass" if passed else ("listed miss" if name in misses else "FAIL")
        print(f"  {word}: figure {figure:g} {unit}, {failed} checks failed", flush=True)
        results[name] = outcome
    failures = count_failures(results, misses)

    say("running the reset test")
    unknowns = reset_test(ROOT)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime - began.ru_utime + used.ru_stime - began.ru_stime
    say(f"{seconds:.1f} s of CPU for the build, {len(cases)} cases and the reset test")
    print(f"failures = {failures}", flush=True)
    print(f"cases = {len(cases)}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired, tomllib.TOMLDecodeError) as error:
        print(f"logic: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
