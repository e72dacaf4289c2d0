import importlib.util
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from mesaclk import cal, tdc

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "bench/offset.py")
    module = importlib.util.module_from_spec(spec)
    # register it so that the seed workers can unpickle run_seed
    sys.modules["offset_bench"] = module
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# spur

PLAN = {"icp": 100e-6, "kvco": 2e9, "r": 4.24e3, "c1": 18.9e-12, "c2": 1.18e-12, "reset_s": 165e-12}


def test_spur_known_answer():
    # 3 ps, 100 uA, 165 ps pulse, 250 MHz, 4.24 kOhm, 18.9 pF, 1.18 pF, 2 GHz/V worked by hand:
    # I1 = 19.76 nA, |Z| = 534.6 Ohm, V1 = 10.56 uV, beta = 8.45e-5
    assert bench.spur_dbc(3e-12, **PLAN) == pytest.approx(-87.48, abs=0.05)
    assert bench.spur_dbc(-3e-12, **PLAN) == pytest.approx(-87.48, abs=0.05)


def test_spur_scales_with_gain():
    base = bench.spur_dbc(3e-12, **PLAN)
    assert bench.spur_dbc(3e-12, **dict(PLAN, kvco=4e9)) - base == pytest.approx(6.02, abs=0.01)
    assert bench.spur_dbc(6e-12, **PLAN) > base + 5.5


def test_spur_refuses_bad_input():
    with pytest.raises(ValueError):
        bench.spur_dbc(math.nan, **PLAN)
    with pytest.raises(ValueError):
        bench.spur_dbc(3e-12, **dict(PLAN, icp=-100e-6))
    with pytest.raises(ValueError):
        bench.spur_dbc(3e-12, **dict(PLAN, kvco=0.0))
    with pytest.raises(ValueError):
        bench.spur_dbc(3e-12, **dict(PLAN, reset_s=math.inf))


def test_worst_spur_in_both_orders():
    # a larger offset with a smaller Icp still wins while the product is larger
    first = {"seed": 1, "after": 2e-12, "icp": 120e-6}
    second = {"seed": 2, "after": -3e-12, "icp": 100e-6}
    values = {key: PLAN[key] for key in ("kvco", "r", "c1", "c2", "reset_s")}
    for results in ([first, second], [second, first]):
        spur, seed = bench.worst_spur(results, **values)
        assert seed == 2
        assert spur == pytest.approx(-87.48, abs=0.05)


# spur from the ripple of a one-cycle run

KVCO = 4.9e9
PERIOD = 4e-9


def sums(wave, end, start=0.4e-9, points=20001):
    """Fourier sums and end levels of wave(t) - vset from start to end, as the balance deck gives them."""
    times = np.linspace(start, end, points)
    values = wave(times)
    w = 2 * math.pi / PERIOD
    return (np.trapezoid(values * np.cos(w * (times - start)), times),
            np.trapezoid(values * np.sin(w * (times - start)), times),
            float(values[0]), float(values[-1]), start, end)


def sine(amplitude, phase=0.7):
    return lambda t: amplitude * np.sin(2 * math.pi * (t - 0.4e-9) / PERIOD + phase)


def bump(area, centre=0.6e-9, width=20e-12):
    return lambda t: area / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - centre) / width) ** 2)


def ramp(step, start=0.4e-9):
    return lambda t: step * (t - start) / 3.1e-9


def test_ripple_of_a_known_sine():
    # 20 uV over the whole period: spur 20 log10(4.9e9 * 20e-6 / 5e8) = -74.15 dBc
    amplitude = bench.ripple_amplitude(*sums(sine(20e-6), 4.4e-9), period=PERIOD)
    assert amplitude == pytest.approx(20e-6, rel=1e-3)
    assert bench.ripple_spur_dbc(amplitude, KVCO) == pytest.approx(-74.15, abs=0.1)


def test_ripple_of_a_bump_before_the_idle_pump():
    # a narrow bump of area A has a fundamental of 2 A / T exp(-(w sigma)^2 / 2); the run ends at
    # 3.5 ns and the idle pump holds the rest of the period
    area = 1e-14
    expected = 2 * area / PERIOD * math.exp(-0.5 * (2 * math.pi / PERIOD * 20e-12) ** 2)
    assert expected == pytest.approx(5e-6, rel=1e-3)
    amplitude = bench.ripple_amplitude(*sums(bump(area), 3.5e-9), period=PERIOD)
    assert amplitude == pytest.approx(expected, rel=1e-3)
    spur = bench.ripple_spur_dbc(amplitude, KVCO)
    assert spur == pytest.approx(20 * math.log10(KVCO * expected / 5e8), abs=0.1)


def test_ripple_ignores_a_ramp_and_an_offset():
    for wave, end in ((bump(1e-14), 3.5e-9), (sine(20e-6), 4.4e-9)):
        plain = bench.ripple_amplitude(*sums(wave, end), period=PERIOD)
        for step, level in ((30e-6, 0.0), (-1e-3, 2e-3)):
            ramped = bench.ripple_amplitude(*sums(lambda t: wave(t) + ramp(step)(t) + level, end),
                                            period=PERIOD)
            assert ramped == pytest.approx(plain, rel=1e-4)
    # a ramp alone leaves no ripple
    assert bench.ripple_amplitude(*sums(ramp(1e-3), 3.5e-9), period=PERIOD) < 1e-9


def test_ripple_spur_moves_6_db_with_twice_the_amplitude():
    one = bench.ripple_spur_dbc(bench.ripple_amplitude(*sums(bump(1e-14), 3.5e-9), period=PERIOD), KVCO)
    two = bench.ripple_spur_dbc(bench.ripple_amplitude(*sums(bump(2e-14), 3.5e-9), period=PERIOD), KVCO)
    assert two - one == pytest.approx(6.02, abs=0.01)
    assert bench.ripple_spur_dbc(10e-6, 2 * KVCO) - bench.ripple_spur_dbc(10e-6, KVCO) == pytest.approx(6.02, abs=0.01)


def test_ripple_spur_can_miss_its_limit():
    # a bump of 2 mV ripple reads -34.2 dBc at 4.9 GHz/V, above the -35 dBc of ref_spur
    area = 2e-3 * PERIOD / 2 / math.exp(-0.5 * (2 * math.pi / PERIOD * 20e-12) ** 2)
    spur = bench.ripple_spur_dbc(bench.ripple_amplitude(*sums(bump(area), 3.5e-9), period=PERIOD), KVCO)
    assert spur == pytest.approx(-34.15, abs=0.1)


