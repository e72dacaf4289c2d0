"""Model fits at one corner"""

import numpy as np
import pytest

from mesaclk import modelfit, tdc
from mesaclk.modelfit import FitError

V0 = 0.35


def band_curve(band, vctrl):
    # stand-in bands of the size the range bench sees, each 4% slower than the one before
    x = np.asarray(vctrl) - V0
    return 5.0e9 * 0.96 ** band + 4.8e9 * x - 2.0e9 * x * x


def table(points=(0.20, 0.30, 0.40, 0.50), bands=range(16)):
    return {band: (list(points), list(band_curve(band, points))) for band in bands}


def test_fit_points_cover_the_matching_range():
    points = modelfit.fit_points(0.70)
    print(f"fit points {points}")
    assert points[0] == pytest.approx(0.20) and points[-1] == pytest.approx(0.50)
    assert len(points) == modelfit.FIT_POINTS >= 3
    assert modelfit.held_out_point(points) not in points
    assert points[0] < modelfit.held_out_point(points) < points[1]


def test_every_band_recovered():
    fits = modelfit.table_fits(table(), V0)
    values = modelfit.tuning_params(fits)
    print(f"band 0 f0 {values['f0_0'] / 1e9:.4f} GHz, band 15 f0 {values['f0_15'] / 1e9:.4f} GHz")
    for band in range(16):
        assert values[f"f0_{band}"] == pytest.approx(5.0e9 * 0.96 ** band, rel=1e-9)
        assert values[f"kv_{band}"] == pytest.approx(4.8e9, rel=1e-9)
        assert values[f"k2_{band}"] == pytest.approx(-2.0e9, rel=1e-6)
        assert fits[band][3] < 1.0


def test_three_points_are_enough():
    fits = modelfit.table_fits(table(points=(0.20, 0.35, 0.50)), V0)
    assert fits[7][1] == pytest.approx(4.8e9, rel=1e-9)


def test_fit_predicts_a_point_outside_it():
    fits = modelfit.table_fits(table(), V0)
    assert modelfit.curve(fits[5], 0.25, V0) == pytest.approx(band_curve(5, 0.25), rel=1e-9)


def test_missing_band_fails():
    partial = table(bands=[band for band in range(16) if band != 9])
    with pytest.raises(FitError, match="band 9 is missing"):
        modelfit.table_fits(partial, V0)


def test_missing_band_fails_in_params():
    fits = modelfit.table_fits(table(), V0)
    del fits[3]
    with pytest.raises(FitError, match="band 3"):
        modelfit.tuning_params(fits)


@pytest.mark.parametrize("frequencies", [
    [4.0e9, 3.9e9, 3.8e9, 3.7e9],
    [4.0e9, 4.1e9, 4.05e9, 4.2e9],
    [4.0e9, 4.0e9, 4.1e9, 4.2e9],
])
def test_curve_that_does_not_rise_fails(frequencies):
    broken = table()
    broken[4] = (broken[4][0], frequencies)
    with pytest.raises(FitError, match="band 4"):
        modelfit.table_fits(broken, V0)


@pytest.mark.parametrize("frequencies", [
    [4.0e9, float("nan"), 4.2e9, 4.3e9],
    [4.0e9, 4.1e9],
    [4.0e9, -1.0, 4.2e9, 4.3e9],
])
def test_garbled_curve_fails(frequencies):
    broken = table()
    broken[2] = (broken[2][0][:len(frequencies)], frequencies)
    with pytest.raises(FitError):
        modelfit.table_fits(broken, V0)


def test_nearest_band_at_vpre():
    fits = modelfit.table_fits(table(), V0)
    target = float(band_curve(6, 0.34))
    assert modelfit.nearest_band(fits, target, 0.34, V0) == 6
    # a higher preset level picks a slower band for the same target
    assert modelfit.nearest_band(fits, target, 0.44, V0) > 6


def test_offset_charge_sign_and_size():
    assert modelfit.offset_charge(2e-12, 100e-6) == pytest.approx(2e-16)
    assert modelfit.offset_charge(-3e-12, 50e-6) == pytest.approx(-1.5e-16)
    with pytest.raises(FitError):
        modelfit.offset_charge(1e-12, 0.0)
    with pytest.raises(FitError):
        modelfit.offset_charge(float("nan"), 100e-6)


def test_bias_figures():
    values = {
        "pre_vctrl_0": 0.344, "pre_vctrl_plus": 0.3463, "pre_vctrl_minus": 0.3417,
        "pre_vc1_0": 0.344, "pre_vc1_plus": 0.3464, "pre_vc1_minus": 0.3416,
        "hold_vctrl_0": 0.343, "hold_vctrl_plus": 0.371, "hold_vctrl_minus": 0.315,
        "hold_vc1_0": 0.343, "hold_vc1_plus": 0.372, "hold_vc1_minus": 0.314,
    }
    found = modelfit.bias_figures(values)
    assert found["r_pre_vctrl"] == pytest.approx(0.0046 / 40e-6)
    assert found["r_pre_vc1"] == pytest.approx(0.0048 / 40e-6)
    assert found["r_hold_vctrl"] == pytest.approx(0.056 / 2e-6)
    assert found["v_pre_vctrl"] == 0.344 and found["v_hold_vc1"] == 0.343

    # a plate that falls as current is pushed in is refused
    values["hold_vc1_plus"], values["hold_vc1_minus"] = 0.314, 0.372
    with pytest.raises(FitError, match="vc1"):
        modelfit.bias_figures(values)


