"""Model against the ten-cycle run"""

from dataclasses import replace

import numpy as np
import pytest

from mesaclk import compare, model
from mesaclk.model import ModelError, ModelParams

# the loop bench's fit at tt in the whole signoff run of 076dc92, with a straight tuning curve
TT = ModelParams(band=3, f0=4.043e9, kv=4.79e9, k2=0.0, v0=0.35, i_up=112.8e-6, i_down=112.5e-6,
                 reset_pulse=163e-12, divider_delay=75e-12, r=1.57e3, c1=51.0e-12, c2=3.19e-12)
STEP = 50e-12
FIRST_REF = 3e-9
REF = FIRST_REF + np.arange(11) * model.TREF


def icp(params):
    return (params.i_up + params.i_down) / 2


def core_from_model(params, folder, vctrl=None, vc1=None, start=FIRST_REF - 0.2e-9, first_error=-STEP,
                    open_vctrl=None, icp0=None):
    """A ten-cycle record made by the model itself, in lock with fb a step ahead of ref."""
    lock = model.lock_vctrl(params)
    vctrl = lock if vctrl is None else vctrl
    vc1 = lock if vc1 is None else vc1
    errors = compare.run_from(params, folder, REF, vctrl, vc1, start, first_error)
    open_vctrl = lock if open_vctrl is None else open_vctrl
    return {
        "open_vctrl": open_vctrl, "open_frequency": float(params.frequency(open_vctrl)),
        "start_time": start, "vctrl0": vctrl, "vc1_0": vc1,
        "icp0": icp(params) if icp0 is None else icp0, "icp_end": icp(params),
        "first_error": first_error, "ref_edges": REF.copy(), "fb_edges": REF + errors, "errors": errors,
    }


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tt")
    return folder, core_from_model(TT, folder)


@pytest.fixture
def tt_core(tt_run):
    return dict(tt_run[1])


# Metric

def test_error_pct_known_answer():
    measured = np.array([-50, -40, -30, -20]) * 1e-12
    predicted = np.array([-50, -45, -20, -20]) * 1e-12
    assert compare.model_error_pct(measured, predicted, STEP) == pytest.approx(20.0)
    assert compare.model_error_pct(predicted, measured, STEP) == pytest.approx(20.0)
    assert compare.model_error_pct(measured, predicted, -STEP) == pytest.approx(20.0)
    assert compare.model_error_pct(measured, predicted, 2 * STEP) == pytest.approx(10.0)


def test_error_pct_takes_worst_of_either_sign():
    # 6 ps late in one cycle and 9 ps early in another, in both orders
    base = np.zeros(4)
    for worst_first in (True, False):
        deviation = np.array([-9e-12, 0, 6e-12, 0]) if worst_first else np.array([6e-12, 0, -9e-12, 0])
        assert compare.model_error_pct(base + deviation, base, STEP) == pytest.approx(18.0)


@pytest.mark.parametrize("measured,predicted,step", [
    ([], [], STEP),
    ([1e-12, 2e-12], [1e-12], STEP),
    ([1e-12, float("nan")], [1e-12, 2e-12], STEP),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], float("inf")),
    (["1p", "2p"], [1e-12, 2e-12], STEP),
    ([[1e-12, 2e-12]], [[1e-12, 2e-12]], STEP),
])
def test_error_pct_garbled_fails(measured, predicted, step):
    with pytest.raises(ModelError):
        compare.model_error_pct(measured, predicted, step)


# Start state, tuning anchor and Icp