def test_ripple_refuses_a_missing_or_garbled_waveform():
    good = sums(bump(1e-14), 3.5e-9)
    for index, bad in ((0, math.nan), (1, math.inf), (2, None), (3, "0.1"), (5, 0.4e-9), (5, 4.5e-9)):
        values = list(good)
        values[index] = bad
        with pytest.raises(ValueError):
            bench.ripple_amplitude(*values, period=PERIOD)
    with pytest.raises(ValueError):
        bench.ripple_spur_dbc(0.0, KVCO)
    with pytest.raises(ValueError):
        bench.ripple_spur_dbc(math.nan, KVCO)


def test_worst_ripple_spur_in_both_orders():
    first = {"seed": 1, "ripple": 5e-6}
    second = {"seed": 2, "ripple": 7e-6}
    for results in ([first, second], [second, first]):
        spur, number = bench.worst_ripple_spur(results, KVCO)
        assert number == 2
        assert spur == pytest.approx(20 * math.log10(KVCO * 7e-6 / 5e8), abs=1e-9)


def test_balance_measures_read_with_their_interval():
    text = ("va0                 =  2.000000e-01\n"
            "ripple_cos          =   -1.20387e-13 from=  4.00000e-10 to=  3.50000e-09\n")
    assert bench.pump._values(text, ["va0", "ripple_cos"]) == {"va0": 0.2, "ripple_cos": -1.20387e-13}
    for garbled in ("ripple_cos = failed\n", "ripple_cos = -1.2e-13 from= 4e-10 to=\n", "va0 = 0.2\n"):
        with pytest.raises(bench.pump.PumpError):
            bench.pump._values(garbled, ["ripple_cos"])


# balance session: code 0's sign, the sign step and the ripple at a zero

class LinePart(bench.pump.BalanceSession):
    """A part whose charge is a known line in offset, with Fourier sums that follow the charge.

    Code 0 has its zero at zero_ps on the down sign and step_ps less on the up sign, and a unit
    moves it by unit_ps. The slope is 5% above the nominal one that the session is given.
    """

    def __init__(self, zero_ps, step_ps, unit_ps=1.6, slope=110e-6):
        self.zero, self.step, self.unit = zero_ps * 1e-12, step_ps * 1e-12, unit_ps * 1e-12
        self.true_slope = 1.05 * slope
        self.nominal_slope = slope
        self.known, self.previous, self.base_slope = {}, {}, None
        self.vctrl = 0.35
        self.calls = []

    def zero_of(self, code, sign):
        if code == 0:
            return self.zero - (self.step if sign > 0 else 0.0)
        return self.zero - sign * code * self.unit

    def charges(self, code, sign, early, late=None):
        assert late is None
        self.calls.append((code, sign, early))
        # units of the selected sign add 1% each on their own side, as the session expects
        charge = self.true_slope * (1 + 0.01 * code * ((early > 0) == (sign > 0))) * (early - self.zero_of(code, sign))
        # sums and levels of a 6 uV ripple, with 3 uV more for each 0.1 ps of residual offset
        residual = charge / self.true_slope / 1e-13
        self.measures = {"ripple_cos": 1e-15 + 0.5e-15 * residual, "ripple_sin": -2e-15 + 0.2e-15 * residual,
                         "va0": 0.0, "va2": 1e-6 * residual, "start": 0.4e-9,
                         "end": 3.5e-9}
        return np.array([charge])


def test_session_balances_code_zero_on_the_down_sign_in_one_cycle_runs():
    session = LinePart(-12.0, 0.8)
    assert session.offset(0, +1) == pytest.approx(-12e-12, abs=1e-17)
    assert session.offset(0, -1) == session.offset(0, +1)
    # the first run, off zero so that the edges do not coincide, lands 0.6 ps off with the
    # nominal slope, and the second gives the part's own slope
    assert [(code, sign) for code, sign, _ in session.calls] == [(0, -1), (0, -1)]
    assert session.calls[0][2] == bench.pump.FIRST_GUESS != 0
    assert session.base_slope == pytest.approx(session.true_slope)
    assert session.offset(7, -1) == pytest.approx(-0.8e-12, abs=1e-17)
    assert len(session.calls) == 3


@pytest.mark.parametrize("step_ps", [0.8, -0.15, 0.0])
def test_session_sign_step_from_one_run_at_the_last_offset(step_ps):
    session = LinePart(-3.0, step_ps)
    session.offset(0, -1)
    runs = len(session.calls)
    assert session.sign_step() == pytest.approx(step_ps * 1e-12, abs=1e-16)
    assert len(session.calls) == runs + 1
    assert session.calls[-1][:2] == (0, +1)
    assert session.calls[-1][2] == session.calls[-2][2]
    assert session.sign_step() == pytest.approx(step_ps * 1e-12, abs=1e-16)
    assert len(session.calls) == runs + 1


def test_session_ripple_is_interpolated_to_zero_charge():
    session = LinePart(-5.0, 0.3)
    session.offset(0, -1)
    # the last run of code 4 lies 0.6 ps off its zero, so one run at the zero follows
    session.offset(4, -1)
    runs = len(session.calls)
    found = session.ripple(4, -1)
    assert len(session.calls) == runs + 1 and found["runs"] == 2
    assert found["zero"] == pytest.approx(1.4e-12, abs=1e-17)
    assert found["ripple_cos"] == pytest.approx(1e-15, rel=1e-6)
    assert found["ripple_sin"] == pytest.approx(-2e-15, rel=1e-6)
    assert found["va2"] == pytest.approx(0.0, abs=1e-12)


def test_session_ripple_takes_a_run_at_its_zero_as_it_is():
    session = LinePart(-1.0, 0.3)
    zero = session.offset(0, -1)
    session.last_runs[(0, -1)] = (zero + 0.01e-12, 0.0, dict(session.measures, ripple_cos=7e-15))
    runs = len(session.calls)
    found = session.ripple(0, +1)
    assert len(session.calls) == runs and found["runs"] == 1
    assert found["ripple_cos"] == 7e-15


