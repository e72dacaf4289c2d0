"""Model fit, phase errors and settling"""

import re
from pathlib import Path

import numpy as np
import pytest

from mesaclk import model
from mesaclk.model import ModelError, ModelParams

VCTRL = [0.20, 0.30, 0.40, 0.50]


def blocks(**changes):
    # stand-in block figures of the size the plan expects
    v = np.array(VCTRL)
    base = {
        "vdd": 0.70, "band": 9, "n": 16, "rspread": 1.0, "cspread": 1.0,
        "vctrl": list(v), "frequency": list(3.9e9 + 1.8e9 * (v - 0.35) - 0.9e9 * (v - 0.35) ** 2),
        "i_up": 98e-6, "i_down": 102e-6, "i_unit": 1.0e-6,
        "reset_pulse": 165e-12, "divider_delay": 120e-12,
    }
    base.update(changes)
    return base


def test_fit_known_quadratic():
    params = model.fit(blocks())
    print(f"fit: f0 {params.f0 / 1e9:.4f} GHz, kv {params.kv / 1e9:.4f} GHz/V, k2 {params.k2 / 1e9:.4f}")
    assert params.v0 == pytest.approx(0.35)
    assert params.f0 == pytest.approx(3.9e9, rel=1e-9)
    assert params.kv == pytest.approx(1.8e9, rel=1e-9)
    assert params.k2 == pytest.approx(-0.9e9, rel=1e-9)
    assert (params.band, params.n, params.i_up, params.i_down) == (9, 16, 98e-6, 102e-6)


def test_fit_tuning_reference_point():
    f0, kv, k2, v0, residual = model.fit_tuning([0.1, 0.2, 0.3], [3.0e9, 3.2e9, 3.5e9], v0=0.2)
    assert (f0, kv, k2, v0) == pytest.approx((3.2e9, 2.5e9, 5e9, 0.2), rel=1e-9)
    assert residual < 1.0


def test_lock_point_and_gain():
    params = model.fit(blocks())
    vlock = model.lock_vctrl(params)
    assert params.frequency(vlock) == pytest.approx(4.0e9, rel=1e-12)
    assert 0.40 < vlock < 0.45
    assert params.kvco(vlock) == pytest.approx(1.8e9 - 1.8e9 * (vlock - 0.35), rel=1e-9)


def test_lock_point_out_of_band_fails():
    params = model.fit(blocks(frequency=[3.0e9, 3.1e9, 3.2e9, 3.3e9]))
    with pytest.raises(ModelError):
        model.lock_vctrl(params)


@pytest.mark.parametrize("change", [
    {"frequency": [3.9e9, 3.9e9]},
    {"frequency": [3.9e9, float("nan"), 4.0e9, 4.1e9]},
    {"vctrl": [0.2, 0.2, 0.4, 0.5]},
    {"frequency": [4.4e9, 4.2e9, 4.0e9, 3.8e9]},
    {"frequency": [3.5e9, 4.4e9, 3.6e9, 4.5e9]},
    {"i_up": "98u"},
    {"band": 16},
    {"reset_pulse": -1e-12},
])
def test_garbled_blocks_fail(change):
    with pytest.raises(ModelError):
        model.fit(blocks(**change))


def test_missing_block_fails():
    partial = blocks()
    del partial["divider_delay"]
    with pytest.raises(ModelError):
        model.fit(partial)


