import numpy as np
import pytest

from mesaclk import tencycle


def test_cycles_per_period_counts_each_feedback_period():
    osc = np.arange(0.0, 64.0, 1.0) + 0.3
    fb = np.array([0.0, 16.0, 32.0, 48.0])
    assert list(tencycle.cycles_per_period(osc, fb)) == [16, 16, 16]


def test_cycles_per_period_sees_a_miscount_anywhere():
    osc = np.arange(0.0, 64.0, 1.0) + 0.3
    assert list(tencycle.cycles_per_period(osc, [0.0, 15.0, 32.0])) == [15, 17]
    assert list(tencycle.cycles_per_period(osc, [0.0, 17.0, 32.0])) == [17, 15]
    with pytest.raises(tencycle.LockError):
        tencycle.cycles_per_period(osc, [3.0])


def test_phase_errors_sign_and_pairing():
    ref = np.arange(5) * tencycle.TREF
    late = ref + 30e-12
    assert np.allclose(tencycle.phase_errors(ref, late), 30e-12)
    assert np.allclose(tencycle.phase_errors(ref, ref - 30e-12), -30e-12)


def test_correction_sign():
    shrinking = [30e-12, 20e-12, 10e-12]
    assert tencycle.correction_ok(shrinking, 0.35, 0.351)
    assert not tencycle.correction_ok(shrinking, 0.35, 0.349)
    assert not tencycle.correction_ok([-30e-12, -20e-12, -10e-12], 0.35, 0.351)
    assert tencycle.correction_ok([-30e-12, -20e-12, -10e-12], 0.35, 0.349)
    assert not tencycle.correction_ok([10e-12, 20e-12, 30e-12], 0.35, 0.351)
    with pytest.raises(tencycle.LockError):
        tencycle.correction_ok([1e-12], 0.35, 0.36)


def deck_bits(name, value):
    """Evaluate the deck's bit parameters for one setting, as ngspice would."""
    import math
    import re
    text = tencycle.DECK.read_text()
    scope = {"floor": math.floor, name: value}
    if name == "ratio":
        scope["extra"] = value - 12
    prefix = "band_bit" if name == "band" else "count_bit"
    bits = {}
    for bit, expression in re.findall(rf"^\.param {prefix}(\d)=\{{(.*)\}}$", text, re.MULTILINE):
        bits[int(bit)] = eval(expression, {}, scope)
    return [bits[bit] for bit in sorted(bits)]


def test_deck_encodes_band_and_divider_bits():
    assert deck_bits("band", 5) == [1, 0, 1, 0]
    assert deck_bits("band", 10) == [0, 1, 0, 1]
    assert deck_bits("band", 15) == [1, 1, 1, 1]
    assert deck_bits("ratio", 16) == [0, 0, 1]
    assert deck_bits("ratio", 13) == [1, 0, 0]
    assert deck_bits("ratio", 18) == [0, 1, 1]


def test_deck_params_switch_reference_and_loop():
    values = tencycle.deck_params(5, 16, 0.34, 7e-9, 5e-12, -1)
    assert values["refon"] == 0 and values["loopon"] == 0 and values["sign"] == 0
    assert values["loopat"] > values["tstop"]
    values = tencycle.deck_params(5, 16, 0.34, 44e-9, 5e-12, +1, reference=3.1e-9, loop_at=2e-9)
    assert values["refon"] == 1 and values["reffirst"] == 3.1e-9
    assert values["loopon"] == 1 and values["loopat"] == 2e-9 and values["sign"] == 1
    with pytest.raises(tencycle.LockError):
        tencycle.deck_params(16, 16, 0.34, 7e-9, 5e-12, -1)
    with pytest.raises(tencycle.LockError):
        tencycle.deck_params(3, 20, 0.34, 7e-9, 5e-12, -1)


def test_deck_params_fill_every_deck_parameter():
    text = tencycle.pump.set_params(tencycle.DECK.read_text(),
                                    tencycle.deck_params(3, 16, 0.34, 7e-9, 5e-12, -1))
    assert ".param vstart=0.34\n" in text and ".param tstop=7e-09\n" in text


def test_core_state_moves_pump_nodes_into_the_core():
    lines = (".ic v(xcp.vbp)=4.26e-01\n.ic v(xcp.dummy)=3.42e-01\n.ic v(ibias)=4.32e-01\n.ic v(ref)=0\n"
             ".ic v(xbias.cpg)=2.41e-01\n.ic v(xpfd.rst)=7.0e-01\n.ic v(up)=0\n.ic v(vdd)=0.7\n")
    state = tencycle.core_state(lines).splitlines()
    assert ".ic v(xcore.xcp.dummy)=3.420000e-01" in state
    assert ".ic v(xcore.icp)=4.320000e-01" in state
    assert ".ic v(xcore.xpfd.rst)=7.000000e-01" in state and ".ic v(xcore.up)=0.000000e+00" in state
    assert not any("v(ref)" in line or "vdd" in line for line in state)
    vbp = [line for line in state if "xcp.vbp" in line][0]
    assert float(vbp.split("=")[1]) == pytest.approx(0.426)
    cpg = [line for line in state if "xbias.cpg" in line][0]
    assert float(cpg.split("=")[1]) == pytest.approx(0.241)


