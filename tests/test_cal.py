import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from mesaclk import cal, tdc

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/cal.sv", "rtl/tdc_meas.sv", "rtl/tdc_decode.sv"]
BENCH = ["tb/cal_tb.sv", "tb/cal_tdc_model.sv"] + RTL
MISSES = ROOT / "tests/cases/cal_misses.toml"
FAULT = ROOT / "tests/faults/cal_settle.patch"

CASE = re.compile(r"^case: (.+)$")
OUTCOME = re.compile(r"^(pass|FAIL): (.*)$")
SUMMARY = re.compile(r"^cal_tb: (\d+) cases, (\d+) passed, (\d+) failed$")
KNOWN = [
    re.compile(r"^cal_tb: units .+$"),
    re.compile(r"^note: run \d+ at \d+ held \d+ windows$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$"),
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def outcomes(text):
    """{case: (passed, detail)} from the testbench's output, refusing any line it does not expect."""
    results = {}
    running = None
    summary = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        match = CASE.match(line)
        if match:
            if running is not None:
                raise ValueError(f"case {running!r} printed no result")
            running = match.group(1)
            continue
        match = OUTCOME.match(line)
        if match:
            word, rest = match.groups()
            if running is None or not rest.startswith(running + " (") or not rest.endswith(")"):
                raise ValueError(f"result {line!r} does not belong to case {running!r}")
            if running in results:
                raise ValueError(f"case {running!r} appears twice")
            results[running] = (word == "pass", rest[len(running) + 2:-1])
            running = None
            continue
        match = SUMMARY.match(line)
        if match:
            summary = tuple(int(group) for group in match.groups())
            continue
        if not any(pattern.match(line) for pattern in KNOWN):
            raise ValueError(f"testbench printed {line!r}")
    if running is not None:
        raise ValueError(f"case {running!r} printed no result")
    if summary is None:
        raise ValueError("no summary line from the testbench")
    total, passed, failed = summary
    if total != len(results) or passed != sum(ok for ok, _ in results.values()) or passed + failed != total:
        raise ValueError(f"summary {summary} does not match {len(results)} case results")
    return results


def run_bench(root, folder):
    """Build the testbench from the sources under root and return its case results."""
    binary = Path(folder) / "cal_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary)] + [str(Path(root) / path) for path in BENCH],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stderr
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    proc = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=600,
                          cwd=folder)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0, f"testbench exit {proc.returncode}"
    results = outcomes(proc.stdout + proc.stderr)
    print(f"cal_tb from {root}: {len(results)} cases in {seconds:.1f} s of user CPU")
    return results


def failing(results):
    return {name for name, (ok, _) in results.items() if not ok}


def listed_misses(text=None):
    """{case: entry} of the listed misses, each with its figure and reason."""
    entries = tomllib.loads(MISSES.read_text() if text is None else text).get("miss", [])
    if not entries:
        raise ValueError("no listed misses")
    for entry in entries:
        for key in ("case", "figure", "reason"):
            if not str(entry.get(key, "")).strip():
                raise ValueError(f"listed miss {entry!r} has no {key}")
    return {entry["case"]: entry for entry in entries}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_bench(ROOT, tmp_path_factory.mktemp("cal_clean"))


# logic

def test_cal_lint():
    proc = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "cal"] + [str(ROOT / path) for path in RTL],
        capture_output=True, text=True, timeout=120,
    )
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0
    assert "%Warning" not in proc.stderr


def test_cal_synthesises():
    for path in RTL:
        text = re.sub(r"//.*|/\*.*?\*/", "", (ROOT / path).read_text(), flags=re.DOTALL)
        assert not re.search(r"\binitial\b", text), f"{path} has an initial block"
        assert not re.search(r"#\s*[\d(]", text), f"{path} has a delay"
    script = ("read_slang " + " ".join(str(ROOT / path) for path in RTL) + " --top cal; synth -top cal; "
              "select -assert-none t:$*latch* t:$_DLATCH* t:$_SR*; stat")
    proc = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=300)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0
    assert "warning" not in (proc.stdout + proc.stderr).lower()


# testbench

def test_cal_cases_pass_or_are_listed(clean):
    misses = listed_misses()
    failed = failing(clean)
    for name in sorted(failed & set(misses)):
        print(f"listed miss: {name}: {clean[name][1]} (listed figure: {misses[name]['figure']})")
    assert set(misses) <= set(clean), f"listed misses with no case: {sorted(set(misses) - set(clean))}"
    assert not failed - set(misses), f"cases that fail and are not listed: {sorted(failed - set(misses))}"
    assert not set(misses) - failed, f"listed misses that now pass: {sorted(set(misses) - failed)}"
    assert len(clean) >= 30


