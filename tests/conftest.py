# Shared fixtures of the tests

import hashlib
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def patched_copy(tmp_path):
    """Return a function that copies rtl/ and tb/, applies a deliberate test bug to the copy and returns it."""

    def apply(patch):
        lines = Path(patch).read_text().splitlines()
        assert lines[0].startswith("Deliberate test bug"), "the patch must say first that it is a deliberate test bug"
        design = hashlib.sha256((ROOT / "rtl/cal.sv").read_bytes()).hexdigest()

        # apply the patch to a copy
        copy = tmp_path / "copy"
        for folder in ("rtl", "tb"):
            shutil.copytree(ROOT / folder, copy / folder)
        command = shutil.which("patch")
        if command is None:
            pytest.fail("patch is not on PATH")
        proc = subprocess.run([command, "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                              capture_output=True, text=True, timeout=60)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        assert hashlib.sha256((ROOT / "rtl/cal.sv").read_bytes()).hexdigest() == design
        return copy

    return apply
