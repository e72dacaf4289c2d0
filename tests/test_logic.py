"""Logic testbench cases, listed misses and the reversed tracker"""

import importlib.util
import resource
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/reversed_tracker.patch"
TRACKING = ["R27: offset rising at 0.03 ps/us", "R27: offset falling at 0.03 ps/us"]

# Load the bench's own builder and parser, so that the tests read its output the way signoff does.
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench/logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def run_cases(root, folder, only=None, optimise=True):
    """{case: outcome} of the testbench built from the sources under root."""
    tool("verilator")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    binary = bench.build(root, folder, optimise)
    listed = bench.names(binary)
    results = {}
    for index, name in listed:
        if only is not None and name not in only:
            continue
        print(f"case: {name}")
        results[name] = bench.run_case(binary, index, name)
        passed, figure, unit, failed, details = results[name]
        for line in details:
            print(f"  {line}")
        print(f"  {'pass' if passed else 'FAIL'}: figure {figure:g} {unit}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    print(f"logic_tb from {root}: {len(results)} cases, {seconds:.1f} s of user CPU with the build")
    return listed, results


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_cases(ROOT, tmp_path_factory.mktemp("logic_clean"))


# testbench

def test_every_case_runs_by_name(clean):
    listed, results = clean
    names = [name for _, name in listed]
    assert len(names) == len(set(names)), "two cases share a name"
    assert set(results) == set(names)
    for finding in ("finding 2:", "finding 4:", "finding 5:", "finding 6:", "finding 12:", "finding 15:", "R27:",
                    "R28:"):
        assert any(name.startswith(finding) for name in names), f"no case for {finding}"
    assert len(names) >= 30


def test_cases_pass_or_are_listed(clean):
    _, results = clean
    misses = bench.listed_misses(ROOT / bench.MISSES)
    failed = {name for name, outcome in results.items() if not outcome[0]}
    for name in sorted(failed & set(misses)):
        print(f"listed miss: {name}: {results[name][1]:g} {results[name][2]} (listed {misses[name][0]:g})")
    assert set(misses) <= set(results), f"listed misses with no case: {sorted(set(misses) - set(results))}"
    assert not failed - set(misses), f"cases that fail and are not listed: {sorted(failed - set(misses))}"
    assert not set(misses) - failed, f"listed misses that now pass: {sorted(set(misses) - failed)}"
    assert bench.count_failures(results, misses) == 0


def test_tracking_holds_within_one_unit(clean):
    _, results = clean
    for name in TRACKING:
        passed, figure, unit, _, _ = results[name]
        assert passed and unit == "ps", f"{name}: figure {figure} {unit}"


def test_reversed_tracker_fails_the_tracking_case(clean, tmp_path, patched_copy):
    copy = patched_copy(FAULT)
    _, faulty = run_cases(copy, tmp_path / "run", only=TRACKING, optimise=False)
    _, results = clean
    assert set(faulty) == set(TRACKING)
    for name in TRACKING:
        assert results[name][0], f"{name} fails on the design"
    assert not faulty[TRACKING[0]][0], f"the reversed tracker passes {TRACKING[0]!r}"
    print(f"reversed tracker: {TRACKING[0]} reads {faulty[TRACKING[0]][1]:g} ps")


# bench output and counting

GOOD = ("case: a b\nnote: x = 1\nfail: y\nFAIL: a b (figure 2.500 ps, 1 of 4 checks failed)\n"
        "- tb/logic_tb.sv:9: Verilog $finish\n")


def test_parse_reads_a_case():
    assert bench.parse("a b", GOOD) == (False, 2.5, "ps", 1, ["note: x = 1", "fail: y"])
    assert bench.parse("c", "case: c\npass: c (figure 0.000 checks, 0 of 3 checks failed)\n")[:4] == (
        True, 0.0, "checks", 0)


def test_parse_refuses_garbled_output():
    for text in ("", "case: a b\n", GOOD.replace("case: a b", "case: a c"), GOOD + GOOD,
                 GOOD.replace("FAIL:", "pass:"), GOOD.replace("1 of 4", "5 of 4"),
                 GOOD + "%Error: something\n", "note: early\n" + GOOD,
                 "case: a b\npass: a b (figure 0.000 checks, 0 of 0 checks failed)\n"):
        with pytest.raises(bench.BenchError):
            bench.parse("a b", text)


def test_failures_count_unlisted_checks_and_grown_misses():
    def outcome(passed, figure, failed, unit="ps"):
        return (passed, figure, unit, failed, [])

    misses = {"m": (3.0, "ps", "why")}
    assert bench.count_failures({"a": outcome(True, 0.1, 0), "m": outcome(False, 3.3, 1)}, misses) == 0
    assert bench.count_failures({"a": outcome(True, 0.1, 0), "m": outcome(False, 3.31, 1)}, misses) == 1
    assert bench.count_failures({"a": outcome(False, 2.0, 2), "m": outcome(False, 1.0, 1)}, misses) == 2
    assert bench.count_failures({"m": outcome(False, 1.0, 1, "checks")}, misses) == 1
    assert bench.count_failures({"a": outcome(True, 0.0, 0)}, misses) == 1


def test_misses_need_a_figure_and_reason(tmp_path):
    assert bench.listed_misses(ROOT / bench.MISSES)
    path = tmp_path / "misses.toml"
    for text in ('[[miss]]\ncase = "a"\nfigure = "1 ps"\nunit = "ps"\nreason = "b"\n',
                 '[[miss]]\ncase = "a"\nfigure = 1.0\nunit = "ps"\n',
                 '[[miss]]\ncase = "a"\nfigure = 1.0\nreason = "b"\n',
                 '[[miss]]\ncase = "a"\nfigure = 1.0\nunit = "ps"\nreason = "b"\n' * 2):
        path.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.listed_misses(path)