def test_figures_at_plan_values():
    figures = model.model_figures(ModelParams())
    assert figures["bandwidth_mhz"] == pytest.approx(7.96, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(57.0, abs=0.3)


def test_figures_follow_spread():
    slow = model.model_figures(ModelParams(rspread=1.2, cspread=1.2))
    fast = model.model_figures(ModelParams(rspread=0.8, cspread=0.8))
    # above the zero the gain follows Icp R Kvco, so a larger R crosses over higher
    assert slow["bandwidth_mhz"] > 7.96 > fast["bandwidth_mhz"]


def test_loop_icp_is_mean_of_branches():
    # 80 and 120 uA average to 100 uA in either order, so a sum, a single branch or a
    # swapped pair all fail
    for up, down in ((80e-6, 120e-6), (120e-6, 80e-6)):
        loop = model.loop_params(ModelParams(i_up=up, i_down=down))
        assert loop.icp == pytest.approx(100e-6, rel=1e-9)


def test_loop_gain_at_lock_point():
    # f = 3.76 GHz + 2 GHz/V (v - 0.35) + 4 GHz/V^2 (v - 0.35)^2 reaches 4 GHz at 0.45 V,
    # where the slope is 2 + 2 x 4 x 0.1 = 2.8 GHz/V
    params = ModelParams(f0=3.76e9, kv=2.0e9, k2=4.0e9, rspread=1.2, cspread=0.8)
    loop = model.loop_params(params)
    assert model.lock_vctrl(params) == pytest.approx(0.45, abs=1e-9)
    assert loop.kvco == pytest.approx(2.8e9, rel=1e-9)
    assert loop.r == pytest.approx(4.24e3 * 1.2)
    assert (loop.c1, loop.c2) == pytest.approx((18.9e-12 * 0.8, 1.18e-12 * 0.8))


def test_crossover_follows_icp():
    # well above the zero the open-loop gain is Icp R Kvco / (2 pi N f), so the crossover
    # moves nearly in proportion to Icp: half the current must not pass for the same loop
    full = model.model_figures(ModelParams())["bandwidth_mhz"]
    half = model.model_figures(ModelParams(i_up=50e-6, i_down=50e-6))["bandwidth_mhz"]
    assert 0.45 < half / full < 0.62


def test_phase_errors_both_signs():
    ref = 2e-9 + 4e-9 * np.arange(6)
    late = np.array([30, 20, 10, 5, 0, -5]) * 1e-12
    early = -late[::-1]
    assert model.phase_errors(ref, ref + late) == pytest.approx(late, abs=1e-18)
    assert model.phase_errors(ref, ref + early) == pytest.approx(early, abs=1e-18)


def test_phase_errors_extra_fb_edge():
    ref = 2e-9 + 4e-9 * np.arange(4)
    fb = np.sort(np.append(ref + 15e-12, 0.5e-9))
    assert model.phase_errors(ref, fb) == pytest.approx(np.full(4, 15e-12), abs=1e-18)


@pytest.mark.parametrize("ref,fb", [
    ([], [1e-9]),
    ([2e-9, 6e-9], [2e-9, float("nan")]),
    ([6e-9, 2e-9], [2e-9, 6e-9]),
    ([2e-9, 6e-9, 10e-9], [2.1e-9, 8.5e-9]),
])
def test_phase_errors_garbled_fail(ref, fb):
    with pytest.raises(ModelError):
        model.phase_errors(ref, fb)


def test_settled_at():
    errors = np.concatenate([[300e-12, -120e-12, 40e-12, -12e-12], np.full(25, 3e-12)])
    assert model.settled_at(errors) == 4
    assert model.settled_at(errors[:20]) is None
    assert model.settled_at(-errors) == 4
    ringing = errors.copy()
    ringing[-1] = -11e-12
    assert model.settled_at(ringing) is None
    with pytest.raises(ModelError):
        model.settled_at([])


def test_settled_about_static_offset():
    tail = np.full(25, 25e-12)
    errors = np.concatenate([[200e-12, 60e-12, 36e-12, 30e-12], tail])
    assert model.settled_at(errors) == 3
    assert model.settled_at(-errors) == 3
    assert model.final_phase(errors) == pytest.approx(25e-12)
    with pytest.raises(ModelError):
        model.final_phase(errors[:10])


def test_hold_pp():
    errors = np.concatenate([np.full(5, 90e-12), np.linspace(-4e-12, 6e-12, 20)])
    assert model.hold_pp(errors) == pytest.approx(10e-12)
    assert model.hold_pp(errors[::-1]) == pytest.approx(94e-12)
    with pytest.raises(ModelError):
        model.hold_pp(errors[:10])


def test_reference_edges_step():
    params = ModelParams()
    edges = model.reference_edges(params, 6, step=50e-12, step_at=3)
    assert np.diff(edges) == pytest.approx([4e-9, 4e-9, 4.05e-9, 4e-9, 4e-9])


def test_start_phase_places_first_edge():
    params = ModelParams(divider_delay=100e-12)
    phase0 = model.start_phase(params, 0.35, 2.3e-9)
    # divided phase (fnom/n) t - f delay/n + phase0 is an integer at the requested edge
    phase = params.fref * 2.3e-9 - 4.0e9 * 100e-12 / 16 + phase0
    assert phase == pytest.approx(round(phase), abs=1e-9)


def test_model_phase_step_sign(tmp_path):
    later = model.model_phase_step(ModelParams(), 50e-12, tmp_path / "later")
    earlier = model.model_phase_step(ModelParams(), -50e-12, tmp_path / "earlier")
    print(f"model step: {np.round(later * 1e12, 1)} ps")
    assert later[0] == pytest.approx(-50e-12, abs=6e-12)
    assert earlier[0] == pytest.approx(50e-12, abs=6e-12)
    assert abs(later[-1]) < 0.3 * abs(later[0])
    assert abs(earlier[-1]) < 0.3 * abs(earlier[0])


def test_count_devices():
    counts = model.count_devices(Path(__file__).parent / "cases" / "model_netlist.sp")
    assert counts == {"pfd": 5, "cp": 2, "bias": 2, "lpf": 0}


def test_count_devices_missing_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt pfd ref fb\nXa ref fb nocell\n.ends pfd\n")
    with pytest.raises(ModelError):
        model.count_devices(netlist, cells=("pfd",))


def test_ref_source_file():
    text = model.ref_source_file([2e-9, 6e-9], 4e-9, stop=9e-9)
    lines = [line.split() for line in text.splitlines()]
    assert lines == [["0", "0s"], ["2.000000e-09", "1s"], ["4.000000e-09", "0s"], ["6.000000e-09", "1s"],
                     ["8.000000e-09", "0s"]]


def test_behavioural_deck_rejects_short_reset():
    params = ModelParams(reset_pulse=15e-12)
    with pytest.raises(ModelError):
        model.behavioural_deck(params, {"vco": "vco.osdi", "lpf": "lpf.osdi"}, 0.35, 0.0, 1e-7)


# Settling run

def square(t, edges, width, vdd=0.7, rise=20e-12):
    """Rising edges at the given times, high for width, with straight ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, vdd * np.clip((t - edge) / rise + 0.5, 0, 1) * np.clip((edge + width - t) / rise + 0.5, 0, 1))
    return v


def settle_waves(errors, first=3e-9, period=4e-9, vctrl_tail=0.34):
    ref_edges = first + np.arange(len(errors)) * period
    stop = ref_edges[-1] + 0.7 * period
    t = np.arange(0, stop, 1e-12)
    vctrl = np.where(t < ref_edges[-min(20, ref_edges.size)], 0.36, vctrl_tail)
    return {"time": t, "v(ref)": square(t, ref_edges, period / 2),
            "v(fb)": square(t, ref_edges + np.asarray(errors), period / 2), "v(vctrl)": vctrl}


def test_settle_figures_known_errors():
    errors = np.concatenate([[-250e-12, -120e-12, -40e-12, 15e-12], np.full(22, 4e-12)])
    errors[-20:] += np.linspace(-1e-12, 1e-12, 20)
    figures = model.settle_figures(settle_waves(errors), 0.7, 3e-9)
    print(f"settle figures: {np.round(figures['errors'] * 1e12, 2)} ps")
    assert figures["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert figures["settled"] and figures["settled_cycle"] == 4
    assert figures["final_phase_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["hold_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["lock_vctrl"] == pytest.approx(0.34, abs=1e-6)


def test_settle_figures_sign_and_late_settling():
    errors = np.concatenate([[-250e-12, -120e-12, -40e-12, 15e-12], np.full(22, 4e-12)])
    swapped = settle_waves(errors)
    swapped["v(ref)"], swapped["v(fb)"] = swapped["v(fb)"], swapped["v(ref)"]
    figures = model.settle_figures(swapped, 0.7, 3e-9 + errors[0])
    assert figures["errors"][1:] == pytest.approx(-errors[1:], abs=0.05e-12)

    # the error leaves the band within the last 20 cycles, so the run has not settled
    late = errors.copy()
    late[-19] = 30e-12
    figures = model.settle_figures(settle_waves(late), 0.7, 3e-9)
    assert not figures["settled"] and figures["settled_cycle"] is None


def test_settle_figures_missing_or_short():
    waves = settle_waves(np.full(25, 4e-12))
    for name in ("v(ref)", "v(fb)", "v(vctrl)"):
        with pytest.raises(ModelError):
            model.settle_figures({key: value for key, value in waves.items() if key != name}, 0.7, 3e-9)
    with pytest.raises(ModelError):
        model.settle_figures(dict(waves, **{"v(fb)": waves["v(fb)"][:-5]}), 0.7, 3e-9)
    with pytest.raises(ModelError):
        model.settle_figures(dict(waves, **{"v(ref)": np.zeros_like(waves["time"])}), 0.7, 3e-9)
    short = model.settle_figures(settle_waves(np.full(12, 4e-12)), 0.7, 3e-9)
    assert short["final_phase_ps"] is None and short["hold_pp_ps"] is None and not short["settled"]


SETTLE_LOG = """settle_check 1 cycle 20 mean -1.2E-10 spread 8.5E-11 shift 6.1E-11
settle_check 2 cycle 25 mean -4.1E-12 spread 9.2E-12 shift 4E-13
settle_cycles = 25
settle_flag = 1
settle_end = 1.017E-07
Transient iterations = 41234
Accepted timepoints = 9000
Rejected timepoints = 2100
"""


def test_settle_log():
    printed = model.settle_log(SETTLE_LOG)
    assert printed["cycles"] == 25 and printed["settled"]
    assert printed["end"] == pytest.approx(1.017e-7)
    assert printed["checks"] == [(20, -1.2e-10, 8.5e-11, 6.1e-11), (25, -4.1e-12, 9.2e-12, 4e-13)]
    unsettled = model.settle_log(SETTLE_LOG.replace("settle_flag = 1", "settle_flag = 0"))
    assert not unsettled["settled"]


def test_settle_log_garbled():
    for log in (SETTLE_LOG.replace("settle_end = 1.017E-07\n", ""),
                SETTLE_LOG + "settle_cycles = 30\n",
                SETTLE_LOG.replace("settle_flag = 1", "settle_flag = soon"),
                SETTLE_LOG.replace("settle_flag = 1", "settle_flag = 2"),
                SETTLE_LOG.replace("cycle 25 mean", "cycle 30 mean"),
                SETTLE_LOG.replace("spread 9.2E-12", "spread nan"),
                "\n".join(SETTLE_LOG.splitlines()[2:])):
        with pytest.raises(ModelError):
            model.settle_log(log)


def test_run_stats():
    assert model.run_stats(SETTLE_LOG) == {"iterations": 41234, "rejected": 2100}
    with pytest.raises(ModelError):
        model.run_stats(SETTLE_LOG.replace("Rejected timepoints = 2100", "Rejected timepoints = many"))


def test_deck_params():
    text = ".param a=1\n.param b=2n\n* a=3\n"
    assert model.deck_params(text, {"a": 5, "b": 2.5e-9}) == ".param a=5\n.param b=2.5e-09\n* a=3\n"
    for values in ({"c": 1}, {"a": float("nan")}, {"a": "x"}):
        with pytest.raises(ModelError):
            model.deck_params(text, values)
    with pytest.raises(ModelError):
        model.deck_params(text + ".param a=4\n", {"a": 1})


def settle_text(**options):
    params = ModelParams(vdd=0.665)
    stop = 3e-9 + (40 - 0.5) / params.fref
    return model.settling_deck("header.spice", "cells.spice", params, {"vco": "vco.osdi"}, 0.36, 0.25,
                               stop, 3e-9, **options)


def test_settling_deck_sets_its_parameters():
    text = settle_text(trim=7, tsign=0)
    lines = text.splitlines()
    for line in (".param cycles=40", ".param trim=7", ".param tsign=0", ".param vstart=0.36",
                 ".param phase0=0.25", ".param first=3e-09", ".param abstol=1e-12", ".param held=20",
                 ".param chunk=5", ".param span=5e-12", ".param creep=1e-12"):
        assert line in lines
    assert f".include {Path('header.spice').resolve()}" in lines
    assert f"pre_osdi {Path('vco.osdi').resolve()}" in lines
    with pytest.raises(ModelError):
        settle_text(trim=32)


def test_settling_deck_trim_thermometer():
    text = model.SETTLE_DECK.read_text()
    for unit in range(31):
        assert f"Vtrim{unit} trim{unit} 0 {{vdd*(trim > {unit})}}" in text
    pump_line = re.search(r"^Xcp .*(?:\n\+.*)*", text, re.MULTILINE).group(0).replace("\n+", " ").split()
    assert pump_line[7:38] == [f"trim{unit}" for unit in range(31)]


def test_settling_deck_detector_start_matches_pump():
    from mesaclk.pump import PFD_START

    text = model.SETTLE_DECK.read_text()
    own = dict(re.findall(r"v\((xpfd\.[\w.]+)\)=(\{vdd\}|0)(?=\s)", text))
    wanted = {name: ("{vdd}" if high else "0") for name, high in PFD_START.items() if name.startswith("xpfd.")}
    assert own == wanted
    set_lines = [line for line in settle_text().splitlines() if line.startswith(".ic v(xpfd.")]
    assert ".ic v(xpfd.rst)=0.6650" in set_lines and len(set_lines) == len(wanted)


def test_settle_stop_known_cycle():
    # 12 ps off at cycle 30, then flat: the first whole window after it ends at cycle 51
    errors = np.concatenate([np.linspace(-200e-12, -20e-12, 30), [12e-12], np.zeros(40)])
    assert model.settle_stop(errors) == 55
    assert model.settle_stop(errors, chunk=1) == 51
    assert model.settle_stop(errors[:54]) is None
    assert model.settle_stop(-errors) == 55


def test_settle_stop_creep_both_halves():
    start = np.linspace(-200e-12, -20e-12, 20)
    for sign in (+1, -1):
        # the last window's halves differ by 2 ps, more than the 1 ps creep
        ramp = np.concatenate([start, sign * np.linspace(0, 4e-12, 20)])
        assert model.settle_stop(ramp) is None
        assert model.settle_stop(ramp, creep=2.5e-12) == 40
        spike = np.concatenate([start, np.zeros(20)])
        spike[25 if sign > 0 else 35] = sign * 11e-12
        assert model.settle_stop(spike, creep=5e-12) is None
        assert model.settle_stop(spike, span=11e-12, creep=5e-12) == 40
    # 12 ps peak to peak about a steady mean does not stop the run
    alternating = np.concatenate([start, np.tile([-6e-12, 6e-12], 10)])
    assert model.settle_stop(alternating) is None
    assert model.settle_stop(alternating, span=12.5e-12) == 40

    # 7 ps peak to peak is within the 10 ps settling band but not the 5 ps span
    wide = np.concatenate([start, np.tile([-3.5e-12, 3.5e-12], 10)])
    assert model.settle_stop(wide) is None
    assert model.settle_stop(wide, span=7.5e-12) == 40
    with pytest.raises(ModelError):
        model.settle_stop(np.array([0.0, np.nan] * 20))


def test_slow_mode():
    errors = np.concatenate([np.full(30, -50e-12), np.full(10, -9e-12), np.full(30, -5e-12)])
    assert model.slow_mode(errors) == pytest.approx(-4e-12)
    assert model.slow_mode(-errors) == pytest.approx(4e-12)
    with pytest.raises(ModelError):
        model.slow_mode(errors[:55])


def test_fast_start_cancels_the_slow_mode(tmp_path):
    params = ModelParams()
    preset, phase, run = model.fast_start(params, tmp_path)
    print(f"fast start: {preset * 1e3:.2f} mV, {phase * 1e12:.1f} ps, slow mode "
          f"{model.slow_mode(run['errors']) * 1e12:.2f} ps, stops at {model.settle_stop(run['errors'])}")
    assert abs(phase) >= model.LEAST_PHASE_ERROR and preset >= model.PRESET_ERROR
    assert abs(model.slow_mode(run["errors"])) < 0.5e-12
    assert run["errors"][0] == pytest.approx(phase, abs=30e-12)

    # the same preset with no phase error leaves a slow mode
    off = model.model_lock(params, tmp_path / "off", cycles=200, preset_error=preset, phase_error=0.0)
    assert abs(model.slow_mode(off["errors"])) > 5e-12


def test_settling_run_retries_at_1pa(tmp_path, monkeypatch):
    from mesaclk import spice

    params = ModelParams()
    errors = np.concatenate([np.linspace(-300e-12, -20e-12, 20), np.full(20, -4e-12)])
    waves = settle_waves(errors)
    keep = waves["time"] <= 3e-9 + (40 - 0.5) * 4e-9 - 11e-12 + 0.5e-12
    waves = {key: value[keep] for key, value in waves.items()}
    decks = []

    def run(deck, folder, name, timeout=1800):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimError(f"{name}: 'Timestep too small' in {folder}/{name}.log")
        columns = np.column_stack([waves[key] for key in ("time", "v(ref)", "v(fb)", "v(vctrl)")])
        header = "time v(ref) v(fb) v(vctrl)\n"
        (Path(folder) / "settle.dat").write_text(header + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in columns))
        return (SETTLE_LOG.replace("cycle 25", "cycle 40").replace("settle_cycles = 25", "settle_cycles = 40")
                .replace("settle_end = 1.017E-07", f"settle_end = {waves['time'][-1]:.6e}"))

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "last_cpu", lambda: 10.0)
    result = model.settling_run("header.spice", "cells.spice", tmp_path, params, phase_error=-300e-12, cycles=40,
                                fold_units=False)
    assert len(decks) == 2
    assert ".param abstol=1e-09" in decks[0].splitlines() and ".param abstol=1e-12" in decks[1].splitlines()
    assert result["settled"] and result["cycles"] == 40 and result["cpu_s"] == pytest.approx(20.0)

    # any other failure, or a second one at 1 pA, is not run again
    decks.clear()
    monkeypatch.setattr(model, "RETRY_ABSTOL", 1e-9)
    with pytest.raises(spice.SimError):
        model.settling_run("header.spice", "cells.spice", tmp_path, params, phase_error=-300e-12, cycles=40,
                                fold_units=False)
    assert len(decks) == 1