def test_ripple_from_the_last_run_with_code_zeros_slope():
    session = LinePart(-5.0, 0.3)
    runs = bench.record_runs(session)
    session.offset(0, -1)
    # code 4's one run lies 0.6 ps off its zero, and code 0's two runs give the sums' slope
    zero = session.offset(4, -1)
    calls = len(session.calls)
    found = bench.ripple_from_runs(runs, (4, -1), zero)
    assert len(session.calls) == calls == 3 and len(runs) == 3
    assert found["slope_from"] == (0, -1) and found["zero"] == found["at"] == zero
    assert found["ripple_cos"] == pytest.approx(1e-15, rel=1e-6)
    assert found["ripple_sin"] == pytest.approx(-2e-15, rel=1e-6)
    assert found["va2"] == pytest.approx(0.0, abs=1e-12)
    # the same as a run at the zero interpolated with the last one
    again = session.ripple(4, -1)
    for name in bench.pump.RIPPLE_MEASURES:
        assert found[name] == pytest.approx(again[name], rel=1e-6, abs=1e-18)


def run(code, sign, offset_ps, charge, cos_sum, va2=0.0):
    measures = {"ripple_cos": cos_sum, "ripple_sin": 0.0, "va0": 0.0, "va2": va2, "start": 0.4e-9, "end": 3.5e-9}
    return (code, sign, offset_ps * 1e-12, charge, measures)


def test_ripple_from_runs_prefers_the_settings_own_pair():
    # code 0's sums move 1e-15 a femtocoulomb, code 3's own runs 2e-15, with 5e-15 at zero charge
    code0 = [run(0, -1, 0.5, 4e-15, 4e-15), run(0, -1, -3.0, 1e-15, 1e-15)]
    own = [run(3, +1, 2.0, 3e-15, 11e-15), run(3, +1, 1.0, -1e-15, 3e-15)]
    found = bench.ripple_from_runs(code0 + own, (3, +1), 1.2e-12)
    assert found["slope_from"] == (3, +1)
    assert found["ripple_cos"] == pytest.approx(5e-15, rel=1e-9)
    found = bench.ripple_from_runs(code0 + own[1:], (3, +1), 1.2e-12)
    assert found["slope_from"] == (0, -1)
    assert found["ripple_cos"] == pytest.approx(4e-15, rel=1e-9)


def test_ripple_from_runs_takes_a_run_at_its_zero_or_gives_none():
    runs = [run(0, -1, 0.5, 4e-15, 4e-15), run(5, -1, 2.0, 3e-15, 9e-15, va2=1e-6)]
    found = bench.ripple_from_runs(runs, (5, -1), 2.03e-12)
    assert found["runs"] == 1 and found["slope_from"] is None and found["ripple_cos"] == 9e-15
    assert found["va2"] == 1e-6
    # one run of code 0 gives no slope, so a run at the zero is needed
    assert bench.ripple_from_runs(runs, (5, -1), 1.5e-12) is None
    # two code 0 runs of one charge give none either
    assert bench.ripple_from_runs(runs[:1] * 2 + runs[1:], (5, -1), 1.5e-12) is None


def test_ripple_from_runs_refuses_a_missing_or_garbled_run():
    runs = [run(0, -1, 0.5, 4e-15, 4e-15), run(0, -1, -3.0, 1e-15, 1e-15)]
    with pytest.raises(ValueError):
        bench.ripple_from_runs(runs, (2, -1), 0.0)
    with pytest.raises(ValueError):
        bench.ripple_from_runs(runs + [run(2, -1, 1.0, math.nan, 1e-15)], (2, -1), 0.0)
    with pytest.raises(ValueError):
        bench.ripple_from_runs(runs + [run(2, -1, 1.0, 1e-15, math.inf)], (2, -1), 0.0)


def test_session_cpu_reads_its_process():
    class Own:
        pid = os.getpid()

    session = bench.pump.DeckSession.__new__(bench.pump.DeckSession)
    session.process = Own()
    total = sum(range(3_000_000))
    assert total > 0
    assert session.cpu_seconds() == pytest.approx(os.times().user, abs=0.05)


# TDC reading at zero offset

def seed_tdc(normal_ps, swapped_ps, stage_ps=15.4):
    return tdc.SeedTdc(seed=16, stage_ps=stage_ps, sample_ps=0.0, window_normal_ps=normal_ps,
                       window_swapped_ps=swapped_ps, long_window_ps=440.0, first_phase=28.0, loss_ps=1.8,
                       gamma=0.5, cpu_s=0.0)


def test_tdc_zero_reads_half_the_window_difference():
    # windows of 116.19 and 113.12 ps read about +1.53 ps, to within the counts' quantisation
    # of 15.4 / 128 = 0.12 ps; swapped, the reading changes sign
    assert bench.tdc_zero_ps(seed_tdc(116.19, 113.12)) == pytest.approx(1.535, abs=0.13)
    assert bench.tdc_zero_ps(seed_tdc(113.12, 116.19)) == pytest.approx(-1.535, abs=0.13)
    assert bench.tdc_zero_ps(seed_tdc(110.0, 110.0)) == pytest.approx(0.0, abs=1e-12)
    # a stage twice as long keeps the reading in ps
    assert bench.tdc_zero_ps(seed_tdc(116.19, 113.12, stage_ps=30.8)) == pytest.approx(1.535, abs=0.25)


def test_tdc_zero_refuses_an_overflow():
    with pytest.raises(ValueError):
        bench.tdc_zero_ps(seed_tdc(2000.0, 110.0))


# failed calibrations

def test_seed_unit_from_the_seed_or_the_reset_pulse():
    assert bench.seed_unit(-16e-12, 0.4e-12, 10, 165e-12) == pytest.approx(1.64e-12)
    assert bench.seed_unit(16e-12, -0.4e-12, 10, 165e-12) == pytest.approx(1.64e-12)
    assert bench.seed_unit(0.6e-12, 0.6e-12, 0, 165e-12) == pytest.approx(1.65e-12)
    for bad in ((math.nan, 0.0, 1, 165e-12), (0.0, 0.0, 32, 165e-12), (0.0, 0.0, 0, 0.0), (0.0, 0.0, 1.5, 165e-12)):
        with pytest.raises(ValueError):
            bench.seed_unit(*bad)


def outcome(before, after, code, fail=False, out_of_range=False):
    return {"before": before, "after": after, "code": code, "fail": fail, "out_of_range": out_of_range}


