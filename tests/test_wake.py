"""Tests of the wake bench's measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import wake  # noqa: E402
from mesaclk import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def waveform(settle_tau, final_error, span=400e-9, points=4001, start=20e-9, level=0.35):
    times = np.linspace(0.0, span, points)
    lag = np.clip(times - start, 0.0, None)
    error = np.where(times < start, -level, final_error - (final_error + level) * np.exp(-lag / settle_tau))
    return {"time": times, "v(vctrl)": np.full(points, level), "v(xcp.dummy)": level + error,
            "v(xcp.tdummy)": level + error}


def test_stored_case_before_the_fix_at_tt():
    print("case: tt before the fix, both servos settle before the release")
    figures = wake.measure(spice.read_wrdata(CASES / "wake_tt_before.txt"))
    assert figures["tdummy_offset"] * 1e3 == pytest.approx(0.087, abs=0.01)
    assert figures["dummy_offset"] * 1e3 == pytest.approx(3.005, abs=0.01)
    assert figures["tdummy_settle"] * 1e9 == pytest.approx(220.8, abs=2)
    assert figures["dummy_settle"] * 1e9 == pytest.approx(78.9, abs=2)
    assert "tdummy_settled = 1 (case, transistors)" in wake.report(figures, "case")


def test_stored_case_before_the_fix_at_ss_cold():
    print("case: ss and -40 C before the fix, tdummy still 127 mV off at the release")
    figures = wake.measure(spice.read_wrdata(CASES / "wake_sscold_before.txt"))
    assert figures["tdummy_offset"] * 1e3 == pytest.approx(127.3, abs=0.5)
    lines = wake.report(figures, "case")
    assert "tdummy_settled = 0 (case, transistors)" in lines
    assert not any(line.startswith("tdummy_settle_ns") for line in lines)
    assert "dummy_settled = 1 (case, transistors)" in lines


def test_settle_of_an_exponential():
    print("settle: 20 ns time constant from 350 mV off, band 3 mV")
    data = waveform(20e-9, 0.0)
    error = data["v(xcp.tdummy)"] - data["v(vctrl)"]
    found = wake.settle(data["time"], error, 20e-9)
    assert found == pytest.approx(20e-9 * np.log(0.35 / 3e-3), rel=2e-3)


def test_settle_about_a_final_offset():
    print("settle: the band is taken about the level at the end, not about vctrl")
    data = waveform(20e-9, 5e-3)
    error = data["v(xcp.tdummy)"] - data["v(vctrl)"]
    assert wake.settle(data["time"], error, 20e-9) == pytest.approx(20e-9 * np.log(0.355 / 3e-3), rel=2e-3)


def test_slow_servo_counts_as_not_settled():
    print("report: a servo still moving at the release is not settled")
    figures = wake.measure(waveform(300e-9, 0.0))
    assert abs(figures["tdummy_drift"]) > wake.DRIFT
    assert "tdummy_settled = 0 (case, transistors)" in wake.report(figures, "case")


def test_error_outside_the_band_at_the_end():
    times = np.linspace(0.0, 100e-9, 101)
    error = np.where(times < 100e-9, 0.0, 0.01)
    assert wake.settle(times, error, 10e-9, final_span=1.5e-9) is None


def test_run_ending_before_the_release_fails():
    data = waveform(20e-9, 0.0, span=300e-9)
    with pytest.raises(wake.WakeError, match="before the release"):
        wake.measure(data)


def test_missing_column_fails():
    data = waveform(20e-9, 0.0)
    del data["v(xcp.tdummy)"]
    with pytest.raises(wake.WakeError, match="no column"):
        wake.measure(data)


def test_non_finite_value_fails():
    data = waveform(20e-9, 0.0)
    data["v(xcp.dummy)"][100] = np.nan
    with pytest.raises(wake.WakeError, match="not finite"):
        wake.measure(data)
