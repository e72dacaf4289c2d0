"""Model deck: its parameters, measurements and the phase hold"""

import re

import numpy as np
import pytest

from mesaclk import modeldeck
from mesaclk.modeldeck import DeckError


def test_every_name_has_one_param_line():
    text = modeldeck.DECK.read_text()
    for name in modeldeck.FITTED + modeldeck.SETTINGS:
        lines = re.findall(rf"^\.param\s+{name}\s*=", text, re.MULTILINE)
        assert len(lines) == 1, name


def test_set_params_writes_the_value():
    text = modeldeck.set_params(modeldeck.DECK.read_text(), {"q_offset": 1.5e-16, "ratio": 13})
    values = modeldeck.deck_defaults(text)
    assert values["q_offset"] == pytest.approx(1.5e-16)
    assert values["ratio"] == 13


@pytest.mark.parametrize("values", [{"no_such_param": 1.0}, {"i_up": float("nan")}, {"r": "1k"}])
def test_set_params_refuses(values):
    with pytest.raises(DeckError):
        modeldeck.set_params(modeldeck.DECK.read_text(), values)


def test_split_fitted_sends_tdc_and_divider_to_the_logic():
    deck, logic = modeldeck.split_fitted({"i_up": 1e-4, "stage": 15e-12, "divider_delay": 70e-12})
    assert deck == {"i_up": 1e-4}
    assert logic == {"stage": 15e-12, "divider": 70e-12}
    with pytest.raises(DeckError):
        modeldeck.split_fitted({"icp": 1e-4})


def test_phase_error_sign_and_size():
    period = 4e-9
    ref = 10e-9 + np.arange(30) * period
    fb = ref + 3e-12
    _, errors = modeldeck.loop_errors(ref, fb, 0.0, period)
    print(f"fb late by 3 ps reads {errors.mean() * 1e12:+.3f} ps")
    assert errors == pytest.approx(np.full(30, 3e-12), abs=1e-18)
    _, errors = modeldeck.loop_errors(fb, ref, 0.0, period)
    assert errors == pytest.approx(np.full(30, -3e-12), abs=1e-18)


def test_errors_start_with_the_loop():
    period = 4e-9
    ref = np.arange(40) * period
    fb = ref + 1e-12
    kept, errors = modeldeck.loop_errors(ref, fb, 10.5 * period, period)
    assert kept[0] == pytest.approx(11 * period)
    assert errors.size == 29


def test_settle_time_known_answer():
    period = 4e-9
    ref = np.arange(80) * period
    errors = np.where(np.arange(80) < 30, 200e-12 * 0.8 ** np.arange(80), 0.0) + 1e-12
    # the error first stays within 10 ps of its final phase at the edge after 200 ps 0.8^k reaches 10 ps
    first = int(np.ceil(np.log(10 / 200) / np.log(0.8)))
    assert modeldeck.settle_time(ref, errors, 0.0) == pytest.approx(first * period)
    assert modeldeck.settle_time(ref, errors, 2 * period) == pytest.approx((first - 2) * period)
    with pytest.raises(DeckError):
        modeldeck.settle_time(ref[:30], errors[:30], 0.0)


def test_run_stopped_early_raises():
    data = {"time": np.linspace(0, 1.2e-6, 50)}
    modeldeck.check_complete(data, 1.2e-6)
    with pytest.raises(DeckError):
        modeldeck.check_complete(data, 2e-6)


def test_missing_column_raises(tmp_path):
    path = tmp_path / "model.dat"
    names = [name for name in modeldeck.COLUMNS if name != "v(fbv)"]
    rows = "\n".join(" ".join(f"{value:.4e}" for value in [k * 1e-12] * len(names)) for k in range(5))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    with pytest.raises(DeckError, match="fbv"):
        modeldeck.read_columns(path)


@pytest.mark.parametrize("log", [
    "Cannot open shared library ./mesaclk_model.so: undefined symbol\nd_cosim failed to load simulation binary.\n",
    "mesaclk_model: t=10.0e-12 state BIAS\nmesaclk_model: t=12.0e-12 stat BIAS\n",
    "no events at all\n",
])
def test_logic_failure_raises(log):
    with pytest.raises(DeckError):
        modeldeck.logic_events(log)


@pytest.mark.parametrize("max_step", [50e-12, 5e-12])
def test_hold_at_zero_offset(tmp_path, max_step):
    # With no static offset and matched currents the loop must hold within 0.1 ps of zero
    # phase error at either step, as the review's finding R25 asks.
    found = modeldeck.hold(tmp_path, {"q_offset": 0.0}, max_step=max_step)
    print(f"held at {found['phase_ps']:+.4f} ps with a {max_step * 1e12:g} ps step")
    assert abs(found["phase_ps"]) <= 0.1
    assert found["spread_ps"] <= 0.2