def test_calibration_miss_cases():
    reset = 165e-12
    # cal_fail and cal_range fail whatever the offset
    assert "cal_fail" in bench.calibration_miss(outcome(-1.11e-12, -1.11e-12, 0, fail=True), reset)
    assert "cal_range" in bench.calibration_miss(outcome(60e-12, 9e-12, 31, out_of_range=True), reset)
    # unit 1.6 ps from the seed's own codes: 0.79 ps is inside half of it, 0.81 ps outside
    assert bench.calibration_miss(outcome(-15.21e-12, 0.79e-12, 10), reset) == ""
    assert "half" in bench.calibration_miss(outcome(-15.19e-12, 0.81e-12, 10), reset)
    assert bench.calibration_miss(outcome(16.79e-12, 0.79e-12, 10), reset) == ""
    assert "half" in bench.calibration_miss(outcome(15.19e-12, -0.81e-12, 10), reset)
    # at code 0 the unit is 1% of the reset pulse, 1.65 ps
    assert bench.calibration_miss(outcome(0.82e-12, 0.82e-12, 0), reset) == ""
    assert "half" in bench.calibration_miss(outcome(-0.83e-12, -0.83e-12, 0), reset)


def test_failed_seeds_count_as_three_steps_in_both_orders():
    good = seed(1, -16e-12, 0.4e-12, 2, code=10)
    bad = seed(2, 2e-12, -0.9e-12, 1, code=0)
    for results in ([good, bad], [bad, good]):
        figures = bench.summarise(results, 165e-12)
        assert figures["cal_steps"] == 3
        assert figures["failed_seeds"] == 1
        assert list(figures["misses"]) == [2]
    ranged = seed(2, 60e-12, 9e-12, 2, code=31, out_of_range=True)
    # an aborted calibration reports no step at all
    failed = seed(3, -1.1e-12, -1.1e-12, 0, code=0, fail=True)
    figures = bench.summarise([good, ranged, failed], 165e-12)
    assert (figures["cal_steps"], figures["failed_seeds"]) == (3, 2)
    assert bench.summarise([good, seed(2, 1e-12, 0.3e-12, 1, code=0)], 165e-12)["cal_steps"] == 2


# seed summary

def seed(number, before, after, steps, icp=110e-6, unit_step=0.1, tdummy=-0.004, code=1, fail=False,
         out_of_range=False, sign_step=0.1e-12, tdc_zero=0.2):
    return {"seed": number, "before": before, "after": after, "steps": steps, "icp": icp,
            "unit_step": unit_step, "tdummy": tdummy, "code": code, "fail": fail,
            "out_of_range": out_of_range, "sign_step": sign_step, "tdc_zero": tdc_zero}


def test_sign_step_and_tdc_zero_keep_their_sign_in_both_orders():
    first = seed(1, 5e-12, 0.1e-12, 2, sign_step=-0.9e-12, tdc_zero=1.56)
    second = seed(2, 5e-12, 0.1e-12, 2, sign_step=0.5e-12, tdc_zero=-1.7)
    for results in ([first, second], [second, first]):
        figures = bench.summarise(results, 165e-12)
        assert figures["sign_step_ps"] == pytest.approx(-0.9)
        assert figures["tdc_zero_ps"] == pytest.approx(-1.7)
        assert bench.worst_seed(results, "sign_step") == 1
        assert bench.worst_seed(results, "tdc_zero") == 2


def test_worst_keeps_sign_in_both_orders():
    first = seed(1, 12e-12, -3.1e-12, 2, unit_step=-0.31, tdummy=0.012)
    second = seed(2, -25e-12, 1.2e-12, 1, unit_step=0.22, tdummy=-0.030)
    for results in ([first, second], [second, first]):
        figures = bench.summarise(results, 165e-12)
        assert figures["before_trim_ps"] == pytest.approx(-25.0)
        assert figures["after_trim_ps"] == pytest.approx(-3.1)
        assert figures["cal_steps"] == 2
        assert figures["unit_step_pct"] == pytest.approx(-31.0)
        assert figures["tdummy_mv"] == pytest.approx(-30.0)
        assert figures["seeds"] == 2
    other = (seed(1, -5e-12, 4.0e-12, 1, unit_step=0.4, tdummy=0.02), seed(2, 9e-12, -0.5e-12, 2))
    for results in (list(other), list(other[::-1])):
        figures = bench.summarise(results, 165e-12)
        assert figures["before_trim_ps"] == pytest.approx(9.0)
        assert figures["after_trim_ps"] == pytest.approx(4.0)
        assert figures["unit_step_pct"] == pytest.approx(40.0)
        assert figures["tdummy_mv"] == pytest.approx(20.0)


def test_icp_spread_known_answer():
    # 90, 100 and 110 uA: sample deviation 10 uA on a mean of 100 uA
    assert bench.spread_pct([90e-6, 100e-6, 110e-6]) == pytest.approx(10.0)
    assert bench.spread_pct([110e-6, 90e-6, 100e-6]) == pytest.approx(10.0)
    assert bench.spread_pct([100e-6, 100e-6]) == 0.0
    results = [seed(k, 1e-12, 0.1e-12, 2, icp=icp) for k, icp in enumerate((45e-6, 50e-6, 55e-6), 1)]
    assert bench.summarise(results, 165e-12)["icp_spread_pct"] == pytest.approx(10.0)


def test_icp_spread_refuses_bad_input():
    for values in ([], [100e-6], [100e-6, math.nan], [100e-6, -100e-6], [[100e-6, 90e-6]]):
        with pytest.raises(ValueError):
            bench.spread_pct(values)


def test_summary_refuses_failed_or_garbled_seeds():
    with pytest.raises(ValueError):
        bench.summarise([], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), {"seed": 2, "error": "SimError: aborted"}], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, math.nan, 0.5e-12, 2), seed(2, 1e-12, 0.5e-12, 2)], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2, icp=math.inf), seed(2, 1e-12, 0.5e-12, 2)], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), seed(1, 2e-12, 0.5e-12, 2)], 165e-12)
    garbled = seed(2, 1e-12, 0.5e-12, 2)
    del garbled["tdummy"]
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), garbled], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), seed(2, 1e-12, 0.5e-12, "2")], 165e-12)
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), seed(2, 1e-12, 0.5e-12, 3)], 165e-12)


def test_plan_spreads_vctrl():
    jobs = bench.plan(6, 0.7)
    assert [seed for seed, _ in jobs] == [1, 2, 3, 4, 5, 6]
    assert [v for _, v in jobs[:3]] == pytest.approx([0.20, 0.35, 0.50])
    assert [v for _, v in jobs[3:]] == pytest.approx([0.20, 0.35, 0.50])
    assert len(bench.plan(bench.SEEDS, 0.7)) == 20


# Kvco at the lock point

def tuning_curve(band, vctrl):
    """A band 0.2 GHz below the one before it, 4.5 GHz/V and bending down at 2 GHz/V^2."""
    x = vctrl - 0.35
    return 5.0e9 - 0.2e9 * band + 4.5e9 * x - 2e9 * x * x


