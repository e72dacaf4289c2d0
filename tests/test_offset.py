import importlib.util
import math
import sys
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


# seed summary

def seed(number, before, after, steps, icp=110e-6, unit_step=0.1, tdummy=-0.004):
    return {"seed": number, "before": before, "after": after, "steps": steps, "icp": icp,
            "unit_step": unit_step, "tdummy": tdummy}


def test_worst_keeps_sign_in_both_orders():
    first = seed(1, 12e-12, -3.1e-12, 2, unit_step=-0.31, tdummy=0.012)
    second = seed(2, -25e-12, 1.2e-12, 1, unit_step=0.22, tdummy=-0.030)
    for results in ([first, second], [second, first]):
        figures = bench.summarise(results)
        assert figures["before_trim_ps"] == pytest.approx(-25.0)
        assert figures["after_trim_ps"] == pytest.approx(-3.1)
        assert figures["cal_steps"] == 2
        assert figures["unit_step_pct"] == pytest.approx(-31.0)
        assert figures["tdummy_mv"] == pytest.approx(-30.0)
        assert figures["seeds"] == 2
    other = (seed(1, -5e-12, 4.0e-12, 1, unit_step=0.4, tdummy=0.02), seed(2, 9e-12, -0.5e-12, 2))
    for results in (list(other), list(other[::-1])):
        figures = bench.summarise(results)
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
    assert bench.summarise(results)["icp_spread_pct"] == pytest.approx(10.0)


def test_icp_spread_refuses_bad_input():
    for values in ([], [100e-6], [100e-6, math.nan], [100e-6, -100e-6], [[100e-6, 90e-6]]):
        with pytest.raises(ValueError):
            bench.spread_pct(values)


def test_summary_refuses_failed_or_garbled_seeds():
    with pytest.raises(ValueError):
        bench.summarise([])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), {"seed": 2, "error": "SimError: aborted"}])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, math.nan, 0.5e-12, 2), seed(2, 1e-12, 0.5e-12, 2)])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2, icp=math.inf), seed(2, 1e-12, 0.5e-12, 2)])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), seed(1, 2e-12, 0.5e-12, 2)])
    garbled = seed(2, 1e-12, 0.5e-12, 2)
    del garbled["tdummy"]
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), garbled])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), seed(2, 1e-12, 0.5e-12, "2")])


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
    logs = {(vctrl, code, sign): standin_point(None, None, None, vctrl, code, sign)[1]
            for vctrl in (0.2, 0.35) for code, sign in bench.pump.START_REFERENCES}
    nodesets, starts = bench.starting_points(logs)
    assert sorted(nodesets) == [(0.2, -1), (0.2, 1), (0.35, -1), (0.35, 1)]
    assert nodesets[(0.35, 1)] == ".nodeset v(xcp.tp0)=3.310000e-01\n.nodeset v(xcp.dummy)=3.500000e-01\n"
    assert sorted(starts) == [0.2, 0.35]
    assert "v(xcp.dummy)={sign*(2.000000e-01+" in starts[0.2]


def test_starting_points_need_every_reference():
    logs = {(0.2, code, sign): standin_point(None, None, None, 0.2, code, sign)[1]
            for code, sign in bench.pump.START_REFERENCES[:3]}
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
START = {1: 22e-12, 2: -13e-12, 3: 4e-12}
ICP = {1: 104e-6, 2: 110e-6, 3: 116e-6}


class StandinSession:
    """Balances of a part whose offset moves by UNIT a code, with a little bow."""

    fail_seed = None

    def __init__(self, header, netlist, folder, vctrl, seed=None, starts=None):
        assert starts.startswith("* nodesets")
        if seed == self.fail_seed:
            raise bench.spice.SimError("balance: 'timestep too small' in balance.log")
        self.seed = seed
        self.known = {}
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def offset(self, code, sign):
        setting = (code, sign) if code else (0, +1)
        if setting not in self.known:
            self.runs += 1
            self.known[setting] = START[self.seed] - sign * code * UNIT + 0.01e-12 * code**2
        return self.known[setting]


def standin_characterise(header, netlist, folder, seed, report=print, **options):
    report(f"characterise: stand-in for seed {seed}")
    return tdc.SeedTdc(seed=seed, stage_ps=15.4, sample_ps=0.0, window_normal_ps=110.3,
                       window_swapped_ps=109.8, long_window_ps=440.0, first_phase=28.0, loss_ps=1.8,
                       gamma=0.5, cpu_s=0.0)


def standin_reset(header, netlist, folder, vctrl=None, seed=None):
    return 165e-12


def standin_point(header, netlist, folder, vctrl, code, sign):
    return (vctrl, code, sign), f"xcp.tp0 = {0.3 + 0.001 * code}\nxcp.dummy = {vctrl}\n"


def standin_figures(header, netlist, folder, vctrl, seed, nodesets):
    return {"icp": ICP[seed], "unit_step": 0.1 * seed, "tdummy": -0.002 * seed}


def bench_env(tmp_path, monkeypatch, figures=None):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n.param cwire=0.15f\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt nfin=1\n.ends inv\n" + LPF)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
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
    assert -110 < found["spur_dbc"] < -70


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