def test_core_state_refuses_garbled_lines():
    full = ".ic v(xcp.vbp)=0.43\n.ic v(xbias.cpg)=0.24\n.ic v(xpfd.rst)=0.7\n.ic v(ibias)=0.43\n"
    assert tencycle.core_state(full)
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(".ic v(xcp.vbp)=\n" + full)
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(".ic v(xcp.vbp)=abc\n" + full)
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(".ic v(ibias)=0.43\n")
    with pytest.raises(tencycle.LockError):
        tencycle.core_state(full.replace("ibias", "other"))


def run_columns(t, **columns):
    data = {"time": np.asarray(t, dtype=float)}
    data.update({name: np.asarray(value, dtype=float) for name, value in columns.items()})
    return data


def test_icp_reads_source_and_sink_at_the_asked_times():
    t = np.linspace(0.0, 10e-9, 101)
    source = -(100e-6 + 1e-6 * t / 1e-9)
    sink = np.full_like(t, 120e-6)
    data = run_columns(t, **{tencycle.SOURCE: source, tencycle.SINK: sink})
    assert tencycle.icp(data, [0.0, 10e-9]) == pytest.approx([110e-6, 115e-6])
    with pytest.raises(tencycle.LockError):
        tencycle.icp(data, 11e-9)


def test_icp_off_judges_both_ways():
    assert tencycle.icp_off(112.5e-6, 112.0e-6) == pytest.approx(0.5 / 112.0)
    assert tencycle.icp_off(111.5e-6, 112.0e-6) == pytest.approx(-0.5 / 112.0)
    with pytest.raises(tencycle.LockError):
        tencycle.icp_off(181.6e-6, 112.0e-6)
    with pytest.raises(tencycle.LockError):
        tencycle.icp_off(110.8e-6, 112.0e-6)
    with pytest.raises(tencycle.LockError):
        tencycle.icp_off(float("nan"), 112.0e-6)
    with pytest.raises(tencycle.LockError):
        tencycle.icp_off(112e-6, 0.0)


def test_ring_frequency_skips_the_start():
    start_up = np.array([0.1e-9, 0.5e-9, 0.8e-9])
    steady = 1.0e-9 + np.arange(30) * 250e-12
    edges = np.concatenate([start_up, steady])
    assert tencycle.ring_frequency(edges, 1.0e-9) == pytest.approx(4.0e9)
    assert tencycle.ring_frequency(edges, 0.0) != pytest.approx(4.0e9, rel=1e-3)
    with pytest.raises(tencycle.LockError):
        tencycle.ring_frequency(edges, 8.0e-9)


# Open-loop run length

@pytest.mark.parametrize("ratio, run", [(12, 5.16667e-9), (16, 5.0e-9), (18, 4.94444e-9)])
def test_open_run_known_answers(ratio, run):
    # the divider's period after its release sets the length at every N: 0.5 ns plus N + 2 ring
    # periods, against 1 ns plus 12 periods for the frequency
    period = 1 / (ratio * 250e6)
    assert tencycle.open_run(period, ratio) == pytest.approx(run, rel=1e-5)
    assert tencycle.open_run(period, ratio) >= tencycle.RING_SETTLE + 12 * period


def ring_train(period, stop, start=tencycle.RING_START):
    return start + np.arange(0.0, stop - start, period)


@pytest.mark.parametrize("ratio", [12, 16, 18])
def test_open_run_holds_ten_edges_and_a_divider_period(ratio):
    period = 1 / (ratio * 250e6)
    stop = tencycle.RING_START + tencycle.open_run(period, ratio)
    edges = ring_train(period, stop)
    assert tencycle.ring_frequency(edges, tencycle.RING_START + tencycle.RING_SETTLE) == pytest.approx(1 / period)
    release = tencycle.RING_START + tencycle.RELEASE_DELAY
    assert np.count_nonzero(edges > release) >= ratio + 1


def test_fixed_four_nanoseconds_fail_at_3_ghz():
    # the former run: 4 ns after the ring's start leaves nine edges of a 3 GHz ring after 1.3 ns
    edges = ring_train(1 / 3.0e9, tencycle.RING_START + 4e-9)
    with pytest.raises(tencycle.LockError, match="only 9 ring edges"):
        tencycle.ring_frequency(edges, tencycle.RING_START + tencycle.RING_SETTLE)


def test_a_run_sized_for_a_faster_ring_fails():
    # sized for N = 18 at 4.5 GHz, a ring at 2.25 GHz gives too few edges
    stop = tencycle.RING_START + tencycle.open_run(1 / 4.5e9, 18)
    edges = ring_train(1 / 2.25e9, stop)
    with pytest.raises(tencycle.LockError, match="ring edges"):
        tencycle.ring_frequency(edges, tencycle.RING_START + tencycle.RING_SETTLE)


@pytest.mark.parametrize("period, ratio", [(float("nan"), 16), (0.0, 16), (-250e-12, 16), (2e-9, 16),
                                           (250e-12, 11), (250e-12, 20), (250e-12, 16.5)])