def test_hold_leak():
    # a divider 10 mV low through 25 kOhm draws 0.4 uA; the pump adds 1 nA
    assert modelfit.hold_leak(0.34, 25e3, 0.70, 1e-9) == pytest.approx(-0.4e-6 + 1e-9)
    assert modelfit.hold_leak(0.36, 25e3, 0.70, 0.0) == pytest.approx(0.4e-6)
    with pytest.raises(FitError):
        modelfit.hold_leak(0.35, 0.0, 0.70, 0.0)


def tdc_run_of(insertion=70e-12, td=110e-12, skew=1e-12, stage=15e-12, loss=0.0):
    """A characterisation run of a TDC that keeps its phase: one long window, two in each order."""
    first, period = 0.7e-9, 0.4e-9
    starts = first + np.array([0, 2, 3, 4, 5]) * period
    widths = [period + td, td + skew, td + skew, td - skew, td - skew]
    windows = np.array([[start + insertion, start + insertion + width] for start, width in zip(starts, widths)])
    total = sum(width - loss for width in widths)
    events = np.arange(stage, total, stage)

    # lay the ring's steps out window by window, each window keeping its part-stage
    times = []
    run = 0.0
    for (opened, closed) in windows:
        while events.size and events[0] <= run + (closed - opened - loss):
            times.append(opened + events[0] - run)
            events = events[1:]
        run += closed - opened - loss
    return tdc.RingRun(windows=windows, events=np.array(times), vdd=0.7, cpu=0.0, end=starts[-1] + 0.5e-9,
                       starts=starts)


def test_tdc_figures_from_a_known_run():
    found = modelfit.tdc_figures(tdc_run_of(), settle=0.0)
    print(f"stage {found['stage'] * 1e12:.3f} ps, insertion {found['insertion'] * 1e12:.2f} ps, "
          f"td {found['td'] * 1e12:.2f} ps")
    assert found["stage"] == pytest.approx(15e-12, rel=0.02)
    assert found["insertion"] == pytest.approx(70e-12, rel=1e-6)
    assert found["td"] == pytest.approx(110e-12, abs=0.5e-12)
    assert found["window_skew"] == pytest.approx(1e-12, abs=1e-15)


def test_tdc_window_ahead_of_ref_fails():
    with pytest.raises(FitError):
        modelfit.tdc_figures(tdc_run_of(insertion=-5e-12), settle=0.0)


def test_header_with_temperature_and_supply():
    text = "* tt\n.temp 25\n.param vdd=0.7\n.param rspread=1.0\n"
    changed = modelfit.header_with(text, temperature=-40, vdd=0.665)
    assert ".temp -40\n" in changed and ".param vdd=0.665\n" in changed
    with pytest.raises(FitError):
        modelfit.header_with("* tt\n.temp 25\n", vdd=0.665)


def test_write_values(tmp_path):
    values = {name: float(index) + 0.5 for index, name in enumerate(modelfit.NAMES)}
    path = modelfit.write_values(values, tmp_path / "model_params.txt")
    lines = path.read_text().splitlines()
    assert len(lines) == len(modelfit.NAMES)
    assert lines[0] == "f0_0 0.5" and lines[-1].startswith("k2_vhigh ")

    # every name the deck sets must be there
    del values["q_offset"]
    with pytest.raises(FitError, match="q_offset"):
        modelfit.write_values(values, tmp_path / "short.txt")


def test_names_hold_every_deck_parameter():
    for name in ("f0_0", "kv_15", "k2_7", "v0", "i_unit_up", "i_unit_down", "q_offset", "r_preset", "r_hold",
                 "i_leak", "stage", "insertion", "td", "f0_cold", "k2_hot"):
        assert name in modelfit.NAMES
    assert len(set(modelfit.NAMES)) == len(modelfit.NAMES)


def test_drift_case_at_the_corner_takes_the_table(monkeypatch):
    runs = []

    def band_runs(folder, text, netlist, band, points, vdd, first, cap=None):
        runs.append((ring_temperature(text), vdd))
        return list(band_curve(band, points) * (1.01 if "125" in text else 1.0))

    def ring_temperature(text):
        return float(text.split(".temp ")[1].split()[0])

    monkeypatch.setattr(modelfit, "band_runs", band_runs)
    fit = modelfit.band_fit([0.2, 0.3, 0.4, 0.5], band_curve(3, [0.2, 0.3, 0.4, 0.5]), V0)
    header = "* ff\n.temp -40\n.param vdd=0.735\n"
    values = modelfit.drift_fits("unused", header, "cells", 3, fit, 0.735, V0)
    print(f"drift runs {runs}")
    assert (-40.0, 0.735) not in runs and len(runs) == 3
    assert values["f0_cold"] == fit[0]
    assert values["f0_hot"] == pytest.approx(1.01 * fit[0], rel=1e-6)
    assert set(values) == set(modelfit.DRIFT_NAMES)
