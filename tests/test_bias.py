"""Tests of the bias and preset measurements"""

import math

import numpy as np
import pytest

from mesaclk import bias
from mesaclk.bias import BiasError

TAU = 5e-9
START = 2e-9


def exponential(start_level, final, points=20001, span=100e-9):
    time = np.linspace(0, span, points)
    value = np.where(time < START, start_level,
                     final + (start_level - final) * np.exp(-(time - START) / TAU))
    return time, value


def test_settle_rising_exponential():
    print("settle: rise from 0 V to 0.35 V, band 5 mV")
    time, value = exponential(0.0, 0.35)
    assert bias.settle_time(time, value, START, 0.35, 5e-3) == pytest.approx(TAU * math.log(70), rel=1e-3)


def test_settle_falling_exponential():
    time, value = exponential(0.7, 0.35)
    assert bias.settle_time(time, value, START, 0.35, 5e-3) == pytest.approx(TAU * math.log(70), rel=1e-3)


def test_settle_takes_last_entry_after_overshoot():
    print("settle: ringing step keeps the last entry into the band")
    time = np.linspace(0, 200e-9, 40001)
    shifted = np.clip(time - START, 0, None)
    value = 1 - np.exp(-shifted / 20e-9) * np.cos(2 * np.pi * shifted / 20e-9)
    found = bias.settle_time(time, value, START, 1.0, 0.01)
    after = time >= START + found + 1e-12
    assert np.all(np.abs(value[after] - 1.0) <= 0.01)
    assert abs(value[np.searchsorted(time, START + found) - 2] - 1.0) > 0.009
    assert found > 20e-9 * math.log(100) * 0.9


def test_settle_already_inside():
    time = np.linspace(0, 10e-9, 101)
    assert bias.settle_time(time, np.full(time.size, 10e-6), START, 10e-6, 0.1e-6) == 0.0


def test_settle_too_short_run_fails():
    time, value = exponential(0.0, 0.35, span=20e-9)
    with pytest.raises(BiasError):
        bias.settle_time(time, value, START, 0.35, 5e-3)


@pytest.mark.parametrize("time, value, start, band", [
    ([0, 1e-9], [0.0], 0.0, 1e-3),
    ([0, 1e-9, 2e-9], [0.0, np.nan, 0.0], 0.0, 1e-3),
    ([0, 2e-9, 1e-9], [0.0, 0.0, 0.0], 0.0, 1e-3),
    ([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 5e-9, 1e-3),
    ([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.0, 0.0),
    ([], [], 0.0, 1e-3),
])
def test_settle_garbled_input(time, value, start, band):
    with pytest.raises(BiasError):
        bias.settle_time(time, value, start, 0.0, band)


def test_final_value_averages_tail():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, 0.0, 2.0)
    assert bias.final_value(time, value, 4e-9) == pytest.approx(2.0)
    assert bias.final_value(time, value, 10e-9 - 1e-12) == pytest.approx(1.0, abs=0.01)


def test_final_value_bad_span():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(BiasError):
        bias.final_value(time, time, 0)
    with pytest.raises(BiasError):
        bias.final_value(time, time, 20e-9)


def test_output_resistance():
    print("rout: 20 uA each way on a 250 Ohm source")
    assert bias.output_resistance(0.355, 0.345, 20e-6) == pytest.approx(250.0)


def test_output_resistance_swapped_or_bad():
    with pytest.raises(BiasError):
        bias.output_resistance(0.345, 0.355, 20e-6)
    with pytest.raises(BiasError):
        bias.output_resistance(0.355, 0.345, 0.0)
    with pytest.raises(BiasError):
        bias.output_resistance(float("nan"), 0.345, 20e-6)


def test_figure_line():
    assert bias.figure("icp_ua", 10.0667, "settle") == "icp_ua = 10.0667 (settle, transistors)"
    with pytest.raises(BiasError):
        bias.figure("icp_ua", float("inf"), "settle")
