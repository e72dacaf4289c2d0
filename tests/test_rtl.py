"""Logic lint, synthesis and reset test"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = "mesaclk_ctrl"
SOURCES = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
LATCHES = "t:*latch* t:*LATCH*"
FIGURE = re.compile(r"^logic\.reset_unknowns = (\d+)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=ROOT, timeout=300):
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def synthesis_script(sources, top):
    return (f"read_slang {' '.join(sources)} --top {top}; synth -top {top}; check -assert; "
            f"select -assert-none {LATCHES}; stat")


def test_sources_found():
    assert "rtl/mesaclk_ctrl.sv" in SOURCES and "rtl/cal.sv" in SOURCES, SOURCES


def test_lint_clean():
    proc = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP] + SOURCES)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_synthesis_without_latches():
    proc = run([tool("yosys"), "-p", synthesis_script(SOURCES, TOP)])
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output[-3000:]
    assert "Found and reported 0 problems" in output, output[-3000:]
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    assert cells, "no cell count in the yosys statistics"
    print(f"synthesis: {TOP} has {cells[-1]} cells and no latch")


def test_latch_check_can_fail(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text(
        "module latch_probe (input logic enable, input logic d, output logic q);\n"
        "  always_latch if (enable) q = d;\n"
        "endmodule\n"
    )
    proc = run([tool("yosys"), "-p", synthesis_script([str(source)], "latch_probe")])
    print(f"latch probe: yosys exit {proc.returncode}")
    assert proc.returncode != 0, "a module with a latch passed the latch check"
    assert "selection is not empty" in proc.stdout + proc.stderr, (proc.stdout + proc.stderr)[-3000:]


def reset_test(root, folder):
    binary = Path(folder) / "reset_tb.vvp"
    sources = ["tb/reset_tb.sv"] + sorted(str(path.relative_to(root)) for path in (root / "rtl").glob("*.sv"))
    build = run([tool("iverilog"), "-g2012", "-o", str(binary)] + sources, cwd=root)
    assert build.returncode == 0, build.stdout + build.stderr
    proc = run([tool("vvp"), "-n", str(binary)], cwd=root)
    figures = [int(match.group(1)) for match in map(FIGURE.match, proc.stdout.splitlines()) if match]
    print(proc.stderr)
    assert len(figures) == 1, proc.stdout
    return figures[0], proc.returncode


def test_reset_test_passes(tmp_path):
    unknowns, code = reset_test(ROOT, tmp_path)
    print(f"reset test: {unknowns} unknown output bits, exit {code}")
    assert unknowns == 0 and code == 0


def test_reset_test_catches_unreset_output(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)

    # Deliberate test bug: drop the swallow count from the top's reset.
    top = copy / "rtl/mesaclk_ctrl.sv"
    text = top.read_text()
    line = "      swallow <= 3'd4;\n    end else begin"
    assert text.count(line) == 1, "the swallow reset line has moved"
    top.write_text(text.replace(line, "    end else begin"))

    unknowns, code = reset_test(copy, tmp_path)
    print(f"reset test with the swallow count unreset: {unknowns} unknown output bits, exit {code}")
    assert unknowns == 3 and code != 0
