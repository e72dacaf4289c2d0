"""TDC decoding, waveform measurements and per-seed characterisation"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mesaclk import mismatch, spice, tdc

# ph0..ph7 of each ring state, from the Johnson code (ph0, not ph1, ph2, not ph3)
STATES = {
    0: [0, 1, 0, 1, 1, 0, 1, 0],
    1: [1, 1, 0, 1, 0, 0, 1, 0],
    2: [1, 0, 0, 1, 0, 1, 1, 0],
    3: [1, 0, 1, 1, 0, 1, 0, 0],
    4: [1, 0, 1, 0, 0, 1, 0, 1],
    5: [0, 0, 1, 0, 1, 1, 0, 1],
    6: [0, 1, 1, 0, 1, 0, 0, 1],
    7: [0, 1, 0, 0, 1, 0, 1, 1],
}
VDD = 0.7


def bits(number):
    return [(number >> k) & 1 for k in range(tdc.BITS)]


# decoding

def test_ring_states_in_order():
    print("checking the eight ring states")
    for state, phases in STATES.items():
        assert tdc.ring_state(phases) == state


def test_ring_state_reads_ph0_to_ph3_only():
    print("checking that a held stage's phase pair does not upset the state")
    held = STATES[2][:4] + [1, 1, 1, 0]
    assert tdc.ring_state(held) == 2
    assert tdc.ring_state(STATES[5][:4] + [0, 0, 0, 0]) == 5


def test_decode_known_counts():
    print("checking counts in every state")
    assert tdc.decode(bits(5), STATES[4]) == 44
    assert tdc.decode(bits(5), STATES[2]) == 42
    assert tdc.decode(bits(5), STATES[6]) == 38
    assert tdc.decode(bits(5), STATES[0]) == 40
    assert tdc.decode(bits(58), STATES[7]) == 8 * 58 - 1


def test_decode_picks_the_settled_count():
    print("checking the choice between counts A and B")

    # A steps on 7 to 0 and B on 3 to 4, so B = A + 1 in states 4 to 7
    for total in range(0, 300, 7):
        state = total % 8
        count_a = total // 8
        count_b = count_a + (1 if state >= 4 else 0)
        assert tdc.decode(bits(count_a), STATES[state], bits(count_b)) == total

    # an A caught one short in state 0 is not used, nor a B one short in state 4
    assert tdc.decode(bits(9), STATES[0], bits(10)) == 80
    assert tdc.decode(bits(10), STATES[4], bits(10)) == 84


def test_wrong_bit_order_is_caught():
    print("checking LSB-first order")
    assert tdc.value([1, 1, 0, 0, 0, 0, 0]) == 3
    assert tdc.value([0, 0, 0, 0, 0, 1, 1]) == 96
    assert tdc.decode(list(reversed(bits(3))), STATES[2]) != tdc.decode(bits(3), STATES[2])
    assert tdc.ring_state(list(reversed(STATES[1]))) != 1


def test_garbled_inputs_fail():
    print("checking garbled inputs")
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([1, 0, 0, 0, 0, 1, 1, 1])
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([1, 0, 1, 1, 0, 1, 0, 0][:7])
    with pytest.raises(tdc.TdcError):
        tdc.ring_state([1, 1, 1, 0, 0, 0, 0, 1])
    with pytest.raises(tdc.TdcError):
        tdc.decode([1, 0, 2, 0, 0, 0, 0], STATES[0])
    with pytest.raises(tdc.TdcError):
        tdc.decode([1, 0, 0, 0, 0, 0], STATES[0])
    with pytest.raises(tdc.TdcError):
        tdc.levels([0.69, 0.35], VDD)
    with pytest.raises(tdc.TdcError):
        tdc.levels([float("nan")], VDD)
    assert tdc.levels([0.69, 0.01], VDD) == [1, 0]


def test_reading_sign_and_scale():
    print("checking the reading of two counts")
    assert tdc.reading_ps(554, 298, 64, 15.0) == pytest.approx(30.0)
    assert tdc.reading_ps(298, 554, 64, 15.0) == pytest.approx(-30.0)
    with pytest.raises(tdc.TdcError):
        tdc.reading_ps(554, 298, 0, 15.0)


def test_saturation():
    print("checking the count held at full scale with ovf")
    assert tdc.saturate(1019) == (1019, 0)
    assert tdc.saturate(1020) == (1020, 1)
    assert tdc.saturate(1022) == (1014, 1)
    assert tdc.saturate(1024 + 3) == (1019, 1)
    with pytest.raises(tdc.TdcError):
        tdc.saturate(-1)


# waveforms

def pulses(times, width, edge=5e-12, step=0.5e-12, stop=None):
    """Time axis and a 0/VDD waveform with a pulse of width at each time."""
    stop = stop or times[-1] + width + 100e-12
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in times:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return time, value


def test_windows_open_known_widths():
    print("checking enable windows")
    time, enable = pulses([100e-12, 400e-12], 120e-12)
    windows = tdc.windows_open(time, enable, VDD)
    assert windows.shape == (2, 2)
    assert windows[:, 0] == pytest.approx([100e-12, 400e-12], abs=0.1e-12)
    assert windows[:, 1] - windows[:, 0] == pytest.approx([120e-12, 120e-12], abs=0.1e-12)


def test_windows_open_refuses_garbled_enables():
    print("checking refused enables")
    time, enable = pulses([100e-12], 120e-12)
    with pytest.raises(tdc.TdcError):
        tdc.windows_open(time, VDD - enable, VDD)
    with pytest.raises(tdc.TdcError):
        tdc.windows_open(time[:300], enable[:300], VDD)


def test_node_steps_ignore_a_held_node_creeping():
    print("checking that a held node near vdd/2 gives one step, at its last crossing")
    time = np.arange(0, 400e-12, 0.5e-12)
    node = np.interp(time, [0, 50e-12, 70e-12, 150e-12, 200e-12, 250e-12, 270e-12],
                     [0.0, 0.0, 0.34, 0.36, 0.34, 0.36, VDD])
    steps = tdc.node_steps(time, node, VDD)
    assert steps.size == 1
    assert steps[0] == pytest.approx(225e-12, abs=0.5e-12)

    # a node that falls back without reaching the far level gives none
    back = np.interp(time, [0, 50e-12, 70e-12, 150e-12], [0.0, 0.0, 0.45, 0.0])
    assert tdc.node_steps(time, back, VDD).size == 0


def ring_waveforms(step_times, stop):
    """n0..n3 of a ring that steps at the given times, each step moving the next node."""
    time = np.arange(0.0, stop, 0.25e-12)
    nodes = [np.zeros_like(time) for _ in range(4)]
    levels = [0, 1, 0, 1]
    for k, moment in enumerate(step_times):
        node = k % 4
        start, end = levels[node] * VDD, (1 - levels[node]) * VDD
        ramp = np.clip((time - moment) / 6e-12 + 0.5, 0, 1)
        nodes[node] = np.where(time < moment - 3e-12, nodes[node] if k >= 4 else start,
                               start + (end - start) * ramp)
        levels[node] = 1 - levels[node]
    for node, level in zip(nodes, [0, 1, 0, 1]):
        node[time < step_times[0] - 3e-12] = level * VDD
    return time, nodes


def test_ring_events_count_every_step():
    print("checking ring steps from the four nodes")
    moments = 100e-12 + 15e-12 * np.arange(12)
    time, nodes = ring_waveforms(moments, 400e-12)
    events = tdc.ring_events(time, nodes, VDD)
    assert events == pytest.approx(moments, abs=0.3e-12)
    with pytest.raises(tdc.TdcError):
        tdc.ring_events(time, nodes[:3], VDD)


def test_stage_delay_known_answer():
    print("checking the stage delay of unequal halves")
    events = 100e-12 + np.cumsum(np.tile([14e-12, 16e-12], 20))
    assert tdc.stage_delay(events, 0.0, 1e-9) == pytest.approx(15.0, abs=1e-6)
    assert tdc.stage_delay(events * 2, 0.0, 2e-9) == pytest.approx(30.0, abs=1e-6)
    with pytest.raises(tdc.TdcError):
        tdc.stage_delay(events[:6], 0.0, 1e-9)


# a ring that holds its phase, as the model describes it

STAGE = 15.0
LATENCY = 1.5
LOSS = 2.0


def held_ring(widths_ps, gap_ps=250.0, first_loss=4.0):
    """Windows and ring steps of an ideal ring that holds its phase between windows.

    In each window the ring runs for the width less its loss, starting LATENCY
    after the window opens (the first window, from the clear, first_loss and
    first_loss), and steps each time its phase passes a whole number.
    """
    windows, events = [], []
    phase = 0.0
    closed = 750.0
    for index, width in enumerate(widths_ps):
        opened = closed + gap_ps
        closed = opened + width
        latency, loss = (first_loss, first_loss) if index == 0 else (LATENCY, LOSS)
        end = phase + (width - loss) / STAGE
        for step in range(math.floor(phase) + 1, math.floor(end) + 1):
            events.append(opened + latency + (step - phase) * STAGE)
        phase = end
        windows.append((opened, closed))
    windows = np.asarray(windows) * 1e-12
    events = np.asarray(events) * 1e-12
    return tdc.RingRun(windows, events, VDD, 1.0, windows[-1, 1] + 300e-12)


def test_phases_before_recover_the_held_phase():
    print("checking the phase before each window")
    run = held_ring([500.0, 130.0, 130.0, 130.0])
    phases = tdc.phases_before(run.events, run.windows, STAGE)
    steps = np.diff(phases[1:])
    assert steps == pytest.approx([(130.0 - LOSS) / STAGE] * 2, abs=1e-9)
    assert tdc.losses([130.0] * 3, phases[1:], STAGE) == pytest.approx([LOSS, LOSS], abs=1e-9)
    with pytest.raises(tdc.TdcError):
        tdc.losses([130.0] * 2, phases[1:], STAGE)


def characterised(normal_ps=120.0, swapped_ps=110.0):
    run = held_ring([520.0, normal_ps, normal_ps, swapped_ps, swapped_ps])
    return tdc.fit_seed(1, run, 0.0)


def test_fit_seed_known_answer():
    print("checking the characterisation of an ideal held ring")
    model = characterised()
    assert model.stage_ps == pytest.approx(STAGE, abs=1e-6)
    assert model.window_normal_ps == pytest.approx(120.0, abs=1e-6)
    assert model.window_swapped_ps == pytest.approx(110.0, abs=1e-6)
    assert model.loss_ps == pytest.approx(LOSS, abs=1e-6)

    # the counts of full runs of the same ring, in both orders and at other offsets
    for offset in (-37.3, 0.0, 12.9, 31.6):
        for swap in (False, True):
            width = model.window_ps(offset, swap)
            run = held_ring([width] * 64)
            # the quantisation offset is known to within the spread of four reads
            assert abs(model.total(offset, swap) - run.logic_count()) <= 1


def test_seed_counts_sign_order_and_saturation():
    print("checking the characterised seed's counts")
    model = characterised()
    normal, swapped, ovf = model.counts(20.0)
    assert normal > swapped and ovf == 0
    assert model.window_ps(20.0, False) == pytest.approx(140.0)
    assert model.window_ps(20.0, True) == pytest.approx(90.0)
    reading = tdc.reading_ps(normal, swapped, 64, model.stage_ps)
    assert reading == pytest.approx(20.0 + (120.0 - 110.0) / 2, abs=0.3)

    # a window that fills the count sets ovf, and a window that never opens counts nothing
    assert model.counts(900.0)[2] == 1
    assert model.counts(900.0)[0] <= tdc.WRAP
    assert model.total(-200.0, False) == 0
    with pytest.raises(tdc.TdcError):
        model.total(0.0, False, windows=0)


def test_fit_seed_refuses_bad_runs():
    print("checking refused characterisations")
    with pytest.raises(tdc.TdcError):
        tdc.fit_seed(1, held_ring([520.0, 120.0, 120.0, 110.0]), 0.0)
    run = held_ring([520.0, 120.0, 120.0, 110.0, 110.0])
    jumbled = tdc.RingRun(run.windows, np.sort(np.concatenate([run.events, run.events[-3:] + 1e-13])),
                          VDD, 1.0, run.end)
    with pytest.raises(tdc.TdcError):
        tdc.fit_seed(1, jumbled, 0.0)


def test_worst_whole_count_offset_known_answer():
    print("checking the offset where a whole-count TDC reads most wrong")
    model = characterised(115.0, 115.0)

    # windows of 115 +- x cross whole stages of 15 ps at x = +-5, +-10, 20, 25, ...
    # in gaps of 5 and 10 ps, so the error reaches 4.25 ps 0.75 ps inside a wide gap
    assert tdc.whole_count_error(model, 4.25) == pytest.approx(-4.25)
    assert tdc.whole_count_error(model, 5.75) == pytest.approx(1.75)
    assert tdc.whole_count_error(model, -4.25) == pytest.approx(4.25)
    assert tdc.worst_whole_count_offset(model, 0.0) == pytest.approx(-4.25)
    assert tdc.worst_whole_count_offset(model, -30.0) == pytest.approx(-34.25)
    assert tdc.worst_whole_count_offset(model, 21.0) == pytest.approx(19.25)

    # steps of both orders together leave gaps of a whole stage
    even = characterised(112.5, 112.5)
    assert abs(tdc.whole_count_error(even, tdc.worst_whole_count_offset(even, 0.0))) == pytest.approx(6.75)


def test_step_misses():
    print("checking counts that fall or jump")
    assert tdc.step_misses([4, 8, 11, 15, 18, 22]) == 0
    assert tdc.step_misses([4, 8, 11, 23, 26, 30]) == 1
    assert tdc.step_misses([4, 8, 11, 7, 11, 15]) >= 1
    with pytest.raises(tdc.TdcError):
        tdc.step_misses([4, 8])


def test_period_change_counts_only_the_spread():
    print("checking the reading shift from a change of the windows' loss")
    assert tdc.period_change([2.0, 2.0, 2.0], [2.3, 1.5, 2.0]) == pytest.approx(0.4)
    assert tdc.period_change([2.0, 2.0, 2.0], [1.5, 2.3, 2.0]) == pytest.approx(0.4)
    assert tdc.period_change([2.0, 2.0], [2.6, 2.6]) == pytest.approx(0.0)
    assert tdc.period_change([1.0, 3.0], [1.2, 2.4]) == pytest.approx(0.4)
    with pytest.raises(tdc.TdcError):
        tdc.period_change([2.0], [2.0])
    with pytest.raises(tdc.TdcError):
        tdc.period_change([2.0, 2.0], [2.0, 2.0, 2.0])
    with pytest.raises(tdc.TdcError):
        tdc.period_change([2.0, float("nan")], [2.0, 2.0])


# the logic's two reads of each window

def test_logic_reads_leave_out_steps_between_the_reads():
    print("checking the count read window by window")
    run = held_ring([520.0] + [112.0] * 6)
    assert run.logic_count() == run.count(run.end)
    assert list(run.gap_steps()) == [0] * 6

    # at the full period the end read comes half a period after the start read
    windows = np.array([[1.0, 1.1], [5.0, 5.1], [9.0, 9.1]]) * 1e-9
    starts = windows[:, 0] - 80e-12
    events = np.array([0.5, 0.95, 1.02, 1.05, 1.09, 3.5, 5.03, 5.06, 7.2, 9.04]) * 1e-9
    full = tdc.RingRun(windows, events, VDD, 1.0, 9.5e-9, starts)
    assert full.reads()[1] == pytest.approx(list(starts[:2] + tdc.PERIOD / 2) + [9.5e-9])
    assert full.window_counts().tolist() == [4, 2, 1]
    assert full.gap_steps().tolist() == [1, 1]
    assert full.logic_count() == 7 and full.count(full.end) - full.count(starts[0]) == 9


def test_start_reads_take_each_window_its_own_edge():
    print("checking the reference edge of each window")
    windows = np.array([[1.08, 1.2], [1.48, 1.6], [1.86, 2.0]]) * 1e-9
    edges = np.array([0.6, 1.0, 1.4, 1.8, 2.2]) * 1e-9
    assert tdc.start_reads(windows, edges) == pytest.approx(edges[1:4])
    with pytest.raises(tdc.TdcError):
        tdc.start_reads(windows, edges[:2])
    with pytest.raises(tdc.TdcError):
        tdc.start_reads(windows, [])


ROOT = Path(__file__).resolve().parents[1]
MEAS_BENCH = ["tb/tdc_meas_tb.sv", "tb/cal_tdc_model.sv", "rtl/tdc_meas.sv", "rtl/tdc_decode.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_tdc_meas_lint():
    proc = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "tdc_meas",
         str(ROOT / "rtl/tdc_meas.sv"), str(ROOT / "rtl/tdc_decode.sv")],
        capture_output=True, text=True, timeout=120,
    )
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0 and "%Warning" not in proc.stderr


def test_tdc_meas_bench(tmp_path):
    print("running the TDC measurement testbench")
    binary = tmp_path / "tdc_meas_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary)] + [str(ROOT / path) for path in MEAS_BENCH],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    proc = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0
    results = re.findall(r"^(pass|FAIL): (.+) \(", proc.stdout, re.MULTILINE)
    summary = re.search(r"^tdc_meas_tb: (\d+) cases, (\d+) passed, (\d+) failed$", proc.stdout, re.MULTILINE)
    assert summary, "no summary line from the testbench"
    total, passed, failed = (int(group) for group in summary.groups())
    assert total == len(results) >= 6 and passed == total and failed == 0


# reads of the whole cell

def cell_data(count_a, count_b, pins, state, ovf=0, moving=None, at=1e-9):
    """Columns of a whole-cell run that hold one reading, with one pin still moving near at."""
    time = np.array([0.0, at - 60e-12, at - 20e-12, at + 20e-12])
    data = {"time": time}
    values = {}
    for k in range(tdc.BITS):
        values[f"cnt{k}"] = VDD * ((pins >> k) & 1)
        values[f"xtdc.na{k}"] = VDD * (1 - ((count_a >> k) & 1))
        values[f"xtdc.nb{k}"] = VDD * (1 - ((count_b >> k) & 1))
    for k, bit in enumerate(STATES[state]):
        values[f"ph{k}"] = VDD * bit
    values["ovf"] = VDD * ovf
    for name, volt in values.items():
        column = np.full(time.size, volt)
        if name == moving:
            column[-1] = VDD / 2
        data[f"v({name})"] = column
    return data


def test_read_cell_known_answer():
    print("checking a read of the whole cell")
    read = tdc.read_cell(cell_data(58, 59, 59, 6), VDD, 1e-9)
    assert read.count == 8 * 59 + 6 - 8 and read.inner == read.count
    assert read.state == 6 and read.ovf == 0

    # a phase output still moving at the read is read 15 ps earlier
    read = tdc.read_cell(cell_data(58, 59, 59, 6, moving="ph2"), VDD, 1e-9 + 15e-12)
    assert read.count == 470 and read.at == pytest.approx(1e-9)


def test_read_cell_refuses_gaps_and_shows_disagreement():
    print("checking refused reads")
    assert tdc.read_cell(cell_data(58, 59, 58, 6), VDD, 1e-9).inner != \
        tdc.read_cell(cell_data(58, 59, 58, 6), VDD, 1e-9).count
    data = cell_data(58, 59, 59, 6)
    del data["v(ph3)"]
    with pytest.raises(KeyError):
        tdc.read_cell(data, VDD, 1e-9)
    data = cell_data(58, 59, 59, 6)
    data["v(cnt0)"] = np.full(4, VDD / 2)
    with pytest.raises(tdc.TdcError):
        tdc.read_cell(data, VDD, 1e-9)


# decks and netlists

def test_decks_take_every_parameter_the_bench_sets():
    print("checking the parameters of the TDC decks")
    names = {"windows": 4, "period": 0.4e-9, "offset": 0.0, "swap0": 0, "swap1": 1, "swapat": 1e-9,
             "blank": 1, "first": 0.7e-9, "maxstep": 3e-12, "tail": 0.5e-9}
    for deck in (tdc.CELL_DECK, tdc.RING_DECK, tdc.OVERFLOW_DECK):
        text = tdc.set_params(deck.read_text(), names)
        assert ".param offset=0.000000e+00" in text
        assert text.splitlines()[0].startswith("* ")
    with pytest.raises(tdc.TdcError):
        tdc.set_params(tdc.RING_DECK.read_text(), {"nosuchparam": 1})
    text = tdc.set_params(tdc.CROSSBAR_DECK.read_text(), {"edges": 2, "period": 0.4e-9, "first": 0.7e-9})
    assert ".param edges=2.000000e+00" in text and text.splitlines()[0].startswith("* ")


def test_seeded_part_draws_as_in_the_whole_cell():
    print("checking the mismatch of a part of the cell")
    netlist = (
        ".subckt leaf a b vdd vss\nNa b a vdd vdd pmos_rvt nfin=2\n.ends leaf\n"
        ".subckt part a b vdd vss\nX1 a m vdd vss leaf\nX2 m b vdd vss leaf\nCw m vss 1f\n.ends part\n"
        ".subckt top a b vdd vss\nXp a b vdd vss part\n.ends top\n"
    )
    whole = mismatch.seeded(netlist, "top", "xtdc", 5)
    part = mismatch.seeded(netlist, "part", "xtdc.xp", 5)

    def draws(text):
        return sorted(line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand" in line)

    assert draws(whole) == draws(part) and len(draws(part)) == 2
    assert draws(mismatch.seeded(netlist, "part", "xtdc.xp", 6)) != draws(part)
    assert ".subckt part " in part and part.count(".subckt part ") == 1
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded(netlist, "nosuch", "xtdc", 5)


def test_header_vdd_required(tmp_path):
    print("checking the header's supply")
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.665\n")
    assert tdc.header_vdd(header) == pytest.approx(0.665)
    header.write_text(".param cwire=0.15f\n")
    with pytest.raises(tdc.TdcError):
        tdc.header_vdd(header)


def test_missing_wrdata_fails(tmp_path):
    print("checking a run that wrote nothing")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "ring.txt")


# straight-line view for the first TDC's callers

def synthetic(stage, normal, swapped, offsets, windows):
    samples = []
    for offset in offsets:
        samples.append((offset, False, windows, math.floor(windows * (normal + offset) / stage)))
        samples.append((offset, True, windows, math.floor(windows * (swapped - offset) / stage)))
    return samples


def test_fit_known_answer():
    print("checking the straight-line fit of a synthetic TDC")
    model = tdc.fit(15.0, synthetic(15.0, 110.0, 114.0, [25.0, -15.0], 16))
    assert model.intercept_normal == pytest.approx(110.0, abs=0.5)
    assert model.intercept_swapped == pytest.approx(114.0, abs=0.5)
    normal, swapped = model.counts(20.0)
    assert normal > swapped
    with pytest.raises(tdc.TdcError):
        tdc.fit(15.0, [(10.0, False, 16, 120)])
    with pytest.raises(tdc.TdcError):
        model.counts(900.0)


def test_straight_line_of_a_characterised_seed():
    print("checking the straight line taken from a characterised seed")
    model = characterised()
    line = tdc.straight_line(model)
    assert line.intercept_normal == pytest.approx(120.0 - LOSS, abs=1e-6)
    assert line.intercept_swapped == pytest.approx(110.0 - LOSS, abs=1e-6)
    for offset in (-30.0, 10.0):
        counts = model.counts(offset)
        assert abs(line.counts(offset)[0] - counts[0]) <= 2
        assert abs(line.counts(offset)[1] - counts[1]) <= 2


# zero-offset reading and the crossbar

def test_zero_reading_sign_and_scale():
    print("checking the characterised seed's reading at zero offset")
    late = characterised(116.19, 113.12)
    early = characterised(113.12, 116.19)
    stage_step = STAGE / (2 * 64)

    # half the difference of the two orders' windows, within a count of each order
    assert late.zero_ps() == pytest.approx(1.535, abs=2 * stage_step)
    assert early.zero_ps() == pytest.approx(-1.535, abs=2 * stage_step)
    assert late.zero_ps() == pytest.approx(tdc.reading_ps(*late.counts(0.0)[:2], 64, STAGE))
    assert characterised(120.0, 120.0).zero_ps() == pytest.approx(0.0, abs=2 * stage_step)
    with pytest.raises(tdc.TdcError):
        late.zero_ps(windows=0)


def test_worst_seed_keeps_sign_in_both_orders():
    print("checking the pick of the worst seed")
    assert tdc.worst_seed({1: 0.2, 2: -0.5, 3: 0.4}) == (2, -0.5)
    assert tdc.worst_seed({1: -0.2, 2: 0.5, 3: -0.4}) == (2, 0.5)
    assert tdc.worst_seed({3: 0.4, 1: -0.4}) == (1, -0.4)
    with pytest.raises(tdc.TdcError):
        tdc.worst_seed({})
    with pytest.raises(tdc.TdcError):
        tdc.worst_seed({1: 0.1, 2: float("nan")})


def crossbar_waves(normal, swapped, edges=3, period=400e-12, first=700e-12):
    """ref, start and stop as ramps; (start, stop) delays after each ref edge in each order."""
    time = np.arange(0.0, first + 2 * edges * period, 0.1e-12)
    ref = np.zeros_like(time)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)

    def pulse(wave, at):
        wave += np.clip((time - at) / 10e-12, 0, 1) - np.clip((time - at - period / 2) / 10e-12, 0, 1)

    for index in range(2 * edges):
        at = first + index * period
        delay_start, delay_stop = normal if index < edges else swapped
        pulse(ref, at)
        pulse(start, at + delay_start)
        pulse(stop, at + delay_stop)
    return time, ref * VDD, start * VDD, stop * VDD, first + (edges - 0.5) * period


def test_crossbar_skew_known_answer():
    print("checking the crossbar's zero reading")
    time, ref, start, stop, swap_at = crossbar_waves((20e-12, 23e-12), (21e-12, 22e-12))
    assert tdc.crossbar_skew(time, ref, start, stop, swap_at, VDD, 3) == pytest.approx(1.0, abs=0.01)
    time, ref, start, stop, swap_at = crossbar_waves((21e-12, 22e-12), (20e-12, 23e-12))
    assert tdc.crossbar_skew(time, ref, start, stop, swap_at, VDD, 3) == pytest.approx(-1.0, abs=0.01)

    # start and stop swapped read the other sign
    assert tdc.crossbar_skew(time, ref, stop, start, swap_at, VDD, 3) == pytest.approx(1.0, abs=0.01)


def test_crossbar_skew_refuses_missing_and_garbled_edges():
    print("checking refused crossbar runs")
    time, ref, start, stop, swap_at = crossbar_waves((20e-12, 23e-12), (21e-12, 22e-12))
    with pytest.raises(tdc.TdcError):
        tdc.crossbar_skew(time, ref, start, np.zeros_like(stop), swap_at, VDD, 3)
    with pytest.raises(tdc.TdcError):
        tdc.crossbar_skew(time, ref, start, stop, swap_at, VDD, 2)
    late = np.interp(time - 300e-12, time, stop)
    with pytest.raises(tdc.TdcError):
        tdc.crossbar_skew(time, ref, start, late, swap_at, VDD, 3)
    garbled = stop.copy()
    garbled[100] = np.nan
    with pytest.raises(tdc.wave.WaveError):
        tdc.crossbar_skew(time, ref, start, garbled, swap_at, VDD, 3)


def test_crossbar_part_draws_as_in_the_whole_cell():
    print("checking the crossbar deck's mismatch against the whole cell's")
    netlist = (tdc.BENCH.parent / "cells" / "tdc.sp").read_text()
    whole = mismatch.seeded(netlist, "tdc", tdc.CELL_PATH, 16)
    part = mismatch.seeded(netlist, "tdc_xbar", tdc.CROSSBAR["tdc_xbar"], 16)

    def draws(text):
        found, inside = [], False
        for line in text.splitlines():
            if line.lower().startswith(".subckt"):
                inside = "__xtdc__xfront__xxbar" in line.lower()
            elif inside and "delvtrand" in line:
                found.append(line.split()[0] + " " + line.split("delvtrand=")[1])
        return sorted(found)

    assert draws(whole) == draws(part)
    assert len(draws(part)) == 4 * 4 + 2 * 4 + 3 * 2
    assert draws(mismatch.seeded(netlist, "tdc_xbar", tdc.CROSSBAR["tdc_xbar"], 17)) != draws(part)


def test_hot_header_and_end_stages(tmp_path):
    print("checking the hot header and the stages at the window ends")
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp -40\n.param vdd=0.735\n")
    hot = tdc.hot_header(header, tmp_path / "hot", 125)
    assert ".temp 125" in hot.read_text() and "-40" not in hot.read_text()
    header.write_text("* ff\n.param vdd=0.735\n")
    with pytest.raises(tdc.TdcError):
        tdc.hot_header(header, tmp_path / "hot", 125)

    # windows that move the ring on by 15.2 stages end on every stage, and by 16.2 on few
    run = held_ring([525.0] + [(15.2 * STAGE + LOSS)] * 13)
    stages = tdc.end_stages(run)
    first = (525.0 - 4.0) / STAGE
    assert stages == [math.floor(first + 15.2 * k) % 8 for k in range(13)]
    assert stages[:3] == [2, 1, 1] and sorted(set(stages)) == list(range(8))
    run = held_ring([520.0] + [(16.2 * STAGE + LOSS)] * 13)
    assert len(set(tdc.end_stages(run))) < 8