def test_open_run_refuses_a_period_or_ratio_out_of_reach(period, ratio):
    with pytest.raises(tencycle.LockError):
        tencycle.open_run(period, ratio)


COLUMN_HEADER = " time v(xcore.p0) v(fb) v(ref) v(vctrl) v(vc1) vdd#branch @n.xcore.xcp.npsrc[ids] @n.xcore.xcp.nsk8[ids]\n"


def core_rows(times):
    return "".join(f" {t:.6e}" + " 0.1" * 8 + "\n" for t in times)


def test_run_core_tells_a_time_step_stop_from_other_failures(tmp_path, monkeypatch):
    def failing(log_text, reached):
        def run(text, folder, name, timeout=None):
            (tmp_path / f"{name}.log").write_text(log_text)
            (tmp_path / "core.txt").write_text(COLUMN_HEADER + core_rows([0.0, 1e-9, reached]))
            raise tencycle.spice.SimError(f"{name}: ngspice exit 1")
        return run

    stop = "doAnalyses: TRAN:  Timestep too small; time = 7e-09"
    monkeypatch.setattr(tencycle.spice, "run", failing(stop, 5e-9))
    with pytest.raises(tencycle.StepError):
        tencycle.run_core(tmp_path, "open", "", 7e-9)
    monkeypatch.setattr(tencycle.spice, "run", failing(stop, 7.1e-9))
    data, _ = tencycle.run_core(tmp_path, "open", "", 7e-9)
    assert data["time"][-1] == pytest.approx(1e-9)
    monkeypatch.setattr(tencycle.spice, "run", failing("Error on line 12", 7.1e-9))
    with pytest.raises(tencycle.spice.SimError) as caught:
        tencycle.run_core(tmp_path, "open", "", 7e-9)
    assert not isinstance(caught.value, tencycle.StepError)


def test_run_core_refuses_a_short_or_garbled_run(tmp_path, monkeypatch):
    def writes(text_out):
        def run(text, folder, name, timeout=None):
            (tmp_path / "core.txt").write_text(text_out)
        return run

    monkeypatch.setattr(tencycle.spice, "run", writes(" time v(fb)\n 0 0\n 1e-12 0.1\n"))
    with pytest.raises(tencycle.LockError):
        tencycle.run_core(tmp_path, "open", "", 1e-12)
    monkeypatch.setattr(tencycle.spice, "run", writes(COLUMN_HEADER + core_rows([0.0, 2e-9])))
    with pytest.raises(tencycle.LockError):
        tencycle.run_core(tmp_path, "open", "", 7e-9)
    data, _ = tencycle.run_core(tmp_path, "open", "", 1e-9)
    assert list(data["time"]) == [0.0]


def test_start_lines_hold_every_core_node_and_the_pump_state():
    end = {"time": 5e-10, "xcore.p0": 0.7, "xcore.xcp.vbp": 0.2, "fb": 0.0, "vctrl": 0.34,
           "n.xcore.xbias.nan1#di": 0.1, "vdd#branch": -1e-3, "xcore.xbias.cpr": 0.64}
    pump_ic = ".ic v(xcore.xcp.vbp)=4.26e-01\n.ic v(xcore.xbias.cpr)=3.51e-01\n"
    lines = tencycle.start_lines(end, pump_ic).splitlines()
    assert ".ic v(xcore.p0)=7.000000e-01" in lines and ".ic v(fb)=0.000000e+00" in lines
    assert ".ic v(xcore.xcp.vbp)=4.260000e-01" in lines
    assert ".ic v(xcore.xbias.cpr)=3.510000e-01" in lines
    assert len(lines) == 4
    assert not any("#" in line or "vctrl" in line or "time" in line for line in lines)


def test_start_lines_refuse_a_missing_or_broken_state():
    pump_ic = ".ic v(xcore.xcp.vbp)=4.26e-01\n"
    with pytest.raises(tencycle.LockError):
        tencycle.start_lines({"time": 5e-10, "xcore.p0": 0.7}, pump_ic)
    with pytest.raises(tencycle.LockError):
        tencycle.start_lines({"xcore.xcp.vbp": 0.2, "xcore.p0": float("nan")}, pump_ic)
    with pytest.raises(tencycle.LockError):
        tencycle.start_lines({"xcore.xcp.vbp": 0.2}, ".ic v(xcore.xcp.vbp)=\n")


def test_mean_supply_reads_the_load_after_start():
    t = np.linspace(0.0, 4e-9, 401)
    current = np.where(t < 1e-9, -9e-3, -6e-3)
    assert tencycle.mean_supply({"time": t, tencycle.SUPPLY: current}, 1e-9) == pytest.approx(6e-3, rel=1e-9)
    assert tencycle.mean_supply({"time": t, tencycle.SUPPLY: -current}, 2e-9) == pytest.approx(-6e-3, rel=1e-9)
    with pytest.raises(tencycle.LockError):
        tencycle.mean_supply({"time": t, tencycle.SUPPLY: current}, 4e-9)
