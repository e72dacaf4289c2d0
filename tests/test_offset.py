import importlib.util
import math
import sys
from pathlib import Path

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

PLAN = {"icp": 100e-6, "kvco": 2e9, "r": 4.24e3, "c1": 18.9e-12, "c2": 1.18e-12}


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


# seed summary

def seed(number, before, after, steps):
    return {"seed": number, "before": before, "after": after, "steps": steps}


def test_worst_keeps_sign_in_both_orders():
    first = seed(1, 12e-12, -3.1e-12, 2)
    second = seed(2, -25e-12, 1.2e-12, 1)
    for results in ([first, second], [second, first]):
        figures = bench.summarise(results)
        assert figures["before_trim_ps"] == pytest.approx(-25.0)
        assert figures["after_trim_ps"] == pytest.approx(-3.1)
        assert figures["cal_steps"] == 2
        assert figures["seeds"] == 2


def test_summary_refuses_failed_or_missing_seeds():
    with pytest.raises(ValueError):
        bench.summarise([])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, 1e-12, 0.5e-12, 2), {"seed": 2, "error": "SimError: aborted"}])
    with pytest.raises(ValueError):
        bench.summarise([seed(1, math.nan, 0.5e-12, 2)])


def test_plan_spreads_vctrl():
    jobs = bench.plan(6, 0.7)
    assert [seed for seed, _ in jobs] == [1, 2, 3, 4, 5, 6]
    assert [v for _, v in jobs[:3]] == pytest.approx([0.20, 0.35, 0.50])
    assert [v for _, v in jobs[3:]] == pytest.approx([0.20, 0.35, 0.50])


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


# whole bench on stand-ins for the pump balance and the TDC fit

UNIT = 1.8e-12
START = {1: 22e-12, 2: -13e-12, 3: 4e-12}


def standin_balance(header, netlist, folder, vctrl, code, sign, seed=None):
    return START[seed] - sign * code * UNIT + 0.01e-12 * code**2


def standin_characterise(header, netlist, folder, offsets_ps, seed=None, windows=16, step=1e-12, report=print):
    report(f"characterise: stand-in for seed {seed}")
    return tdc.Fit(15.4, 110.3, 109.8), []


def bench_env(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n.param cwire=0.15f\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt nfin=1\n.ends inv\n" + LPF)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench.tdc, "characterise", standin_characterise)
    monkeypatch.setattr(bench.pump, "currents", lambda header, netlist, folder, vctrl: {"up": 110e-6})


def figures(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_bench_on_standins(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch)
    monkeypatch.setattr(bench.pump, "balance", standin_balance)
    assert bench.main(["--seeds", "3", "--workers", "2"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["before_trim_ps"] == pytest.approx(22.0)
    assert abs(found["after_trim_ps"]) <= UNIT * 1e12 / 2 + 0.3
    assert found["cal_steps"] == 2
    assert found["seeds"] == 3
    assert found["spur_dbc"] < -70


def test_bench_fails_when_a_seed_fails(tmp_path, monkeypatch, capsys):
    bench_env(tmp_path, monkeypatch)

    def balance(header, netlist, folder, vctrl, code, sign, seed=None):
        if seed == 2:
            raise bench.spice.SimError("balance: 'timestep too small' in balance.log")
        return standin_balance(header, netlist, folder, vctrl, code, sign, seed)

    monkeypatch.setattr(bench.pump, "balance", balance)
    assert bench.main(["--seeds", "3", "--workers", "1"]) == 1
    assert "after_trim_ps" not in figures(capsys.readouterr().out)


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