def test_settle_fault_fails_a_case(clean, tmp_path, patched_copy):
    copy = patched_copy(FAULT)
    assert re.search(r"SETTLE\s*=\s*1\b", (copy / "rtl/cal.sv").read_text())

    (tmp_path / "run").mkdir()
    faulty = run_bench(copy, tmp_path / "run")
    assert set(faulty) == set(clean)
    caught = sorted(failing(faulty) - failing(clean))
    print(f"SETTLE = 1 fails: {caught}")
    assert caught, "no named case fails with SETTLE = 1"


def test_outcomes_reads_cases():
    text = ("cal_tb: units 1.34 ps up\ncase: a\npass: a (x 1)\ncase: b (2)\nFAIL: b (2) (y (z))\n"
            "cal_tb: 2 cases, 1 passed, 1 failed\ntb/cal_tb.sv:9: $finish called at 5 (1ps)\n")
    assert outcomes(text) == {"a": (True, "x 1"), "b (2)": (False, "y (z)")}


def test_outcomes_refuses_garbled_output():
    good = "case: a\npass: a (x)\ncal_tb: 1 cases, 1 passed, 0 failed\n"
    for text in ("", "case: a\npass: a (x)\n", "case: a\ncal_tb: 1 cases, 1 passed, 0 failed\n",
                 "case: a\npass: b (x)\ncal_tb: 1 cases, 1 passed, 0 failed\n",
                 "case: a\npass: a (x)\ncal_tb: 1 cases, 0 passed, 1 failed\n",
                 "case: a\npass: a (x)\ncase: a\npass: a (x)\ncal_tb: 2 cases, 2 passed, 0 failed\n",
                 good + "FATAL: tb/cal_tb.sv:5: no end\n"):
        with pytest.raises(ValueError):
            outcomes(text)
    assert outcomes(good) == {"a": (True, "x")}


def test_misses_are_listed_with_reasons():
    assert listed_misses()
    assert set(listed_misses('[[miss]]\ncase = "a"\nfigure = "1 ps"\nreason = "b"\n')) == {"a"}
    for text in ("", '[[miss]]\ncase = "a"\nfigure = ""\nreason = "b"\n', '[[miss]]\ncase = "a"\nfigure = "1 ps"\n'):
        with pytest.raises(ValueError):
            listed_misses(text)


# harness counts

def test_handed_counts():
    assert cal.handed((540, 374)) == (540, 374)
    assert cal.handed((540, 374, False)) == (540, 374)
    assert cal.handed([374, 540, 0]) == (374, 540)
    assert cal.handed((1023, 12, True)) == (cal.OVERFLOW_COUNT, cal.OVERFLOW_COUNT)


def test_handed_refuses_garbled_counts():
    for values in ((540,), (540, 374, False, 1), (540.0, 374), (-1, 374), (540, None), (True, 374),
                   (540, 374, 2), None):
        with pytest.raises(cal.CalError):
            cal.handed(values)


def test_calibrate_takes_counts_with_a_flag(tmp_path):
    fit = tdc.Fit(15.4, 110.0, 110.0)
    unit = 1.65e-12

    def counts(offset_s):
        normal, swapped = fit.counts(offset_s * 1e12)
        return normal, swapped, False

    result = cal.calibrate(counts, lambda code, sign: -20e-12 + (1 if sign < 0 else -1) * code * unit,
                           tmp_path / "flag", report=print)
    assert result.done and not result.fail and result.steps == 2 and result.sign == -1
    assert abs(-20e-12 + result.code * unit) <= unit / 2 + 0.2e-12

    result = cal.calibrate(lambda offset_s: (1023, 200, True), lambda code, sign: 150e-12,
                           tmp_path / "ovf", report=print)
    assert result.fail and not result.done and result.code == 0
    assert result.pairs[0][2:] == (cal.OVERFLOW_COUNT, cal.OVERFLOW_COUNT)


def test_code_zero_takes_the_sign_the_logic_drives(tmp_path):
    assert cal.key(0, +1) == cal.key(0, -1) == (0, -1)
    assert cal.key(5, +1) == (5, +1)
    asked = []

    def offset(code, sign):
        asked.append((code, sign))
        return 0.3e-12

    result = cal.calibrate(lambda offset_s: (469, 469), offset, tmp_path, report=lambda line: None)
    assert result.code == 0
    assert asked == [(0, -1)]