def test_anchored_shifts_through_open_point():
    params = ModelParams(f0=4.0e9, kv=2.0e9, k2=4.0e9, v0=0.35)
    shifted, residual = compare.anchored(params, 0.40, 4.12e9)
    # the fit gives 4.0 + 0.1 + 0.01 = 4.11 GHz at 0.40 V, 10 MHz under the run
    assert residual == pytest.approx(4.11 / 4.12 - 1, rel=1e-9)
    assert shifted.frequency(0.40) == pytest.approx(4.12e9, rel=1e-12)
    assert (shifted.kv, shifted.k2) == (params.kv, params.k2)
    lower, residual = compare.anchored(params, 0.40, 4.10e9)
    assert residual > 0 and lower.frequency(0.40) == pytest.approx(4.10e9, rel=1e-12)


def test_scaled_icp_keeps_the_branch_ratio():
    for up, down in ((80e-6, 120e-6), (120e-6, 80e-6)):
        scaled, scale = compare.scaled_icp(ModelParams(i_up=up, i_down=down, i_unit=1e-6), 150e-6)
        assert scale == pytest.approx(1.5)
        assert (scaled.i_up, scaled.i_down) == pytest.approx((1.5 * up, 1.5 * down))
        assert scaled.i_unit == pytest.approx(1.5e-6)


def test_state_before_undoes_the_pump_charge():
    params = ModelParams(i_up=100e-6, i_down=100e-6, r=1e12, c1=50e-12, c2=5e-12)
    # down ran 50 ps before the state was read: vctrl stood 1 mV higher then
    vctrl, vc1 = compare.state_before(params, 0.35, 0.35, 3e-9, np.inf, 3e-9 - 50e-12, 3e-9 - 70e-12)
    assert vctrl == pytest.approx(0.351, abs=1e-7)
    assert vc1 == pytest.approx(0.35, abs=1e-9)
    vctrl, vc1 = compare.state_before(params, 0.35, 0.35, 3e-9, 3e-9 - 50e-12, np.inf, 3e-9 - 70e-12)
    assert vctrl == pytest.approx(0.349, abs=1e-7)


def test_state_before_keeps_charge_through_the_resistor():
    params = ModelParams(i_up=100e-6, i_down=100e-6, r=2e3, c1=50e-12, c2=5e-12)
    vctrl, vc1 = compare.state_before(params, 0.36, 0.35, 3e-9, np.inf, np.inf, 2e-9)
    # no pump: the charge on both plates is the same 1 ns earlier, and the plates stood further apart
    assert 5e-12 * vctrl + 50e-12 * vc1 == pytest.approx(5e-12 * 0.36 + 50e-12 * 0.35, rel=1e-9)
    assert vctrl - vc1 > 0.01


# Comparison runs

def test_model_against_itself_reads_zero(tt_core, tmp_path):
    result = compare.model_from_core(TT, tt_core, tmp_path)
    print("model errors (ps):", np.round(result["errors"] * 1e12, 2))
    assert result["residual"] == pytest.approx(0.0, abs=1e-12)
    assert result["scale"] == pytest.approx(1.0, abs=1e-12)
    assert compare.model_error_pct(tt_core["errors"], result["errors"], STEP) == pytest.approx(0.0, abs=1e-9)


def test_icp_times_1_6_reads_27_pct(tt_core, tmp_path):
    # This start reads 25.1%. The 27.0% of the former in-lock step also held each copy's own
    # static offset, which adds about 1.7 ps to the first error.
    fast = replace(TT, i_up=1.6 * TT.i_up, i_down=1.6 * TT.i_down)
    errors = compare.run_from(fast, tmp_path, REF, tt_core["vctrl0"], tt_core["vc1_0"],
                              tt_core["start_time"], tt_core["first_error"])
    pct = compare.model_error_pct(tt_core["errors"], errors, STEP)
    print(f"Icp x 1.6: {pct:.2f}%")
    assert pct == pytest.approx(27.0, abs=2.0)


