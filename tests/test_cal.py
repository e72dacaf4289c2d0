import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/cal.sv", ROOT / "rtl/tdc_decode.sv"]
SOURCES = [ROOT / "tb/cal_tb.sv", ROOT / "tb/cal_tdc_model.sv"] + RTL


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_cal_lint():
    proc = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "cal"] + [str(path) for path in RTL],
        capture_output=True, text=True, timeout=120,
    )
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0


def test_cal_bench(tmp_path):
    binary = tmp_path / "cal_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stderr
    proc = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(proc.stdout + proc.stderr)
    summary = re.search(r"^cal_tb: (\d+) passed, (\d+) failed$", proc.stdout, re.MULTILINE)
    assert summary, "no summary line from the bench"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, [line for line in proc.stdout.splitlines() if line.startswith("FAIL")]
    assert passed >= 20
    assert proc.returncode == 0
