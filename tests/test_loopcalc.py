"""Loop calculation"""

from dataclasses import replace

import numpy as np
import pytest

from mesaclk.loopcalc import LoopError, LoopParams, crossover, design, open_loop

PLAN = LoopParams(icp=100e-6, kvco=2.0e9, n=16, r=4.24e3, c1=18.9e-12, c2=1.18e-12, tref=4e-9)


def test_plan_crossover_without_delay():
    f_c, margin = crossover(PLAN, delay=False)
    print(f"plan: {f_c / 1e6:.3f} MHz, {margin:.2f} deg without the sampling delay")
    assert f_c == pytest.approx(7.96e6, abs=0.05e6)
    assert margin == pytest.approx(62.7, abs=0.3)


def test_plan_crossover_with_delay():
    # half a reference period at 7.96 MHz is 5.73 degrees
    f_c, margin = crossover(PLAN)
    print(f"plan: {f_c / 1e6:.3f} MHz, {margin:.2f} deg with the sampling delay")
    assert f_c == pytest.approx(7.96e6, abs=0.05e6)
    assert margin == pytest.approx(57.0, abs=0.3)


def test_delay_cost():
    _, with_delay = crossover(PLAN)
    _, without = crossover(PLAN, delay=False)
    assert 5 <= without - with_delay <= 9


def test_unity_gain_at_crossover():
    f_c, _ = crossover(PLAN)
    assert abs(open_loop(f_c, PLAN)) == pytest.approx(1.0, rel=1e-6)
    assert abs(open_loop(f_c / 2, PLAN)) > 1 > abs(open_loop(f_c * 2, PLAN))


def test_pump_current_moves_crossover():
    f_c, _ = crossover(PLAN)
    f_double, _ = crossover(replace(PLAN, icp=200e-6))
    f_half, _ = crossover(replace(PLAN, icp=50e-6))
    print(f"pump: {f_half / 1e6:.2f}, {f_c / 1e6:.2f}, {f_double / 1e6:.2f} MHz")
    assert 1.5 * f_c < f_double < 2.2 * f_c
    assert 0.45 * f_c < f_half < 0.75 * f_c


def test_division_ratio_lowers_crossover():
    f_16, _ = crossover(PLAN)
    f_12, _ = crossover(replace(PLAN, n=12))
    f_18, _ = crossover(replace(PLAN, n=18))
    assert f_18 < f_16 < f_12


def test_design_scales_filter():
    params = design(PLAN, kvco=1.4e9)
    f_c, margin = crossover(params, delay=False)
    print(f"design: R {params.r:.0f}, C1 {params.c1 * 1e12:.2f} pF, C2 {params.c2 * 1e12:.3f} pF")
    assert f_c == pytest.approx(8e6, rel=1e-6)
    assert margin == pytest.approx(crossover(PLAN, delay=False)[1], abs=1e-6)
    assert params.icp == PLAN.icp
    assert params.r * params.c1 * 8e6 == pytest.approx(PLAN.r * PLAN.c1 * crossover(PLAN)[0], rel=1e-9)


def test_design_scales_pump():
    low = design(PLAN, kvco=1.0e9, hold="filter")
    high = design(PLAN, kvco=4.0e9, hold="filter")
    assert crossover(low)[0] == pytest.approx(8e6, rel=1e-6)
    assert crossover(high)[0] == pytest.approx(8e6, rel=1e-6)
    assert low.icp > PLAN.icp > high.icp
    assert (low.r, low.c1, low.c2) == (PLAN.r, PLAN.c1, PLAN.c2)


@pytest.mark.parametrize("field,value", [
    ("icp", 0.0), ("kvco", -2e9), ("c1", float("nan")), ("r", "4.24k"), ("n", None), ("tref", True),
])
def test_garbled_parameters_fail(field, value):
    with pytest.raises(LoopError):
        crossover(replace(PLAN, **{field: value}))


def test_garbled_frequency_fails():
    with pytest.raises(LoopError):
        open_loop(np.array([1e6, -1e6]), PLAN)
    with pytest.raises(LoopError):
        design(PLAN, kvco=2e9, hold="both")