def test_run_icp_carries_into_the_model(tmp_path):
    # a run at 1.6 Icp that reports it reads close to the model scaled to it, and far without
    fast = replace(TT, i_up=1.6 * TT.i_up, i_down=1.6 * TT.i_down)
    core = core_from_model(fast, tmp_path / "fast")
    pct = compare.model_error_pct(core["errors"], compare.model_from_core(TT, core, tmp_path / "a")["errors"], STEP)
    assert pct < 1.0
    wrong = dict(core, icp0=icp(TT))
    pct = compare.model_error_pct(core["errors"], compare.model_from_core(TT, wrong, tmp_path / "b")["errors"], STEP)
    assert pct > 15.0


def test_open_loop_point_anchors_the_curve(tmp_path):
    # a ring 0.1% fast at the lock point reads close once the open-loop run anchors the fit
    fast = replace(TT, f0=TT.f0 * 1.001)
    core = core_from_model(fast, tmp_path / "fast", vctrl=model.lock_vctrl(TT), vc1=model.lock_vctrl(TT))
    result = compare.model_from_core(TT, core, tmp_path / "a")
    assert result["residual"] == pytest.approx(-0.001, rel=0.05)
    assert compare.model_error_pct(core["errors"], result["errors"], STEP) < 1.0
    unanchored = dict(core, open_frequency=float(TT.frequency(core["open_vctrl"])))
    result = compare.model_from_core(TT, unanchored, tmp_path / "b")
    assert compare.model_error_pct(core["errors"], result["errors"], STEP) > 15.0


def test_state_read_at_the_first_ref_edge(tt_run, tmp_path):
    # fb leads by the step, so the pump has run when the state is read at the ref edge
    folder, tt_core = tt_run
    data = model.spice.read_wrdata(folder / "loop.dat")
    origin = min(FIRST_REF, FIRST_REF + tt_core["first_error"], tt_core["start_time"]) - compare.LEAD
    at = FIRST_REF - origin
    late = dict(tt_core, start_time=FIRST_REF,
                vctrl0=float(np.interp(at, data["time"], data["v(vctrl)"])),
                vc1_0=float(np.interp(at, data["time"], data["v(vc1)"])))
    result = compare.model_from_core(TT, late, tmp_path)
    assert compare.model_error_pct(tt_core["errors"], result["errors"], STEP) < 2.0


# Missing or garbled baseline

@pytest.mark.parametrize("name", compare.SCALARS + compare.EDGES + ("errors",))
def test_missing_baseline_fails(tt_core, tmp_path, name):
    for broken in ({k: v for k, v in tt_core.items() if k != name}, dict(tt_core, **{name: None})):
        with pytest.raises(ModelError):
            compare.model_from_core(TT, broken, tmp_path)


@pytest.mark.parametrize("change", [
    {"errors": np.full(9, -10e-12)},
    {"ref_edges": REF[:9]},
    {"fb_edges": REF[:5]},
    {"open_frequency": float("nan")},
    {"open_frequency": 0.0},
    {"icp0": -1e-4},
    {"vctrl0": 0.9},
    {"first_error": -30e-12},
    {"first_error": 3e-9},
    {"ref_edges": REF[::-1]},
    {"errors": np.append(np.full(1, -STEP), np.full(10, -10e-12))},
    {"start_time": FIRST_REF + 1e-9},
    {"open_vctrl": "0.34"},
])
def test_garbled_baseline_fails(tt_core, tmp_path, change):
    with pytest.raises(ModelError):
        compare.model_from_core(TT, dict(tt_core, **change), tmp_path)


def test_errors_not_from_the_edges_fail(tt_core, tmp_path):
    # one fb edge 5 ps off its error, or the errors one cycle out of step with the edges
    moved = tt_core["fb_edges"].copy()
    moved[4] += 5e-12
    with pytest.raises(ModelError):
        compare.model_from_core(TT, dict(tt_core, fb_edges=moved), tmp_path)
    shifted = np.append(tt_core["errors"][:1], tt_core["errors"][:-1])
    with pytest.raises(ModelError):
        compare.model_from_core(TT, dict(tt_core, errors=shifted), tmp_path)
