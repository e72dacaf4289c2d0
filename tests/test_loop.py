"""Loop bench measurements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mesaclk import compare, model, tencycle

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# Reference placement

def test_first_reference_steps_past_the_lock_offset():
    # fb at 4.037 ns; lock holds fb 7 ps after ref, so ref would sit at 4.030 ns and the step
    # moves it 50 ps later
    first_ref = bench.first_reference(4.037e-9, 7e-12, 50e-12)
    assert first_ref == pytest.approx(4.080e-9, abs=1e-16)
    assert 4.037e-9 - first_ref == pytest.approx(7e-12 - 50e-12, abs=1e-16)


def test_first_reference_follows_the_offset_sign():
    early = bench.first_reference(4.037e-9, -7e-12, 50e-12)
    late = bench.first_reference(4.037e-9, 7e-12, 50e-12)
    assert early - late == pytest.approx(14e-12, abs=1e-16)
    assert bench.first_reference(4.037e-9, 0.0) == pytest.approx(4.037e-9 + bench.STEP, abs=1e-16)


# Power

def test_power_over_the_window_only():
    # 20 mA before the window and 6 mA in it, drawn from 0.7 V: 4.2 mW
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 2e-9, -20e-3, -6e-3)
    assert bench.supply_power_mw(t, current, 0.7, 2e-9) == pytest.approx(4.2, rel=1e-9)


def test_power_averages_a_ramp():
    # drawn current rising from 2 to 10 mA: mean 6 mA, 4.2 mW at 0.7 V; a source that returns
    # current reads negative
    t = np.linspace(0, 8e-9, 801)
    current = -(2e-3 + 8e-3 * t / 8e-9)
    assert bench.supply_power_mw(t, current, 0.7, 0.0) == pytest.approx(4.2, rel=1e-9)
    assert bench.supply_power_mw(t, -current, 0.7, 0.0) == pytest.approx(-4.2, rel=1e-9)


@pytest.mark.parametrize("time,current,start", [
    ([0.0, 1e-9], [-1e-3, -1e-3], 2e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3, float("nan"), -1e-3], 0.0),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3], 0.0),
    ([1e-9, 1e-9], [-1e-3, -1e-3], 0.0),
])
def test_power_garbled_fails(time, current, start):
    with pytest.raises(tencycle.LockError):
        bench.supply_power_mw(time, current, 0.7, start)


# Counts

def test_count_error_known_answers():
    assert bench.count_error([16] * 10) == 0
    assert bench.count_error([16, 16, 15, 17, 16]) == 1
    assert bench.count_error([16, 18, 15]) == 2
    assert bench.count_error([15, 18, 16]) == 2
    assert bench.count_error([8] * 10) == 8
    assert bench.count_error([12, 12], n=12) == 0


def test_count_error_of_nothing_fails():
    with pytest.raises(tencycle.LockError):
        bench.count_error([])


# Correction

def test_drift_without_correction_reads_false():
    # a ring 0.05% slow with the loop open: fb slides later by 2 ps a cycle from 50 ps early,
    # and the integrating plate does not move
    drift = -50e-12 + 2e-12 * np.arange(11)
    assert not tencycle.correction_ok(drift, 0.3410, 0.3410)
    assert not tencycle.correction_ok(-drift, 0.3410, 0.3410)


@pytest.mark.xfail(strict=True, reason="listed miss: correction_ok reads only the first and last errors and "
                                       "the sign of the plate's move, so a straight drift with a plate that "
                                       "moved by a microvolt passes as a correction")
def test_drift_with_a_stray_plate_move_reads_false():
    drift = -50e-12 + 2e-12 * np.arange(11)
    assert not tencycle.correction_ok(drift, 0.3410, 0.3410 - 1e-6)


# Model agreement

def model_record(params, folder):
    """A ten-cycle record made by the model, in lock with fb one step ahead of ref."""
    lock = model.lock_vctrl(params)
    ref = 3e-9 + np.arange(11) * model.TREF
    errors = compare.run_from(params, folder, ref, lock, lock, 2.8e-9, -bench.STEP)
    icp = (params.i_up + params.i_down) / 2
    return {
        "open_vctrl": lock, "open_frequency": float(params.frequency(lock)), "start_time": 2.8e-9,
        "vctrl0": lock, "vc1_0": lock, "icp0": icp, "icp_end": icp, "first_error": -bench.STEP,
        "ref_edges": ref, "fb_edges": ref + errors, "errors": errors,
    }


def test_model_agreement_of_the_model_itself(tmp_path):
    params = model.ModelParams()
    core = model_record(params, tmp_path / "record")
    assert bench.model_agreement(params, core, tmp_path / "compare") == pytest.approx(0.0, abs=1e-9)

    # twice the run's Icp must show
    core["icp0"] *= 2
    assert bench.model_agreement(params, core, tmp_path / "twice") > 20.0


def test_model_agreement_without_a_baseline_fails(tmp_path):
    params = model.ModelParams()
    core = model_record(params, tmp_path / "record")
    for name in ("open_frequency", "vctrl0", "icp0", "ref_edges"):
        with pytest.raises(model.ModelError):
            bench.model_agreement(params, {k: v for k, v in core.items() if k != name}, tmp_path / name)


# N from the command line

def test_ratio_from_the_command_line_and_signoff():
    assert bench.ratio_from(["loop"], {}) == (16, ["loop"])
    assert bench.ratio_from(["loop", "--n", "12"], {}) == (12, ["loop"])
    assert bench.ratio_from(["--n", "18", "loop"], {"SIGNOFF_LOOP_N": "12"}) == (18, ["loop"])
    assert bench.ratio_from(["loop"], {"SIGNOFF_LOOP_N": "12.0"}) == (12, ["loop"])
    assert bench.ratio_from(["model"], {"SIGNOFF_LOOP_N": ""}) == (16, ["model"])


@pytest.mark.parametrize("argv, environ", [
    (["loop", "--n", "11"], {}), (["loop", "--n", "19"], {}), (["loop", "--n", "16.5"], {}),
    (["loop", "--n", "twelve"], {}), (["loop", "--n"], {}), (["loop"], {"SIGNOFF_LOOP_N": "20"}),
])
def test_ratio_out_of_range_or_garbled_fails(argv, environ):
    with pytest.raises(SystemExit):
        bench.ratio_from(argv, environ)


def test_loop_start_leads_the_first_fb_edge():
    assert bench.loop_start(2.45e-9) == pytest.approx(1.45e-9)
    assert bench.loop_start(1.1e-9) == pytest.approx(tencycle.RING_START)


# Blocks of the core runs

def cells_file(tmp_path, text=None):
    path = tmp_path / "cells.sp"
    names = ("pfd", "cp", "lpf", "vco", "phbuf", "sampler", "tap", "prescaler", "swallow", "bias", "tdc")
    path.write_text(text or "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names))
    return path


def test_core_cells_list_every_block_as_transistors(tmp_path, capsys):
    bench.core_cells(cells_file(tmp_path), "trim units folded")
    log = capsys.readouterr().out
    for name in ("Xbias", "Xlpf", "Xpfd", "Xcp", "Xvco", "Xbuf7", "Xsmp0", "Xtap3", "Xpre", "Xswl", "Xtdc"):
        assert f" {name}" in log
    assert "tdc Xtdc (764 devices)" in log and "1984 kit devices" in log
    assert "trim units folded" in log


def test_core_cells_refuse_a_source_in_a_block(tmp_path):
    text = cells_file(tmp_path).read_text()
    standing = text.replace(".ends tdc\n", "Itdc_rest vdd vss 1.5e-05\n.ends tdc\n", 1)
    assert standing != text
    with pytest.raises(tencycle.LockError, match="Itdc_rest"):
        bench.core_cells(cells_file(tmp_path, standing))
    driven = text.replace(".ends tdc_front", "Vkeep rst 0 0\n.ends tdc_front", 1)
    assert driven != text
    with pytest.raises(tencycle.LockError):
        bench.core_cells(cells_file(tmp_path, driven))