def test_lock_gain_known_answer():
    # band 5 runs at 4.0 GHz at 0.35 V, so the lock is there and the gain is 4.5 GHz/V
    points = [0.29, 0.33, 0.37, 0.41]
    vlock, gain = bench.lock_gain(points, [tuning_curve(5, v) for v in points], 4e9)
    assert vlock == pytest.approx(0.35, abs=1e-6)
    assert gain == pytest.approx(4.5e9, rel=1e-6)
    # band 4 runs at 4.2 GHz there: -2e9 x^2 + 4.5e9 x + 0.2e9 = 0 at x = -43.6 mV
    vlock, gain = bench.lock_gain(points, [tuning_curve(4, v) for v in points], 4e9)
    x = (4.5e9 - math.sqrt(4.5e9**2 + 4 * 2e9 * 0.2e9)) / (2 * 2e9)
    assert x == pytest.approx(-0.0436, abs=1e-4)
    assert vlock == pytest.approx(0.35 + x, abs=1e-6)
    assert gain == pytest.approx(4.5e9 - 4e9 * x, rel=1e-6)


def test_lock_gain_refuses_out_of_reach_or_garbled():
    points = [0.29, 0.33, 0.37, 0.41]
    with pytest.raises(ValueError):
        bench.lock_gain(points, [tuning_curve(0, v) for v in points], 4e9)
    with pytest.raises(ValueError):
        bench.lock_gain(points, [tuning_curve(5, v) for v in points[:3]] + [math.nan], 4e9)
    with pytest.raises(ValueError):
        bench.lock_gain(points, [4.0e9, 3.0e9, 4.5e9, 3.5e9], 4e9)


def test_band_search_finds_nearest_band(tmp_path, monkeypatch):
    calls = []

    def tuning(header, netlist, folder, band, vctrl_list):
        calls.append(band)
        return [tuning_curve(band, v) for v in vctrl_list]

    monkeypatch.setattr(bench.ring, "tuning", tuning)
    assert bench.band_search("h", "n", tmp_path, 4.05e9, 0.35, report=lambda line: None) == 5
    assert bench.band_search("h", "n", tmp_path, 4.15e9, 0.35, report=lambda line: None) == 4
    assert len(calls) <= 10


def counted(frequencies):
    calls = []

    def frequency_of(band):
        calls.append(band)
        return frequencies(band)
    return frequency_of, calls


@pytest.mark.parametrize("target", [2.05e9, 3.0e9, 3.33e9, 3.9e9, 4.01e9, 4.49e9, 4.95e9])
def test_nearest_band_agrees_with_the_binary_search(target):
    frequency_of, calls = counted(lambda band: tuning_curve(band, 0.35))
    binary, binary_calls = counted(lambda band: tuning_curve(band, 0.35))
    assert bench.nearest_band(frequency_of, target) == bench.ring.band_search(binary, target)
    assert len(calls) <= len(binary_calls)


def test_nearest_band_in_three_runs_on_steps_of_four_percent():
    # bands 3 and 4 at 4.044 and 3.875 GHz, as at tt
    frequency_of, calls = counted(lambda band: 4.044e9 * 1.0436 ** (3 - band))
    assert bench.nearest_band(frequency_of, 4.0e9) == 3
    assert calls == [7, 3, 4]


def test_nearest_band_either_side_of_the_midpoint():
    # bands 4 and 5 run at 4.2 and 4.0 GHz
    assert bench.nearest_band(lambda band: tuning_curve(band, 0.35), 4.1e9 + 1e6) == 4
    assert bench.nearest_band(lambda band: tuning_curve(band, 0.35), 4.1e9 - 1e6) == 5


def test_nearest_band_at_either_end():
    assert bench.nearest_band(lambda band: tuning_curve(band, 0.35), 6e9) == 0
    assert bench.nearest_band(lambda band: tuning_curve(band, 0.35), 1e9) == 15


def test_nearest_band_refuses_garbled_frequencies():
    with pytest.raises(ValueError):
        bench.nearest_band(lambda band: math.nan, 4e9)
    with pytest.raises(ValueError):
        bench.nearest_band(lambda band: -1e9, 4e9)
    with pytest.raises(ValueError):
        bench.nearest_band(lambda band: 4.2e9 if band == 7 else math.inf, 4e9)


def test_tuning_moves_up_once_when_the_run_stops(tmp_path, monkeypatch):
    calls = []

    def tuning(header, netlist, folder, band, vctrl_list):
        calls.append(list(vctrl_list))
        if len(calls) == 1:
            run = Path(folder) / f"band{band:02d}"
            run.mkdir(parents=True)
            (run / f"band{band:02d}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise bench.spice.SimError(f"band{band:02d}: ngspice exit 1")
        return [tuning_curve(band, v) for v in vctrl_list]

    monkeypatch.setattr(bench.ring, "tuning", tuning)
    points, frequencies = bench.tuning("h", "n", tmp_path, 7, [0.3325], report=lambda line: None)
    assert points == pytest.approx([0.3425])
    assert frequencies == pytest.approx([tuning_curve(7, 0.3425)])
    assert len(calls) == 2


def test_tuning_passes_other_failures_on(tmp_path, monkeypatch):
    def tuning(header, netlist, folder, band, vctrl_list):
        raise bench.spice.SimError(f"band{band:02d}: ngspice exit 1")

    monkeypatch.setattr(bench.ring, "tuning", tuning)
    with pytest.raises(bench.spice.SimError):
        bench.tuning("h", "n", tmp_path, 7, [0.3325], report=lambda line: None)


# nodesets and pump figures

OP_LOG = """Note: Simulation executed from .control section
v(vctrl) = 3.500000e-01
@n.xcp.npsrc[ids] = -1.22203e-04
vctrl = 3.500000e-01
xcp.dummy = 3.497000e-01
xbias.n1 = 4.100000e-01
vout#branch = -7.33962e-10
"""


def test_nodeset_lines():
    lines = bench.nodeset_lines(OP_LOG).splitlines()
    assert lines == [".nodeset v(vctrl)=3.500000e-01", ".nodeset v(xcp.dummy)=3.497000e-01",
                     ".nodeset v(xbias.n1)=4.100000e-01"]


def test_nodeset_lines_refuse_empty_log():
    with pytest.raises(ValueError):
        bench.nodeset_lines("Note: no operating point\n@n.xcp.npsrc[ids] = 1e-4\n")


def test_starting_points_by_vctrl_and_sign():
    logs = {(vctrl, code, sign): node_log(vctrl, code)
            for vctrl in (0.2, 0.35) for code, sign in bench.pump.START_REFERENCES}
    nodesets, starts = bench.starting_points(logs)
    assert sorted(nodesets) == [(0.2, -1), (0.2, 1), (0.35, -1), (0.35, 1)]
    assert nodesets[(0.35, 1)] == ".nodeset v(xcp.tp0)=3.310000e-01\n.nodeset v(xcp.dummy)=3.500000e-01\n"
    assert sorted(starts) == [0.2, 0.35]
    assert "v(xcp.dummy)={sign*(2.000000e-01+" in starts[0.2]


def test_nominal_points_start_from_the_middle_vctrl(tmp_path, monkeypatch):
    calls = []

    def point(header, netlist, folder, vctrl, code, sign, nodesets=None):
        calls.append((vctrl, code, sign, nodesets))
        return (vctrl, code, sign), node_log(vctrl, code)

    monkeypatch.setattr(bench, "nominal_point", point)
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = bench.nominal_points(pool, "h", "n", tmp_path, {0.5, 0.2, 0.35})
    assert sorted(logs) == sorted((vctrl, code, sign) for vctrl in (0.2, 0.35, 0.5)
                                  for code, sign in bench.pump.START_REFERENCES)
    assert len(calls) == 12
    # the middle vctrl's four first, from nothing
    assert [(vctrl, nodesets) for vctrl, _, _, nodesets in calls[:4]] == [(0.35, None)] * 4
    for vctrl, code, sign, nodesets in calls[4:]:
        assert vctrl in (0.2, 0.5)
        assert nodesets == bench.nodeset_lines(node_log(0.35, code))


def test_nominal_points_refuse_a_failed_point(tmp_path, monkeypatch):
    def point(header, netlist, folder, vctrl, code, sign, nodesets=None):
        if vctrl == 0.5 and code == 0:
            raise bench.spice.SimError("offset_dc_up: 'no convergence'")
        return (vctrl, code, sign), node_log(vctrl, code)

    monkeypatch.setattr(bench, "nominal_point", point)
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(bench.spice.SimError):
        bench.nominal_points(pool, "h", "n", tmp_path, {0.2, 0.35, 0.5})


def test_starting_points_need_every_reference():
    logs = {(0.2, code, sign): node_log(0.2, code) for code, sign in bench.pump.START_REFERENCES[:3]}
    with pytest.raises(KeyError):
        bench.starting_points(logs)


def point(up, down, tdummy, up_units, down_units):
    return {"up": up, "down": down, "tdummy": tdummy, "up_units": np.asarray(up_units),
            "down_units": np.asarray(down_units)}


def test_pump_figures_known_answer():
    units = np.full(31, 1.0e-6)
    low = units.copy()
    low[7] = 0.7e-6
    high = units.copy()
    high[3] = 1.2e-6
    up = point(110e-6, 106e-6, -0.004, low, units)
    down = point(110e-6, 106e-6, 0.009, units, high)
    figures = bench.pump_figures(up, down, 0.35)
    assert figures["icp"] == pytest.approx(108e-6)
    assert figures["unit_step"] == pytest.approx(0.7 / (1 - 0.3 / 31) - 1)
    assert figures["tdummy"] == pytest.approx(0.009)
    swapped = bench.pump_figures(point(110e-6, 106e-6, 0.009, low, units),
                                 point(110e-6, 106e-6, -0.004, units, high), 0.35)
    assert swapped["tdummy"] == pytest.approx(0.009)


def test_pump_figures_refuse_garbled():
    with pytest.raises(ValueError):
        bench.pump_figures(point(110e-6, 106e-6, 0.0, np.full(30, 1e-6), np.full(31, 1e-6)),
                           point(110e-6, 106e-6, 0.0, np.full(31, 1e-6), np.full(31, 1e-6)), 0.35)
    with pytest.raises(ValueError):
        bench.pump_figures(point(110e-6, 106e-6, math.nan, np.full(31, 1e-6), np.full(31, 1e-6)),
                           point(110e-6, 106e-6, 0.0, np.full(31, 1e-6), np.full(31, 1e-6)), 0.35)


# harness output

def test_parse_request_and_result():
    text = "measure: pair 0 code 0 sign 0 normal 540 swapped 374\nrequest: pair 1 code 12 sign 1\n"
    assert cal.parse(text) == ("request", 1, 12, +1)
    text = ("result: code 11 sign 0 steps 2 done 1 fail 0 range 0\n"
            "tb/cal_harness.sv:80: $finish called at 1812000 (1ps)\n")
    kind, result = cal.parse(text)
    assert kind == "result"
    assert (result.code, result.sign, result.steps, result.done, result.fail) == (11, -1, 2, True, False)


def test_parse_refuses_garbled_output():
    for text in ("", "result: code eleven sign 0 steps 2 done 1 fail 0 range 0\n",
                 "request: pair 0 code 0 sign 0\nrequest: pair 0 code 0 sign 0\n",
                 "request: pair 0 code 0 sign 0\nsegmentation fault\n"):
        with pytest.raises(cal.CalError):
            cal.parse(text)


# counts and the logic run

def test_counts_from_fit():
    counts = cal.counts_from_fit(tdc.Fit(15.0, 110.0, 110.0))
    assert counts(0.0) == (469, 469)
    assert counts(15e-12) == (533, 405)
    assert counts(-15e-12) == (405, 533)
    assert counts(-120e-12)[0] == cal.OVERFLOW_COUNT
    with pytest.raises(cal.CalError):
        counts(math.nan)


def test_calibrate_converges_and_balances_once_a_code(tmp_path):
    unit = 1.65e-12 * 1.2
    calls = []

    def offset(code, sign):
        calls.append((code, sign))
        return 20e-12 - sign * code * unit

    result = cal.calibrate(cal.counts_from_fit(tdc.Fit(15.4, 110.0, 110.0)), offset, tmp_path,
                           report=lambda line: None)
    assert result.done and not result.fail and result.steps == 2
    assert result.sign == +1
    assert abs(20e-12 - result.code * unit) <= unit / 2 + 0.2e-12
    assert len(calls) == len(set(calls)) == 2


def test_calibrate_one_step_when_already_trimmed(tmp_path):
    result = cal.calibrate(cal.counts_from_fit(tdc.Fit(15.4, 110.0, 110.0)),
                           lambda code, sign: 0.4e-12 - sign * code * 1.65e-12, tmp_path,
                           report=lambda line: None)
    assert (result.code, result.steps, result.done) == (0, 1, True)


def test_calibrate_overflow_fails(tmp_path):
    result = cal.calibrate(cal.counts_from_fit(tdc.Fit(15.4, 110.0, 110.0)),
                           lambda code, sign: 150e-12, tmp_path, report=lambda line: None)
    assert result.fail and not result.done and result.code == 0


# netlist merge

def test_dedupe_drops_identical_repeats():
    block = ".subckt inv a y vss vdd\nNp y a vdd vdd pmos_rvt nfin=1\n.ends inv\n"
    merged = bench.dedupe_netlist("* cells\n" + block + "* other\n" + block + "R1 a 0 1k\n")
    assert merged.count(".subckt inv") == 1
    assert merged.count("Np y a") == 1
    assert "* other" in merged and "R1 a 0 1k" in merged


def test_dedupe_refuses_differing_repeats():
    first = ".subckt inv a y\nNp y a vdd vdd pmos_rvt nfin=1\n.ends inv\n"
    second = ".subckt inv a y\nNp y a vdd vdd pmos_rvt nfin=2\n.ends inv\n"
    with pytest.raises(ValueError):
        bench.dedupe_netlist(first + second)
    with pytest.raises(ValueError):
        bench.dedupe_netlist(".subckt open a\nR1 a 0 1k\n")


# whole bench on stand-ins for the transistor runs

UNIT = 1.8e-12
START = {1: 22e-12, 2: -13e-12, 3: 4e-12, "small_part": -79.8e-12}
ICP = {1: 104e-6, 2: 110e-6, 3: 116e-6}
SIGN_STEP = {1: 0.3e-12, 2: -0.7e-12, 3: 0.5e-12, "small_part": 0.1e-12}
# ripple amplitudes (V) before the bump's width takes its small share
RIPPLE = {1: 20e-6, 2: 40e-6, 3: 10e-6, "small_part": 15e-6}


class StandinSession:
    """Balances of a part whose offset moves by UNIT a code, with a little bow."""

    fail_seed = None

    def __init__(self, header, netlist, folder, vctrl, seed=None, starts=None, slope=None, one_cycle_end=None):
        assert starts.startswith("* nodesets")
        assert slope == pytest.approx(108e-6)
        assert one_cycle_end == bench.pump.ONE_CYCLE_END
        if isinstance(seed, bench.mismatch.FixedPart):
            assert vctrl == pytest.approx(0.5)
            seed = seed.name
        if seed == self.fail_seed:
            raise bench.spice.SimError("balance: 'timestep too small' in balance.log")
        self.seed = seed
        self.known = {}
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def cpu_seconds(self):
        return 15.0 * self.runs

    def charges(self, code, sign, early, late=None):
        raise AssertionError("the stand-in balances without runs")

    def offset(self, code, sign):
        setting = (code, sign) if code else (0, -1)
        if setting not in self.known:
            self.runs += 1
            self.known[setting] = START[self.seed] - sign * code * UNIT + 0.01e-12 * code**2
        return self.known[setting]

    def sign_step(self):
        self.runs += 1
        return SIGN_STEP[self.seed]

    def ripple(self, code, sign):
        # a 1 mV bump of 20 ps on vctrl and the run's residual as a ramp
        zero = self.offset(code, sign)
        wave = lambda t: bump(RIPPLE[self.seed] * PERIOD / 2)(t) + ramp(5e-6)(t)
        cos_sum, sin_sum, first, last, start, end = sums(wave, 3.5e-9)
        return {"ripple_cos": cos_sum, "ripple_sin": sin_sum, "va0": first, "va2": last, "start": start, "end": end, "at": zero + 0.1e-12, "zero": zero, "runs": 2}


def standin_characterise(header, netlist, folder, seed, report=print, **options):
    report(f"characterise: stand-in for seed {seed}")
    return tdc.SeedTdc(seed=seed, stage_ps=15.4, sample_ps=0.0, window_normal_ps=110.3,
                       window_swapped_ps=109.8, long_window_ps=440.0, first_phase=28.0, loss_ps=1.8,
                       gamma=0.5, cpu_s=0.0)


def standin_reset(header, netlist, folder, vctrl=None, seed=None):
    return 165e-12


def node_log(vctrl, code):
    return f"xcp.tp0 = {0.3 + 0.001 * code}\nxcp.dummy = {vctrl}\n"


def standin_point(header, netlist, folder, vctrl, code, sign, nodesets=None):
    currents = {"v(vctrl)": vctrl, "v(xcp.dummy)": vctrl, "v(xcp.tdummy)": vctrl, "i(vout)": 1e-9,
                "@n.xcp.npsrc[ids]": -110e-6, "@n.xcp.nsk8[ids]": 106e-6 - 0.01e-6 * code,
                **{name: 1e-6 for name in bench.pump.UP_UNITS + bench.pump.DOWN_UNITS}}
    return (vctrl, code, sign), node_log(vctrl, code) + "".join(f"{name} = {value}\n" for name, value in currents.items())


def standin_figures(header, netlist, folder, vctrl, seed, nodesets):
    if isinstance(seed, bench.mismatch.FixedPart):
        return {"icp": 100e-6, "unit_step": 0.05, "tdummy": 0.001}
    return {"icp": ICP[seed], "unit_step": 0.1 * seed, "tdummy": -0.002 * seed}


SMALL_CELL = ROOT / "tests/cases/servo_part_cell.sp"


def bench_env(tmp_path, monkeypatch, figures=None, corner="tt"):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n.param cwire=0.15f\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt nfin=1\n.ends inv\n" + LPF
                       + SMALL_CELL.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(bench, "SERVO_PART", ROOT / "tests/cases/servo_part_split.toml")
    monkeypatch.setattr(bench, "SERVO_CELL", SMALL_CELL)
    monkeypatch.setattr(bench.pump, "BalanceSession", StandinSession)
    monkeypatch.setattr(bench.tdc, "characterise_seed", standin_characterise)
    monkeypatch.setattr(bench.ring, "tuning", lambda header, netlist, folder, band, vctrl_list:
                        [tuning_curve(band, v) for v in vctrl_list])
    monkeypatch.setattr(bench.pump, "reset_pulse", standin_reset)
    monkeypatch.setattr(bench, "nominal_point", standin_point)
    monkeypatch.setattr(bench, "seed_pump_figures", figures or standin_figures)


def figures(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_bench_on_standins(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch)
    assert bench.main(["--seeds", "3", "--workers", "2"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["before_trim_ps"] == pytest.approx(22.0)
    assert abs(found["after_trim_ps"]) <= UNIT * 1e12 / 2 + 0.3
    assert found["cal_steps"] == 2
    assert found["seeds"] == 3
    assert found["icp_spread_pct"] == pytest.approx(bench.spread_pct(list(ICP.values())), abs=0.01)
    assert found["unit_step_pct"] == pytest.approx(30.0)
    assert found["tdummy_mv"] == pytest.approx(-6.0)
    assert found["kvco_ghz_per_v"] == pytest.approx(4.5, abs=0.01)
    assert found["reset_pulse_ps"] == pytest.approx(165.0)
    # seed 2: 40 uV, less its bump's width of 20 ps, at 4.5 GHz/V
    ripple = 40e-6 * math.exp(-0.5 * (2 * math.pi / PERIOD * 20e-12) ** 2)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(4.5e9 * ripple / 5e8), abs=0.1)
    assert -110 < found["spur_static_dbc"] < -70
    assert found["sign_step_ps"] == pytest.approx(-0.7)
    assert found["tdc_zero_ps"] == pytest.approx(bench.tdc_zero_ps(standin_characterise(0, 0, 0, 1)), abs=0.005)
    assert found["failed_seeds"] == 0


def test_bench_runs_the_fixed_part_at_ss_alone(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch, corner="ss")
    assert bench.main(["--seeds", "3", "--workers", "2"]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["servo_part_before_ps"] == pytest.approx(-79.8)
    # 31 down units reach -79.8 + 55.8 + 9.61 ps of bow, and the logic flags the range
    assert found["servo_part_after_ps"] == pytest.approx(-14.39)
    assert "code 31 sign -1, 2 steps, cal_fail 0, cal_range 1" in out
    assert "delvtrand Nsa -9.4, Nsb +3.1, Nla +12.5, Nla2 +12.5, Nt -25.0 mV" in out
    assert found["before_trim_ps"] == pytest.approx(22.0)
    assert found["seeds"] == 3

    bench_env(tmp_path, monkeypatch, corner="tt")
    assert bench.main(["--seeds", "3", "--workers", "2"]) == 0
    assert "servo_part_after_ps" not in figures(capsys.readouterr().out)


def test_bench_fails_when_the_fixed_part_fails(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch, corner="ss")
    monkeypatch.setattr(StandinSession, "fail_seed", "small_part")
    assert bench.main(["--seeds", "3", "--workers", "1"]) == 1
    assert "servo_part_after_ps" not in figures(capsys.readouterr().out)


def test_bench_fails_on_a_garbled_part_file(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch, corner="ss")
    garbled = tmp_path / "part.toml"
    garbled.write_text((ROOT / "tests/cases/servo_part_split.toml").read_text().replace("Nt = -1.0\n", ""))
    monkeypatch.setattr(bench, "SERVO_PART", garbled)
    assert bench.main(["--seeds", "3", "--workers", "1"]) == 1
    assert "after_trim_ps" not in figures(capsys.readouterr().out)


PART_RESULT = {"seed": "servo_part", "vctrl": 0.465, "before": -79.8e-12, "after": -28.4e-12, "code": 31,
               "sign": -1, "steps": 2, "fail": False, "out_of_range": True}


def test_part_lines_keep_sign_code_and_flags():
    lines = {name: (value, label) for name, value, label in bench.part_lines(PART_RESULT, "ss")}
    assert lines["servo_part_before_ps"][0] == "-79.80"
    assert lines["servo_part_after_ps"][0] == "-28.40"
    assert "code 31 sign -1, 2 steps, cal_fail 0, cal_range 1" in lines["servo_part_after_ps"][1]
    assert "0.465 V" in lines["servo_part_before_ps"][1]
    flipped = {name: value for name, value, _ in bench.part_lines(dict(PART_RESULT, after=28.4e-12), "ss")}
    assert flipped["servo_part_after_ps"] == "28.40"


@pytest.mark.parametrize("change", [{"before": math.nan}, {"after": None}, {"code": 31.0}, {"sign": 0},
                                    {"out_of_range": 2}, {"steps": "2"}])
def test_part_lines_refuse_garbled(change):
    with pytest.raises(ValueError):
        bench.part_lines(dict(PART_RESULT, **change), "ss")


def test_bench_fails_when_a_seed_fails(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch)
    monkeypatch.setattr(StandinSession, "fail_seed", 2)
    assert bench.main(["--seeds", "3", "--workers", "1"]) == 1
    assert "after_trim_ps" not in figures(capsys.readouterr().out)


def test_bench_fails_on_a_garbled_seed(tmp_path, monkeypatch, capsys):
    def garbled(header, netlist, folder, vctrl, seed, nodesets):
        return {"icp": math.nan if seed == 3 else ICP[seed], "unit_step": 0.1, "tdummy": 0.0}

    bench_env(tmp_path, monkeypatch, figures=garbled)
    assert bench.main(["--seeds", "3", "--workers", "2"]) == 1
    assert "seeds" not in figures(capsys.readouterr().out)


def test_bench_fails_when_the_corner_run_fails(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch)

    def no_reset(header, netlist, folder, vctrl=None, seed=None):
        raise bench.pump.PumpError("up and dn do not overlap")

    monkeypatch.setattr(bench.pump, "reset_pulse", no_reset)
    assert bench.main(["--seeds", "2", "--workers", "2"]) == 1
    assert "spur_dbc" not in figures(capsys.readouterr().out)


# filter values from the netlist

LPF = """* loop filter
.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {1.69k*rspread} $ zero resistor
C1 vc1 vss {47.5p*cspread} $ integrating plate
C2 vctrl vss {2.97p*cspread} $ ripple shunt
.ends lpf
"""


def test_filter_values_scaled():
    r, c1, c2 = bench.filter_values(LPF, 1.2, 0.8)
    assert r == pytest.approx(1.69e3 * 1.2)
    assert c1 == pytest.approx(47.5e-12 * 0.8)
    assert c2 == pytest.approx(2.97e-12 * 0.8)


def test_filter_values_refuses_garbled():
    with pytest.raises(ValueError):
        bench.filter_values(LPF.replace("C2 vctrl vss", "* C2 vctrl vss"), 1.0, 1.0)
    with pytest.raises(ValueError):
        bench.filter_values(LPF.replace("{47.5p*cspread}", "{forty*cspread}"), 1.0, 1.0)
    with pytest.raises(ValueError):
        bench.filter_values("* nothing\n", 1.0, 1.0)
